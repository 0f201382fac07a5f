"""Stage bench measurement tests"""

import math
import os

import numpy as np
import pytest

from benches import loop_post, measure, settle_post, startup_post, swing_post

VDD = 1.2
PERIOD = 50e-9


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_complex(path, vectors, frequency):
    names, columns = ["frequency"], [frequency]
    for name, value in vectors.items():
        names += [name, name]
        columns += [np.real(value) * np.ones(frequency.size), np.imag(value) * np.ones(frequency.size)]
    write_table(path, names, columns)


def two_pole(gain, first, second, frequency):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def reference_margin(loop, frequency):
    k = np.nonzero(np.abs(loop) >= 1)[0][-1]
    return 180 + math.degrees(np.unwrap(np.angle(loop))[k])


FREQUENCY = np.logspace(3, 10, 1401)


# complex tables

def test_complex_table_round_trip_and_refusals(tmp_path):
    print("reading complex wrdata tables")
    path = tmp_path / "ac.dat"
    write_complex(path, {"v(a)": 1 - 2j, "i(vx)": 3j}, FREQUENCY[:5])
    frequency, columns = measure.read_complex_table(path, ["v(a)", "I(VX)"])
    assert frequency[0] == pytest.approx(1e3)
    assert columns["v(a)"][0] == pytest.approx(1 - 2j)
    assert columns["I(VX)"][-1] == pytest.approx(3j)
    with pytest.raises(KeyError):
        measure.read_complex_table(path, ["v(b)"])
    write_table(path, ["frequency", "v(a)"], [FREQUENCY[:3], np.ones(3)])
    with pytest.raises(ValueError):
        measure.read_complex_table(path, ["v(a)"])
    path.write_text("frequency v(a) v(a)\n1 2 x\n")
    with pytest.raises(ValueError):
        measure.read_complex_table(path, ["v(a)"])


# loop gain

@pytest.mark.parametrize("ratio", [0.05, 20.0])
def test_middlebrook_recovers_the_loop_for_any_break_impedance(ratio):
    print(f"combining voltage and current injection, source to load impedance {ratio}")
    loop = two_pole(300, 1e5, 2e8, FREQUENCY)
    impedance = ratio * (1 + 1j * FREQUENCY / 1e8)
    voltage_ratio = loop * (1 + impedance) + impedance
    current_ratio = loop * (1 + 1 / impedance) + 1 / impedance
    sent = 1 / (1 + voltage_ratio)
    returned = sent - 1
    current = 2 * current_ratio / (1 + current_ratio)
    assert np.allclose(measure.middlebrook_loop(sent, returned, current, 2.0), loop, rtol=1e-9)
    assert not np.allclose(measure.middlebrook_loop(sent, returned, current, 1.0), loop, rtol=1e-3)


def two_node_impedances(first, second, load_a, load_b):
    """Node voltages for a unit current into node a and then node b of a loop of two transconductances."""
    s = 2j * np.pi * FREQUENCY
    admittance_a = 1 / load_a[0] + s * load_a[1]
    admittance_b = 1 / load_b[0] + s * load_b[1]
    determinant = admittance_a * admittance_b + first * second
    return admittance_b / determinant, first / determinant, -second / determinant, admittance_a / determinant


def test_two_node_loop_of_two_transconductances():
    print("loop through two nodes from two current injections")
    a_from_a, b_from_a, a_from_b, b_from_b = two_node_impedances(1e-3, 2e-4, (1e6, 2e-12), (1e5, 1e-13))
    expected = 1e-3 * 2e-4 * 1e6 * 1e5 / ((1 + 2j * np.pi * FREQUENCY * 2e-6) * (1 + 2j * np.pi * FREQUENCY * 1e-8))
    loop = measure.two_node_loop(a_from_a, b_from_a, a_from_b, b_from_b)
    assert np.allclose(loop, expected, rtol=1e-9)
    assert np.allclose(measure.two_node_loop(b_from_b, a_from_b, b_from_a, a_from_a), expected, rtol=1e-9)


@pytest.mark.parametrize("second", [3e7, 3e8])
def test_loop_figures_of_two_poles(second):
    print(f"phase margin of a two-pole loop, second pole {second:.0e} Hz")
    loop = two_pole(1000, 1e5, second, FREQUENCY)
    margin, unity, low = measure.loop_figures(FREQUENCY, loop)
    assert margin == pytest.approx(reference_margin(loop, FREQUENCY), abs=0.3)
    assert abs(two_pole(1000, 1e5, second, np.array([unity]))[0]) == pytest.approx(1, abs=0.01)
    assert low == pytest.approx(60, abs=0.01)


def test_loop_figures_of_one_pole():
    loop = two_pole(1000, 1e5, 1e13, FREQUENCY)
    margin, unity, _ = measure.loop_figures(FREQUENCY, loop)
    assert margin == pytest.approx(90, abs=0.5)
    assert unity == pytest.approx(1e8, rel=0.01)


def test_loop_figures_refuse_positive_feedback_and_garbage():
    loop = two_pole(1000, 1e5, 3e8, FREQUENCY)
    assert measure.loop_figures(FREQUENCY, loop / 2000) is None
    with pytest.raises(ValueError):
        measure.loop_figures(FREQUENCY, -loop)
    broken = loop.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        measure.loop_figures(FREQUENCY, broken)
    with pytest.raises(ValueError):
        measure.loop_figures(FREQUENCY[::-1], loop)


def middlebrook_runs(loop, impedance, common):
    """Node voltages and source currents that a bench would read around a known loop."""
    voltage_ratio = loop * (1 + impedance) + impedance
    current_ratio = loop * (1 + 1 / impedance) + 1 / impedance
    sent = 1 / (1 + voltage_ratio)
    returned = sent - 1
    current = current_ratio / (1 + current_ratio)
    sign = 1 if common else -1
    return (sent, sign * sent, returned, sign * returned), (current, sign * current)


def write_loop_bench(folder, loops, bias, cmfb_gain=20.0):
    """The files of a loop bench run with the given differential, common-mode and bias loops."""
    impedance = 0.3 * (1 + 1j * FREQUENCY / 3e8)
    dm_v, dm_i = {}, {}
    for stage in loop_post.STAGES:
        (fp, fn, op, on), (ip, in_) = middlebrook_runs(loops[stage][0], impedance, False)
        dm_v.update({f"v(fp_stage{stage})": fp, f"v(fn_stage{stage})": fn,
                     f"v(op_stage{stage})": op, f"v(on_stage{stage})": on})
        dm_i.update({f"i(vdp_stage{stage})": ip, f"i(vdn_stage{stage})": in_})
        (fp, fn, op, on), (ip, in_) = middlebrook_runs(loops[stage][1], impedance, True)
        write_complex(folder / f"loop_cm_v_stage{stage}.dat", {f"v(fp_stage{stage})": fp, f"v(fn_stage{stage})": fn,
                      f"v(op_stage{stage})": op, f"v(on_stage{stage})": on}, FREQUENCY)
        write_complex(folder / f"loop_cm_i_stage{stage}.dat",
                      {f"i(vdp_stage{stage})": ip, f"i(vdn_stage{stage})": in_}, FREQUENCY)
        (cmc, _, cmo, _), (icl, _) = middlebrook_runs(two_pole(cmfb_gain, 1e6, 1e9, FREQUENCY), impedance, True)
        write_complex(folder / f"loop_cmfb_v_stage{stage}.dat",
                      {f"v(cmo_stage{stage})": cmo, f"v(cmc_stage{stage})": cmc}, FREQUENCY)
        write_complex(folder / f"loop_cmfb_i_stage{stage}.dat", {f"i(vcl_stage{stage})": icl}, FREQUENCY)
    write_complex(folder / "loop_dm_v.dat", dm_v, FREQUENCY)
    write_complex(folder / "loop_dm_i.dat", dm_i, FREQUENCY)
    gain, pole = bias
    a_from_a, b_from_a, a_from_b, b_from_b = two_node_impedances(gain, 1e-3, (1e6, 1 / (2 * np.pi * 1e6 * pole)),
                                                                 (1e3, 1e-15))
    write_complex(folder / "loop_bias_a.dat", {"v(vbp)": a_from_a, "v(xbias.rep)": b_from_a}, FREQUENCY)
    write_complex(folder / "loop_bias_b.dat", {"v(vbp)": a_from_b, "v(xbias.rep)": b_from_b}, FREQUENCY)


def margins_printed(capsys):
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


@pytest.mark.parametrize("worst", [1, 6])
def test_loop_post_picks_the_worst_stage_in_either_place(tmp_path, capsys, worst):
    print(f"loop bench with its weakest differential loop in stage {worst}")
    loops = {stage: (two_pole(500, 1e5, 4e8, FREQUENCY), two_pole(200, 1e5, 6e8, FREQUENCY))
             for stage in loop_post.STAGES}
    loops[worst] = (two_pole(500, 1e5, 1e8, FREQUENCY), loops[worst][1])
    loops[7 - worst] = (loops[7 - worst][0], two_pole(200, 1e5, 1.5e8, FREQUENCY))
    write_loop_bench(tmp_path, loops, (1e-1, 1e5))
    loop_post.main(str(tmp_path), ("vbp", "xbias.rep"))
    figures = margins_printed(capsys)
    weak = reference_margin(loops[worst][0], FREQUENCY)
    assert figures["pm_dm_deg"] == pytest.approx(weak, abs=0.3)
    assert figures[f"pm_dm_stage{worst}_deg"] == pytest.approx(weak, abs=0.3)
    common = min(reference_margin(pair[1], FREQUENCY) for pair in loops.values())
    assert figures["pm_cm_deg"] == pytest.approx(min(common, figures["pm_bias_deg"]), abs=0.3)
    assert "pm_cmfb_stage1_deg" in figures


def test_loop_post_counts_the_bias_servo_with_the_common_mode(tmp_path, capsys):
    print("loop bench whose bias servo has the smallest margin")
    loops = {stage: (two_pole(500, 1e5, 4e8, FREQUENCY), two_pole(200, 1e5, 6e8, FREQUENCY))
             for stage in loop_post.STAGES}
    write_loop_bench(tmp_path, loops, (1e-1, 1e5))
    first, b_from_a, a_from_b, b_from_b = two_node_impedances(1e-1, 1e-3, (1e6, 1 / (2 * np.pi * 1e6 * 1e5)),
                                                              (1e3, 1e-15))
    servo = measure.two_node_loop(first, b_from_a, a_from_b, b_from_b)
    loop_post.main(str(tmp_path), ("vbp", "xbias.rep"))
    figures = margins_printed(capsys)
    assert figures["pm_bias_deg"] == pytest.approx(reference_margin(servo, FREQUENCY), abs=0.3)
    assert figures["pm_cm_deg"] == pytest.approx(min(figures["pm_bias_deg"], reference_margin(
        loops[1][1], FREQUENCY)), abs=0.3)


def test_loop_post_fails_a_dead_stage_and_prints_a_weak_cmfb(tmp_path, capsys):
    print("loop bench with a dead stage 3")
    loops = {stage: (two_pole(500, 1e5, 4e8, FREQUENCY), two_pole(200, 1e5, 6e8, FREQUENCY))
             for stage in loop_post.STAGES}
    write_loop_bench(tmp_path, loops, (1e-1, 1e5), cmfb_gain=0.5)
    loop_post.main(str(tmp_path), ("vbp", "xbias.rep"))
    out = capsys.readouterr().out
    assert "cmfb_stage1 loop gain stays below unity" in out
    loops[3] = (loops[3][0] / 1000, loops[3][1])
    write_loop_bench(tmp_path, loops, (1e-1, 1e5))
    with pytest.raises(SystemExit):
        loop_post.main(str(tmp_path), ("vbp", "xbias.rep"))
    loops[3] = (loops[1][0], loops[3][1] / 1000)
    write_loop_bench(tmp_path, loops, (1e-1, 1e5))
    with pytest.raises(SystemExit):
        loop_post.main(str(tmp_path), ("vbp", "xbias.rep"))
    os.remove(tmp_path / "loop_bias_b.dat")
    loops[3] = loops[1]
    write_loop_bench(tmp_path, loops, (1e-1, 1e5))
    os.remove(tmp_path / "loop_cm_i_stage4.dat")
    with pytest.raises(OSError):
        loop_post.main(str(tmp_path), ("vbp", "xbias.rep"))


# clock phases

def square(time, start, high, period):
    return np.where((time >= start) & (((time - start) % period) < high), VDD, 0.0)


def test_high_phases_and_their_early_reads():
    print("phase windows and end-of-phase reads of a square clock")
    time = np.arange(0, 400e-9, 0.01e-9)
    phase = square(time, 10e-9, 24e-9, PERIOD)
    early = square(time, 10e-9, 23.6e-9, PERIOD)
    starts, ends = measure.high_phases(time, phase, VDD)
    assert starts.size == 8
    assert starts[0] == pytest.approx(10e-9, abs=0.02e-9)
    assert np.allclose(ends - starts, 24e-9, atol=0.02e-9)
    reads = measure.phase_end_reads(starts, ends, measure.crossings(time, early, VDD / 2, rising=False), 0.1e-9)
    assert np.allclose(reads - starts, 23.5e-9, atol=0.02e-9)
    with pytest.raises(ValueError):
        measure.phase_end_reads(starts, ends, np.array([1e-9]), 0.1e-9)


# common-mode feedback convergence

@pytest.mark.parametrize("factor", [0.6, 0.85, -0.5, 0.1])
def test_convergence_factor_of_a_geometric_decay(factor):
    print(f"convergence factor {factor}")
    deviations = 0.03 * factor ** np.arange(12) + 1e-6
    assert measure.convergence_factor(deviations, 3e-4, minimum=2) == pytest.approx(factor, abs=1e-3)


def test_convergence_factor_refuses_too_few_or_garbled():
    with pytest.raises(ValueError):
        measure.convergence_factor([0.03, 1e-5, 1e-6], 3e-4)
    with pytest.raises(ValueError):
        measure.convergence_factor([0.03, np.nan, 0.01], 3e-4)


# swing

def staircase(upper, lower, gain=300.0, steps=81):
    """Outputs of an amplifier that clips softly at upper and lower excursions per side."""
    vin = np.linspace(-6e-3, 6e-3, steps)
    linear = gain * vin / 2
    side = np.where(linear >= 0, upper * np.tanh(linear / upper), lower * np.tanh(linear / lower))
    return vin, 0.6 + side, 0.6 - side


def tanh_band(limit):
    """Excursion of limit tanh(x / limit) where its slope falls to half."""
    return limit * math.tanh(math.atanh(math.sqrt(0.5)))


def test_swing_of_a_symmetric_stage():
    print("swing of a symmetric tanh stage")
    vin, positive, negative = staircase(0.15, 0.15, steps=1201)
    swing, gain, common, bounded = measure.ota_swing(vin, positive, negative)
    assert swing == pytest.approx(2 * tanh_band(0.15), abs=0.002)
    assert gain == pytest.approx(300, rel=0.01)
    assert common == pytest.approx(0.6, abs=1e-6)
    assert not bounded


@pytest.mark.parametrize("flip", [False, True])
def test_swing_takes_the_tighter_excursion(flip):
    print("swing limited by the side nearer its rail")
    upper, lower = (0.25, 0.12) if not flip else (0.12, 0.25)
    vin, positive, negative = staircase(upper, lower, steps=1201)
    if flip:
        positive, negative = negative, positive
        vin = -vin
    swing, _, common, _ = measure.ota_swing(vin, positive, negative)
    assert swing == pytest.approx(2 * tanh_band(0.12), abs=0.003)
    assert common == pytest.approx(0.6, abs=1e-6)


def test_swing_refuses_garbled_staircases():
    vin, positive, negative = staircase(0.2, 0.2)
    with pytest.raises(ValueError):
        measure.ota_swing(vin[:4], positive[:4], negative[:4])
    with pytest.raises(ValueError):
        measure.ota_swing(vin[50:], positive[50:], negative[50:])
    with pytest.raises(ValueError):
        measure.ota_swing(np.zeros(vin.size), positive, negative)
    broken = positive.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        measure.ota_swing(vin, broken, negative)


def swing_record(path, limits):
    """A swing.dat whose three amplifiers clip at the given excursions, read once per period."""
    time = np.arange(0, 120 * PERIOD, 0.05e-9)
    p2 = square(time, 25e-9, 24e-9, PERIOD)
    p2e = square(time, 25e-9, 23.6e-9, PERIOD)
    source = np.interp(time, [0, 10 * PERIOD, 20 * PERIOD, 110 * PERIOD], [0, -0.45, -0.45, 0.45])
    columns = {"v(p2)": p2, "v(p2e)": p2e, "v(vdd)": np.full(time.size, VDD),
               "v(inp)": 0.6 + source / 2, "v(inn)": 0.6 - source / 2}
    held = np.zeros(time.size)
    starts = 25e-9 + PERIOD * np.arange(120)
    for start in starts:
        held[time >= start] = np.interp(start - 26e-9, time, source)
    amplifier_input = held / 150
    for name, (upper, lower) in zip(swing_post.AMPLIFIERS, limits):
        linear = 300 * amplifier_input / 2
        side = np.where(linear >= 0, upper * np.tanh(linear / upper), lower * np.tanh(linear / lower))
        columns[f"v({name}p)"] = 0.6 + side
        columns[f"v({name}n)"] = 0.6 - side
        columns[f"v(x{name}.tp)"] = 0.45 - amplifier_input / 2
        columns[f"v(x{name}.tn)"] = 0.45 + amplifier_input / 2
    write_table(path, ["time"] + list(columns), [time] + list(columns.values()))


@pytest.mark.parametrize("order", [(0.25, 0.2, 0.3), (0.3, 0.25, 0.2)])
def test_swing_post_reports_the_smallest_amplifier(tmp_path, capsys, order):
    print(f"swing bench with excursions {order}")
    swing_record(tmp_path / "swing.dat", [(limit, limit) for limit in order])
    swing_post.main(str(tmp_path / "swing.dat"))
    figures = margins_printed(capsys)
    assert figures["min_vpp"] == pytest.approx(2 * tanh_band(0.2), abs=0.01)
    for name, limit in zip(swing_post.AMPLIFIERS, order):
        assert figures[f"swing_{name}_vpp"] == pytest.approx(2 * tanh_band(limit), abs=0.01)
        assert figures[f"gain_{name}_db"] == pytest.approx(20 * math.log10(300), abs=0.1)
    assert figures["staircase_steps"] >= 80


# start-up

def startup_record(offset, tau, residue_on=True):
    """Stage 1 after a 1 us ramp with its common mode settling from offset, amplifying 0.32 V."""
    time = np.arange(0, 3.5e-6, 0.2e-9)
    ramp = 1e-6
    phase = square(time, 25e-9, 24e-9, PERIOD)
    reference = np.full(time.size, 0.4)
    vin = np.full(time.size, 0.32)
    ideal = startup_post.ideal_residue(vin, reference)
    residue = np.where(phase > VDD / 2, ideal, 0.0) if residue_on else np.zeros(time.size)
    common = 0.6 + offset * np.exp(-np.clip(time - ramp, 0, None) / tau)
    return time, common + residue / 2, common - residue / 2, ideal, phase, ramp


@pytest.mark.parametrize("offset", [0.03, -0.012])
def test_startup_error_of_a_known_decay(offset):
    print(f"start-up from a {offset * 1000:.0f} mV common-mode offset")
    tau = 0.4e-6
    time, positive, negative, ideal, phase, ramp = startup_record(offset, tau)
    error_mv, early, settled, spread_mv, residue_pct = startup_post.stage_figures(
        time, positive, negative, ideal, phase, VDD, ramp)
    starts = 25e-9 + PERIOD * np.arange(70)
    read = starts[starts > ramp + 1e-6][0] + 22e-9
    late = starts[(starts > time[-1] - 0.5e-6) & (starts + 22e-9 <= time[-1])] + 22e-9
    settled_expected = 0.6 + offset * np.mean(np.exp(-(late - ramp) / tau))
    early_expected = 0.6 + offset * math.exp(-(read - ramp) / tau)
    assert error_mv == pytest.approx(1000 * abs(early_expected - settled_expected), rel=0.01)
    assert early == pytest.approx(early_expected, abs=1e-6)
    assert settled == pytest.approx(settled_expected, abs=1e-6)
    assert residue_pct == pytest.approx(0.0, abs=1e-6)


def test_startup_fails_a_stage_at_its_reset_level():
    time, positive, negative, ideal, phase, ramp = startup_record(0.03, 0.4e-6, residue_on=False)
    error_mv, _, _, _, residue_pct = startup_post.stage_figures(time, positive, negative, ideal, phase, VDD, ramp)
    assert residue_pct == pytest.approx(100 * 0.24 / 0.8)
    assert error_mv == startup_post.FAILED_MV


def test_startup_refuses_a_record_that_ends_too_early():
    time, positive, negative, ideal, phase, ramp = startup_record(0.03, 0.4e-6)
    keep = time < 2.1e-6
    with pytest.raises(ValueError):
        startup_post.stage_figures(time[keep], positive[keep], negative[keep], ideal[keep], phase[keep], VDD, ramp)


def test_ideal_residue_and_ramp_end():
    reference = np.full(5, 0.4)
    residue = startup_post.ideal_residue(np.array([0.32, 0.05, -0.05, -0.3, 0.24]), reference)
    assert np.allclose(residue, [0.24, 0.1, -0.1, -0.2, 0.08])
    time = np.linspace(0, 2e-6, 2001)
    assert startup_post.ramp_end(time, np.clip(time / 1e-6, 0, 1) * VDD) == pytest.approx(0.999e-6, abs=2e-9)
    with pytest.raises(ValueError):
        startup_post.ramp_end(time, np.zeros(time.size))


# settling

def residue_record(lengths, targets, taus):
    """A residue that settles from zero to each target in its amplification phase, with each exponent."""
    step = 0.02e-9
    starts, time_points, values = [], [], []
    now = 0.0
    for length, target, tau in zip(lengths, targets, taus):
        now += 27e-9
        starts.append(now)
        span = np.arange(0, length, step)
        time_points.append(now + span)
        values.append(target * (1 - np.exp(-span / tau)))
        now += length
    time = np.concatenate(time_points)
    residue = np.concatenate(values)
    starts = np.array(starts)
    ends = starts + np.array(lengths) - step
    return time, residue, starts, ends, ends - 0.4e-9


@pytest.mark.parametrize("first", [1, -1])
def test_step_figures_of_an_exponential(first):
    print(f"settling of alternating residues, stretched at {first * 0.38:+.2f} V, then {-first * 0.38:+.2f} V")
    lengths = [23e-9] * 5 + [120e-9] + [23e-9] * 5 + [120e-9] + [23e-9] * 2
    targets = [0.38 * first * (-1) ** (index + 1) for index in range(6)]
    targets += [-target for target in targets] + [-0.38 * first] * 2
    taus = [2.4e-9] * 6 + [3.6e-9] * 8
    time, residue, starts, ends, reads = residue_record(lengths, targets, taus)
    steps = settle_post.step_figures(time, residue, starts, ends, reads)
    assert len(steps) == 2
    for (error, at_window, settled, at), phase, target, tau in zip(steps, (3, 9), (0.38 * first, -0.38 * first),
                                                                   (2.4e-9, 3.6e-9)):
        assert settled == pytest.approx(target, abs=1e-9)
        assert at == pytest.approx(starts[phase] + 22e-9)
        assert at_window == pytest.approx(target * (1 - math.exp(-22e-9 / tau)), rel=1e-4)
        assert error == pytest.approx(100 * 0.38 * math.exp(-22e-9 / tau) / 0.8, rel=0.01)
    assert steps[1][0] > 5 * steps[0][0]


@pytest.mark.parametrize("worse", [0, 1])
def test_sign_figures_take_the_worse_step_in_either_order(worse):
    steps = [(0.031, 0.3789, 0.3791, 1e-6), (0.112, -0.3782, -0.3791, 2e-6)]
    if worse:
        steps.reverse()
    figures = settle_post.sign_figures(steps)
    assert figures["error_pct"] == pytest.approx(0.112)
    assert figures["error_positive_pct"] == pytest.approx(0.031)
    assert figures["error_negative_pct"] == pytest.approx(0.112)
    assert figures["residue_at_22ns_negative_v"] == pytest.approx(-0.3782)
    with pytest.raises(ValueError):
        settle_post.sign_figures(steps[:1])
    with pytest.raises(ValueError):
        settle_post.sign_figures([steps[0], steps[0]])


def test_step_figures_refuse_a_record_without_two_normal_phases_before_the_stretch():
    tau = 2.4e-9
    for lengths in ([23e-9] * 8, [23e-9] + [120e-9] + [23e-9] * 6, [23e-9] * 4 + [120e-9, 23e-9, 120e-9, 23e-9],
                    [20e-9] * 4 + [120e-9] + [20e-9] * 3):
        time, residue, starts, ends, reads = residue_record(lengths, [0.38] * 8, [tau] * 8)
        with pytest.raises(ValueError):
            settle_post.step_figures(time, residue, starts, ends, reads)


def test_kick_figures_of_a_known_decay():
    print("CMFB kick with a known charge and decay")
    time = np.arange(0, 1e-6, 0.05e-9)
    reads = 40e-9 + PERIOD * np.arange(19)
    kick = np.where((time >= 210e-9) & (time < 210.5e-9), 20e-6, 0.0)
    common = np.full(time.size, 0.61)
    for index, read in enumerate(reads[reads > 211e-9]):
        window = (time > read - 20e-9) & (time <= read + 5e-9)
        common[window] = 0.61 - 0.025 * 0.65 ** index
    charge, first, factor = settle_post.kick_figures(time, kick, common, reads)
    assert charge == pytest.approx(10e-15, rel=0.01)
    assert first == pytest.approx(-0.025, rel=1e-6)
    assert factor == pytest.approx(0.65, abs=1e-3)
    with pytest.raises(ValueError):
        settle_post.kick_figures(time, np.zeros(time.size), common, reads)


@pytest.mark.parametrize("worse", [0, 1])
def test_common_mode_error_of_both_stages_in_either_order(worse):
    time = np.linspace(0, 1e-6, 10001)
    vcm = np.full(time.size, 0.6)
    reads = [np.array([100e-9, 200e-9, 300e-9]), np.array([150e-9, 250e-9])]
    offsets = [0.004, -0.009] if worse else [-0.009, 0.004]
    pairs = [((np.full(time.size, 0.6 + offset + 0.1), np.full(time.size, 0.6 + offset - 0.1)), read)
             for offset, read in zip(offsets, reads)]
    assert settle_post.common_mode_error(time, pairs, vcm, 0, 1e-6) == pytest.approx(-0.009)
    with pytest.raises(ValueError):
        settle_post.common_mode_error(time, pairs, vcm, 0.5e-6, 0.6e-6)


# netlists and stress

DECK = """Toy bench
.include cells/stage.sp
xs1 in out vdd 0 toy_stage
xs2 out far vdd 0 toy_stage
xpair in far vdd 0 toy_pair
.control
xnot a control line
.endc
"""

CELLS = """* toy cells
.subckt toy_stage vin vout vdd vss
xm vin vout vdd vss toy_mdac
.ends
.subckt toy_mdac vin vout vdd vss
xb1 vin g1 en vdd vss toy_driver
xs1 vout g1 vin vss sg13_lv_nmos w=1u l=0.13u  $ sampling switch
xb2 vcm g2 en vdd vss toy_driver
xs2 vout g2 vcm vss sg13_lv_nmos w=1u
+ l=0.13u
xs3 vout en vcm vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt toy_pair vin vout vdd vss
xs1 vin mid vdd vss toy_stage
xs2 mid vout vdd vss toy_stage
.ends
.subckt toy_driver vin gate en vdd vss
xm1 ct gate vdd ct sg13_lv_pmos w=1u l=0.13u ; boost
xm2 gate en vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def toy_netlist(tmp_path):
    deck, cells = tmp_path / "bench.sp", tmp_path / "cells.sp"
    deck.write_text(DECK)
    cells.write_text(CELLS)
    return measure.read_netlist([str(deck), str(cells)], title_files=[str(deck)])


def test_bootstrap_devices_follow_the_hierarchy(tmp_path):
    print("drivers and driven switches of a toy stage")
    netlist = toy_netlist(tmp_path)
    devices = measure.bootstrap_devices(netlist, "xs1", driver="toy_driver")
    assert devices == {
        "xs1.xm.xb1.xm1": ("xs1.xm.xb1.ct", "xs1.xm.g1", "vdd"),
        "xs1.xm.xb1.xm2": ("xs1.xm.g1", "xs1.xm.en", "0"),
        "xs1.xm.xs1": ("out", "xs1.xm.g1", "in"),
        "xs1.xm.xb2.xm1": ("xs1.xm.xb2.ct", "xs1.xm.g2", "vdd"),
        "xs1.xm.xb2.xm2": ("xs1.xm.g2", "xs1.xm.en", "0"),
        "xs1.xm.xs2": ("out", "xs1.xm.g2", "xs1.xm.vcm"),
    }
    assert "xs2.xm.xs1" in measure.bootstrap_devices(netlist, "xs2", driver="toy_driver")
    with pytest.raises(KeyError):
        measure.bootstrap_devices(netlist, "xs3", driver="toy_driver")


def test_bootstrap_devices_below_a_nested_instance(tmp_path):
    print("drivers of the second stage inside a toy pair")
    netlist = toy_netlist(tmp_path)
    devices = measure.bootstrap_devices(netlist, "xpair.xs2", driver="toy_driver")
    assert len(devices) == 6
    assert devices["xpair.xs2.xm.xs1"] == ("far", "xpair.xs2.xm.g1", "xpair.mid")
    assert devices["xpair.xs2.xm.xb1.xm2"] == ("xpair.xs2.xm.g1", "xpair.xs2.xm.en", "0")
    assert not any(name.startswith("xpair.xs1") for name in devices)
    with pytest.raises(KeyError):
        measure.bootstrap_devices(netlist, "xpair.xs3", driver="toy_driver")
    with pytest.raises(ValueError):
        measure.bootstrap_devices(netlist, "xs1.xm.xb1.xm1", driver="toy_driver")


def test_netlist_refuses_broken_files(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text(".subckt a x y\nxm x y b\n")
    with pytest.raises(ValueError):
        measure.read_netlist([str(path)])
    path.write_text(".subckt a x y\nxm x y b\n.ends\n.subckt b p\n.ends\nxtop n a\n")
    netlist = measure.read_netlist([str(path)])
    with pytest.raises(ValueError):
        measure.bootstrap_devices(netlist, "xtop", driver="b")


@pytest.mark.parametrize("order", [0, 1])
def test_terminal_stress_finds_the_worst_pair_in_either_order(order):
    print("device stress over a record")
    time = np.linspace(0, 1, 101)
    boost = 0.6 + 1.2 * (time > 0.5)
    devices = {"xa": ("d1", "g1", "s1"), "xb": ("d2", "g2", "0")}
    voltages = {"d1": np.full(101, 0.6), "g1": boost, "s1": np.full(101, 0.6),
                "d2": np.full(101, 1.05), "g2": np.full(101, 0.2)}
    if order:
        devices = dict(reversed(list(devices.items())))
    (value, device, pair), each = measure.terminal_stress(devices, voltages)
    assert (value, device) == (pytest.approx(1.2), "xa")
    assert pair in ("gs", "gd")
    assert each["xb"] == pytest.approx(1.05)
    del voltages["s1"]
    with pytest.raises(KeyError):
        measure.terminal_stress(devices, voltages)


def test_settle_bench_saves_every_stress_node():
    print("the settling deck saves every node of stage 1's drivers and their switches")
    vectors = settle_post.stress_vectors(settle_post.stress_devices())
    with open(os.path.join(settle_post.ROOT, "benches", "settle.sp")) as handle:
        deck = handle.read().lower()
    missing = [vector for vector in vectors if vector not in deck]
    assert not missing


def test_settled_from_counts_to_the_last_excursion():
    assert measure.settled_from([0.1, -0.05, 0.03, 0.01, -0.015, 0.002], 0.02) == 3
    assert measure.settled_from([0.01, 0.0], 0.02) == 0
    with pytest.raises(ValueError):
        measure.settled_from([0.01, 0.03], 0.02)
    with pytest.raises(ValueError):
        measure.settled_from([], 0.02)


@pytest.mark.parametrize("slow", [0, 1])
def test_warmup_periods_wait_for_the_slower_stage(slow):
    time = np.linspace(0, 1e-6, 10001)
    vcm = np.full(time.size, 0.6)
    reads = [0.1e-6 * np.arange(1, 9), 0.1e-6 * np.arange(1, 9) + 0.05e-6]
    pairs = []
    for stage in range(2):
        rate = 0.3 if stage == slow else 0.1
        common = 0.6 + 0.25 * rate ** (time / 0.1e-6)
        pairs.append(((common + 0.1, common - 0.1), reads[stage]))
    expected = next(k for k in range(8) if 0.25 * 0.3 ** ((k + 1) + 0.5 * slow) <= 0.02)
    assert settle_post.warmup_periods(time, pairs, vcm, 0, 1e-6, 0.02) == expected


def test_loop_deck_matches_its_generator():
    print("the loop deck is what benches/make_loop.py writes")
    from benches import make_loop
    with open(make_loop.DECK) as handle:
        assert handle.read() == "\n".join(make_loop.deck_lines()) + "\n"
    assert loop_post.STAGES == tuple(stage for stage, _, _, _ in make_loop.STAGES)


def test_loop_figures_keep_a_negative_margin():
    print("a loop with three poles crosses unity past -180 degrees")
    loop = two_pole(1000, 1e6, 3e6, FREQUENCY) / (1 + 2j * np.pi * FREQUENCY / 3e6)
    margin, unity, _ = measure.loop_figures(FREQUENCY, loop)
    assert margin < 0
    assert margin == pytest.approx(reference_margin(loop, FREQUENCY), abs=0.3)


def right_half_plane_pair(frequency, centre, damping):
    s = 2j * np.pi * frequency
    w = 2 * np.pi * centre
    return w ** 2 / (s ** 2 - 2 * damping * w * s + w ** 2)


def test_loop_figures_of_a_loop_with_right_half_plane_poles():
    print("margin and phase reversal of a loop with a right-half-plane pole pair")
    loop = 0.03 * (1 + 1j * FREQUENCY / 1e5) * right_half_plane_pair(FREQUENCY, 2e7, 0.05)
    margin, unity, low = measure.loop_figures(FREQUENCY, loop)
    slope = 0.03 * 2e7 ** 2 / 1e5
    assert unity == pytest.approx((slope + math.sqrt(slope ** 2 + 4 * 2e7 ** 2)) / 2, rel=0.01)
    lag = math.degrees(math.atan(2 * 0.05 * 2e7 * unity / (unity ** 2 - 2e7 ** 2)))
    assert margin == pytest.approx(90 - lag - math.degrees(math.atan(1e5 / unity)), abs=0.3)
    assert low == pytest.approx(20 * math.log10(0.03), abs=0.01)
    reversals = measure.phase_reversals(FREQUENCY, loop)
    assert reversals.size == 1 and reversals[0] == pytest.approx(2e7, rel=0.05)
    assert measure.phase_reversals(FREQUENCY, two_pole(1000, 1e5, 3e8, FREQUENCY)).size == 0
