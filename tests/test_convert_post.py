"""Converter record tests on synthetic waveforms"""

import numpy as np
import pytest

from benches import convert_post

VDD = 1.2
VREF = 0.4
VCM = 0.6
PERIOD = 50e-9
HALF = PERIOD / 2
FIRST = 10e-9
STEP = 0.25e-9
TAIL = convert_post.PIPELINE_PERIODS + 1


def pipeline(x, first_stage):
    """Decisions and residues (in Vref) of ideal stages first_stage to 6, and the flash count."""
    decisions, residues = {}, {}
    for stage in range(first_stage, 7):
        decision = 1 if x > 0.25 else (-1 if x < -0.25 else 0)
        x = 2 * (x - decision / 2)
        decisions[stage] = decision
        residues[stage] = x
    return decisions, residues, int(sum(x > j / 8 for j in range(-7, 8)))


def rise(sample):
    return FIRST + sample * PERIOD


class Waves:
    """Piecewise-constant bench waveforms on a fine time grid."""

    def __init__(self, periods):
        self.time = np.arange(0, FIRST + periods * PERIOD, STEP)
        self.columns = {name: np.zeros(self.time.size) for name in convert_post.COLUMNS}

    def hold(self, name, start, stop, value):
        self.columns[name][(self.time >= start) & (self.time < stop)] = value


def synthetic_record(path, plan, alpha=None, common=None, fault=None, drop=None):
    """Write a convert.dat for a plan of samples, read back as a Record.

    Each entry of plan is ("normal", vin in volts), ("cal", stage, lvl, pn) or
    ("skip",). alpha gives the gain error of each calibrated stage, common(sample,
    stage) the output common mode at the end of that amplification, and fault
    one of "sign", "level", "assist", "float" or "blind".
    """
    alpha = alpha or {}
    waves = Waves(len(plan) + TAIL)
    time = waves.time
    waves.columns["v(clk)"][:] = np.where((time >= FIRST) & ((time - FIRST) % PERIOD < HALF), VDD, 0.0)
    for name, value in (("v(vdd)", VDD), ("v(vrefp)", 0.8), ("v(vrefn)", 0.4), ("v(vcm)", VCM),
                        ("v(inp_src)", VCM), ("v(inn_src)", VCM), ("i(vvdd)", -1e-3)):
        waves.columns[name][:] = value
    for name in convert_post.RESIDUES + convert_post.LEVEL_BUS:
        waves.columns[name][:] = VCM

    for sample, entry in enumerate(plan):
        start = rise(sample)
        decisions, residues, flash = {}, {}, 8
        if entry[0] == "normal":
            vin = entry[1]
            waves.hold("v(inp_src)", start - 20e-9, start + 30e-9, VCM + vin / 2)
            waves.hold("v(inn_src)", start - 20e-9, start + 30e-9, VCM - vin / 2)
            decisions, residues, flash = pipeline(vin / VREF, 1)
            residues = {stage: value * VREF for stage, value in residues.items()}
        elif entry[0] == "cal":
            _, stage, index, sign = entry
            level = (index + 1) / 4 * VREF + (0.03 if fault == "level" else 0.0)
            calibrated = -sign * level * (1 - alpha.get(stage, 0.0)) * (-1 if fault == "sign" else 1)
            assisted = 2 * (calibrated + sign * level) + (2 * sign * level if fault == "assist" else 0.0)
            if fault == "float":
                assisted = 0.08 * calibrated
            decisions, later, flash = pipeline(assisted / VREF, stage + 2)
            if fault == "blind":
                decisions, flash = {}, 8
            residues = {k: value * VREF for k, value in later.items()}
            residues.update({stage: calibrated, stage + 1: assisted})
            decisions.update({stage: 0, stage + 1: 0})
            waves.hold(f"v(cal{stage})", start + (stage - 1) * HALF - PERIOD - 2e-9, start + (stage + 2) * HALF + 2e-9,
                       VDD)
            launch = start + (stage - 1) * HALF + 1e-9
            waves.hold("v(lvl0)", launch, launch + PERIOD, VDD * (index & 1))
            waves.hold("v(lvl1)", launch, launch + PERIOD, VDD * (index >> 1))
            waves.hold("v(pn)", launch, launch + PERIOD, VDD * (sign > 0))
            waves.hold("v(xadc.vlp)", start + stage * HALF, start + (stage + 2) * HALF, VCM + level / 2)
            waves.hold("v(xadc.vln)", start + stage * HALF, start + (stage + 2) * HALF, VCM - level / 2)
        else:
            continue

        for stage in range(1, 7):
            cm = common(sample, stage) if common else VCM
            residue = residues.get(stage, 0.0)
            amplification = (start + stage * HALF, start + (stage + 1) * HALF)
            waves.hold(f"v(xadc.r{stage}p)", *amplification, cm + residue / 2)
            waves.hold(f"v(xadc.r{stage}n)", *amplification, cm - residue / 2)
            read = start + (stage + 1) * HALF
            decision = decisions.get(stage, 0)
            waves.hold(f"v(qh{stage})", read - 20e-9, read + 20e-9, VDD * (decision == 1))
            waves.hold(f"v(ql{stage})", read - 20e-9, read + 20e-9, VDD * (decision >= 0))
        read = rise(sample + 4)
        for j in range(15):
            waves.hold(f"v(f{j})", read - 20e-9, read + 20e-9, VDD * (flash > j))

    names = ["time"] + [name for name in convert_post.COLUMNS if name != drop]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([time] + [waves.columns[name] for name in names[1:]]), fmt="%.7e")
    return convert_post.Record(path)


def warm(count, value=0.0):
    return [("normal", value)] * count


def test_normal_conversions_match_the_input(tmp_path):
    vin = [-0.35, -0.101, 0.0, 0.0987, 0.2, 0.33, 0.39, -0.2]
    record = synthetic_record(tmp_path / "convert.dat", [("normal", v) for v in vin])
    errors = [record.normal_error(sample) for sample in range(len(vin))]
    assert max(abs(e) for e in errors) <= 1.0
    assert record.mode(2) == 0
    assert record.power(1, 5) == pytest.approx(1.2e-3, rel=1e-3)


def test_swapped_input_is_caught(tmp_path):
    record = synthetic_record(tmp_path / "convert.dat", [("normal", v) for v in (0.2, -0.2, 0.3)])
    differential = record.columns["v(inp_src)"] - record.columns["v(inn_src)"]
    record.columns["v(inp_src)"] = record.columns["v(inp_src)"] - differential
    record.columns["v(inn_src)"] = record.columns["v(inn_src)"] + differential
    assert abs(record.normal_error(0)) > 200


HANDOVER_PLAN = (warm(2) + [("skip",), ("skip",), ("cal", 3, 3, 1), ("cal", 3, 3, -1), ("skip",), ("skip",),
                            ("cal", 2, 1, 1), ("cal", 2, 2, -1), ("skip",), ("skip",),
                            ("cal", 1, 3, 1), ("cal", 1, 0, -1)])


def test_modes_follow_each_stage_window(tmp_path):
    record = synthetic_record(tmp_path / "convert.dat", HANDOVER_PLAN)
    modes = [record.mode(sample) for sample in range(len(HANDOVER_PLAN))]
    assert modes == [0, 0, None, None, 3, 3, None, None, 2, 2, None, None, 1, 1]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("stage, alpha", [(1, 0.015), (3, 0.025)])
def test_calibration_known_answer(tmp_path, stage, alpha, sign):
    plan = warm(2) + [("cal", stage, 3, sign), ("cal", stage, 1, -sign)]
    record = synthetic_record(tmp_path / "convert.dat", plan, alpha={stage: alpha})
    first = record.calibration(2, stage)
    assert first.failures == []
    assert (first.level_index, first.sign) == (3, sign)
    assert first.level == pytest.approx(VREF, abs=1e-6)
    assert first.calibrated == pytest.approx(-sign * VREF * (1 - alpha), abs=1e-6)
    assert first.assisted == pytest.approx(2 * sign * VREF * alpha, abs=1e-6)
    step = VREF * 2.0 ** -(10 - (stage + 2))
    assert abs(first.backend - first.assisted) <= step / 2 + 1e-9
    # y - r referred to the input: x(i+2)/4 of Vref, scaled down by the stages ahead
    scale = 512 / 4 / 2 ** (stage - 1)
    assert first.error_lsb == pytest.approx(2 * sign * alpha * scale, abs=step / VREF * scale / 2)
    second = record.calibration(3, stage)
    assert second.failures == [] and (second.level_index, second.sign) == (1, -sign)
    assert second.level == pytest.approx(VREF / 2, abs=1e-6)


@pytest.mark.parametrize("fault, message", [("sign", "expected"), ("level", "level bus"), ("assist", "does not cancel"),
                                            ("float", "does not cancel"), ("blind", "backend reads")])
@pytest.mark.parametrize("stage", [1, 3])
def test_calibration_faults_fail(tmp_path, fault, message, stage):
    plan = warm(2) + [("cal", stage, 3, 1)]
    record = synthetic_record(tmp_path / "convert.dat", plan, alpha={stage: 0.05}, fault=fault)
    failures = record.calibration(2, stage).failures
    assert any(message in failure for failure in failures), failures


def test_gain_error_of_known_residues():
    levels = [0.4, -0.4, 0.1, -0.2]
    residues = [2 * 0.012 * level + 0.003 for level in levels]
    alpha, offset = convert_post.gain_error(levels, residues)
    assert alpha == pytest.approx(0.012, abs=1e-6)
    assert offset == pytest.approx(0.003, abs=1e-6)
    alpha, _ = convert_post.gain_error(levels[::-1], residues[::-1])
    assert alpha == pytest.approx(0.012, abs=1e-6)


def test_gain_error_needs_both_signs():
    with pytest.raises(ValueError):
        convert_post.gain_error([0.4, 0.2], [0.01, 0.005])
    with pytest.raises(ValueError):
        convert_post.gain_error([0.4, -0.2], [0.01])


def decaying(stage_errors):
    """Common modes of 20 samples where each listed stage starts off and halves its error every sample."""
    common = np.full((20, 6), VCM)
    for stage, start in stage_errors.items():
        common[:, stage - 1] += start * 0.5 ** np.arange(20)
    return common


@pytest.mark.parametrize("late, early", [(2, 5), (5, 2)])
def test_warmup_counts_the_slowest_stage(late, early):
    # 0.2 V halved each sample first stays within 20 mV at sample 4, 0.8 V at sample 6
    assert convert_post.warmup_conversions(decaying({late: 0.2}))[0] == 4
    assert convert_post.warmup_conversions(decaying({late: -0.8, early: 0.2}))[0] == 6
    assert convert_post.warmup_conversions(decaying({}))[0] == 0


def test_warmup_refuses_short_or_garbled_input():
    with pytest.raises(ValueError):
        convert_post.warmup_conversions(np.full((3, 6), VCM))
    garbled = decaying({})
    garbled[4, 2] = np.nan
    with pytest.raises(ValueError):
        convert_post.warmup_conversions(garbled)


def test_warmup_ignores_a_handover(tmp_path):
    def common(sample, stage):
        return VCM + (0.1 if sample == 11 else 0.0)
    plan = warm(9) + [("skip",), ("skip",), ("cal", 3, 3, 1), ("cal", 3, 3, -1)]
    record = synthetic_record(tmp_path / "convert.dat", plan, common=common)
    assert convert_post.check_warmup(record, 2, "test") == (0, [])
    error, sample, _ = record.common_mode_error([11, 12])
    assert error == pytest.approx(0.1, abs=1e-6) and sample == 11


def test_warmup_longer_than_lead_in_fails(tmp_path):
    def common(sample, stage):
        return VCM + (0.2 * 0.5 ** sample if stage == 4 else 0.0)
    record = synthetic_record(tmp_path / "convert.dat", warm(14), common=common)
    assert convert_post.check_warmup(record, 4, "test") == (4, [])
    count, failures = convert_post.check_warmup(record, 3, "test")
    assert count == 4 and failures


@pytest.mark.parametrize("high, low", [(2, 5), (5, 2)])
def test_common_mode_error_picks_the_worst_counted_stage(tmp_path, high, low):
    def common(sample, stage):
        if sample < 2:
            return VCM + 0.1
        return VCM + {high: 0.012, low: -0.015}.get(stage, 0.0)
    record = synthetic_record(tmp_path / "convert.dat", warm(8), common=common)
    error, sample, stage = record.common_mode_error(list(range(2, 8)))
    assert error == pytest.approx(-0.015, abs=1e-6)
    assert stage == low and 2 <= sample < 8


def test_deck_parameters(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param lead_in=10 first={lead_in+3} ramp=100n\n.PARAM gain=-2.5e-1\nx .param a=1\n")
    assert convert_post.deck_parameters(deck) == {"lead_in": 10.0, "gain": -0.25}
    assert convert_post.deck_parameters(convert_post.DECK)["lead_in"] >= 1


def test_cpu_per_conversion(tmp_path):
    record = synthetic_record(tmp_path / "convert.dat", warm(5))
    periods = (record.time[-1] - record.rising[0]) / PERIOD
    path = tmp_path / "convert_cpu.txt"
    path.write_text("Transient analysis time = 12.5\n\nTransient analysis time = 112.5\n")
    assert convert_post.cpu_per_conversion(path, record) == pytest.approx(100 / periods, rel=1e-3)
    path.write_text("Transient analysis time = 12.5\n")
    with pytest.raises(ValueError):
        convert_post.cpu_per_conversion(path, record)
    path.write_text("Transient analysis time = 12.5\nTransient analysis time = oops\n")
    with pytest.raises(ValueError):
        convert_post.cpu_per_conversion(path, record)


@pytest.mark.parametrize("column", ["v(qh3)", "v(xadc.r3p)", "v(xadc.vln)", "v(vcm)"])
def test_missing_column_fails(tmp_path, column):
    with pytest.raises(KeyError):
        synthetic_record(tmp_path / "convert.dat", warm(3), drop=column)


DECK_PLAN = (warm(4) + [("normal", v) for v in (-0.39, -0.102, 0.004, 0.098, 0.2, 0.385)] + [("skip",)] * 2
             + [("cal", 3, 3, 1), ("cal", 3, 1, -1), ("skip",), ("skip",)]
             + [("cal", 2, 3, -1), ("cal", 2, 2, 1), ("skip",), ("skip",)]
             + [("cal", 1, 3, 1), ("cal", 1, 0, -1), ("cal", 1, 2, 1)])


def run_main(tmp_path, capsys, lead_in, **faults):
    deck = tmp_path / "convert.sp"
    deck.write_text(f"convert\n.param lead_in={lead_in}\n")
    synthetic_record(tmp_path / "convert.dat", DECK_PLAN, alpha={1: 0.015, 2: 0.01, 3: 0.02}, **faults)
    (tmp_path / "convert_cpu.txt").write_text("Transient analysis time = 10\nTransient analysis time = 410\n")
    convert_post.main(str(tmp_path), deck=str(deck))
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def test_main_prints_every_figure(tmp_path, capsys):
    figures = run_main(tmp_path, capsys, 4)
    assert figures["warmup_conversions"] == 0
    assert figures["cm_error_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["max_error_lsb"] < 5
    assert figures["cal1_gain_error_pct"] == pytest.approx(1.5, abs=1e-3)
    assert figures["cal2_gain_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["cal3_gain_error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["cal_residue_lsb"] == pytest.approx(2 * 0.015 / 4 * 512, abs=1.0)
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-3)
    assert figures["conversion_cpu_s"] > 0
    rows = (tmp_path / "calibration.csv").read_text().splitlines()
    assert len(rows) == 1 + 7 and rows[0].startswith("sample,stage,lvl,pn")


def test_main_fails_a_warmup_past_the_lead_in(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run_main(tmp_path, capsys, 4, common=lambda sample, stage: VCM + 0.4 * 0.5 ** sample)
    assert "warm-up of 5 conversions" in capsys.readouterr().out


def test_main_fails_a_blind_backend(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run_main(tmp_path, capsys, 4, fault="blind")
    out = capsys.readouterr().out
    assert "backend reads" in out and "max_error_lsb =" not in out


def test_ramp_deck_places_each_step(tmp_path, monkeypatch):
    from benches import ramp
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    ramp.write_deck(str(tmp_path), 1, [-0.38, 0.1], "header.inc", "netlist.spice")
    deck = (tmp_path / "ramp.sp").read_text()
    assert f".param lead_in={ramp.LEAD_IN}" in deck
    assert "+ {placed(0)-50p} 0.600000 {placed(0)+50p} 0.410000" in deck
    assert "+ {placed(1)-50p} 0.410000 {placed(1)+50p} 0.650000" in deck
    assert "+ {placed(1)-50p} 0.790000 {placed(1)+50p} 0.550000" in deck
    assert "+ {placed(2)-50p} 0.550000 {placed(2)+50p} 0.600000)" in deck
    assert "{rise(lead_in+6)}" in deck


def test_ramp_case_splits_into_parts(tmp_path):
    from benches import ramp
    assert len(ramp.read_ramp(ramp.RAMP)) == 64
    path = tmp_path / "ramp.csv"
    path.write_text("0,0.1\n2,0.2\n")
    with pytest.raises(ValueError):
        ramp.read_ramp(path)
    path.write_text("0,0.1\n1,0.2\n2,0.3\n")
    with pytest.raises(ValueError):
        ramp.read_ramp(path)


def test_ramp_part_reads_its_steps(tmp_path, monkeypatch):
    from benches import ramp
    monkeypatch.setattr(ramp, "LEAD_IN", 3)
    vin = [-0.38, -0.1, 0.12, 0.37]
    synthetic_record(tmp_path / "ramp.dat", warm(3) + [("normal", v) for v in vin])
    (tmp_path / "ramp_cpu.txt").write_text("Transient analysis time = 1\nTransient analysis time = 91\n")
    errors, warmup, cm_error, cpu, failures = ramp.evaluate(str(tmp_path), 0, len(vin))
    assert len(errors) == 4 and max(abs(e) for e in errors) <= 1.0
    assert (warmup, failures) == (0, [])
    assert cm_error == pytest.approx(0.0, abs=1e-9)
