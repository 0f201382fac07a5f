"""Settling bench figures"""

import os
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from benches import measure  # noqa: E402

WINDOW = 22e-9
END_MARGIN = 0.1e-9
STRETCH = 2.0
KICK_FLOOR = 0.01
KICK_FLOOR_V = 50e-6
CM_LIMIT = 20e-3
FULL_SCALE = 0.8
NETLIST = ["benches/converter_bench.inc", "cells/adc.sp", "cells/stage.sp", "cells/mdac_front.sp",
           "cells/switch_bootstrap.sp"]
STAGE = "xadc.xstage1"
SIGNALS = ["v(xadc.r1p)", "v(xadc.r1n)", "v(xadc.r2p)", "v(xadc.r2n)", "v(xadc.p1)", "v(xadc.p2)",
           "v(xadc.p1e)", "v(xadc.p2e)", "v(vcm)", "v(vdd)", "v(xadc.vbp)", f"v({STAGE}.cm)", "@ikick[current]"]


def step_figures(time, residue, starts, ends, reads):
    """Settling error of the phase two before each stretched one, as a share of the full-scale step.

    The input alternates in sign from sample to sample, so the phase two
    before a stretched one amplifies the same input after the same history,
    and the end of the stretched phase gives its settled residue. Returns
    (error %, residue at 22 ns, settled residue, read time) for each
    stretched phase, in time order.
    """
    lengths = ends - starts
    stretched = np.nonzero(lengths >= STRETCH * np.median(lengths))[0]
    if stretched.size == 0:
        raise ValueError("no stretched amplification phase")
    steps = []
    for index in stretched:
        step = index - 2
        if step < 0 or step in stretched or step + 1 in stretched:
            raise ValueError("a stretched amplification phase has fewer than two normal phases before it")
        if lengths[step] < WINDOW:
            raise ValueError(f"the step phase lasts {lengths[step] * 1e9:.2f} ns, less than the settling window")
        settled = measure.sample_at(time, residue, reads[index])[0]
        at = starts[step] + WINDOW
        error = measure.settling_error_pct(time, residue, starts[step], WINDOW, settled, FULL_SCALE)
        steps.append((error, measure.sample_at(time, residue, at)[0], settled, at))
    return steps


def residue_sign(settled):
    """Name of a step by the sign of its settled residue, as the figures' keys spell it."""
    return "positive" if settled > 0 else "negative"


def sign_figures(steps):
    """Residues and errors of the positive and negative steps, and the worse error as error_pct."""
    signs = [residue_sign(settled) for _, _, settled, _ in steps]
    if sorted(signs) != ["negative", "positive"]:
        raise ValueError("the record needs one stretched phase for each sign of the residue")
    figures = {}
    for sign, (error, at_window, settled, _) in zip(signs, steps):
        figures[f"residue_at_22ns_{sign}_v"] = at_window
        figures[f"residue_settled_{sign}_v"] = settled
        figures[f"error_{sign}_pct"] = error
    figures["error_pct"] = max(error for error, _, _, _ in steps)
    return figures


def kick_figures(time, current, common, reads):
    """Charge of the bench kick and the factor by which the output common-mode error falls each period.

    The deviations are the common mode at the end of each amplification after
    the kick, less its value at the end of the last one before it.
    """
    peak = np.max(current)
    if not peak > 0:
        raise ValueError("no kick current in the record")
    on = np.nonzero(current > peak / 2)[0]
    start, stop = time[on[0]], time[on[-1]]
    charge = float(np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2)
    before = reads[reads < start]
    after = reads[reads > stop]
    if before.size == 0 or after.size < 2:
        raise ValueError("the kick needs an amplification phase before it and two after it")
    baseline = measure.sample_at(time, common, before[-1])[0]
    deviations = measure.sample_at(time, common, after) - baseline
    floor = max(KICK_FLOOR_V, KICK_FLOOR * abs(deviations[0]))
    return charge, deviations[0], measure.convergence_factor(deviations, floor, minimum=2)


def common_mode_errors(time, pairs, vcm, start, stop):
    """Output common mode against vcm at each phase end inside [start, stop), one array a stage."""
    errors = []
    for (positive, negative), reads in pairs:
        inside = reads[(reads >= start) & (reads < stop)]
        if inside.size == 0:
            raise ValueError("no amplification phase ends in the common-mode window")
        common = measure.sample_at(time, (positive + negative) / 2, inside)
        errors.append(common - measure.sample_at(time, vcm, inside))
    return errors


def common_mode_error(time, pairs, vcm, start, stop):
    """Worst output common mode against vcm at the phase ends inside [start, stop), signed."""
    errors = np.concatenate(common_mode_errors(time, pairs, vcm, start, stop))
    return float(errors[np.argmax(np.abs(errors))])


def warmup_periods(time, pairs, vcm, start, stop, limit):
    """Periods after the clock starts until every stage's common mode stays within limit of vcm."""
    return max(measure.settled_from(errors, limit) for errors in common_mode_errors(time, pairs, vcm, start, stop))


def stress_devices():
    netlist = measure.read_netlist([os.path.join(ROOT, path) for path in NETLIST])
    return measure.bootstrap_devices(netlist, STAGE)


def stress_vectors(devices):
    nodes = sorted({node for terminals in devices.values() for node in terminals if node != "0"})
    return [f"v({node})" for node in nodes]


def settle_figures(time, columns, vdd, devices):
    figures = {}
    clock = {}
    running = measure.crossings(time, columns["v(xadc.p1)"], vdd / 2, rising=True)
    if running.size == 0:
        raise ValueError("the clock never runs")
    for phase in ("p1", "p2"):
        starts, ends = measure.high_phases(time, columns[f"v(xadc.{phase})"], vdd)
        starts, ends = starts[starts >= running[0]], ends[starts >= running[0]]
        early = measure.crossings(time, columns[f"v(xadc.{phase}e)"], vdd / 2, rising=False)
        clock[phase] = (starts, ends, measure.phase_end_reads(starts, ends, early, END_MARGIN))

    # read the residue of stage 1 at both signs
    starts, ends, reads = clock["p2"]
    first = (columns["v(xadc.r1p)"], columns["v(xadc.r1n)"])
    second = (columns["v(xadc.r2p)"], columns["v(xadc.r2n)"])
    residue = first[0] - first[1]
    common = (first[0] + first[1]) / 2
    steps = step_figures(time, residue, starts, ends, reads)
    figures.update(sign_figures(steps))
    for _, _, settled, at in steps:
        figures[f"output_cm_{residue_sign(settled)}_v"] = measure.sample_at(time, common, at)[0]
    cmc = columns[f"v({STAGE}.cm)"] - columns["v(xadc.vbp)"]
    figures["cmc_offset_mv"] = 1000 * measure.sample_at(time, cmc, steps[0][3])[0]

    # fit the decay after the CMFB kick
    charge, deviation, factor = kick_figures(time, columns["@ikick[current]"], common, reads)
    figures["kick_fc"] = 1e15 * charge
    figures["kick_cm_mv"] = 1000 * deviation
    figures["cmfb_factor"] = factor

    # take the worst common mode of stages 1 and 2 from the first step phase to the kick
    window_start = steps[0][3] - WINDOW
    kick_start = time[np.nonzero(columns["@ikick[current]"] > 0.5 * np.max(columns["@ikick[current]"]))[0][0]]
    pairs = [(first, reads), (second, clock["p1"][2])]
    figures["cm_error_mv"] = 1000 * abs(common_mode_error(time, pairs, columns["v(vcm)"], window_start, kick_start))
    try:
        figures["warmup_periods"] = warmup_periods(time, pairs, columns["v(vcm)"], running[0], kick_start, CM_LIMIT)
    except ValueError:
        print("settle: the output common mode is not within 20 mV of vcm before the kick")

    # find the largest stress on the drivers and their switches
    voltages = {name[2:-1]: columns[name] for name in columns if name.startswith("v(")}
    (largest, device, pair), _ = measure.terminal_stress(devices, voltages)
    figures["stress_max_v"] = largest
    figures["stress_margin_v"] = vdd - largest
    return figures, device, pair


def main(folder):
    devices = stress_devices()
    names = SIGNALS + stress_vectors(devices)
    path = os.path.join(folder, "settle.dat")
    print(f"settle: reading {path} for {len(names)} vectors")
    with open(path) as handle:
        header = {name.lower() for name in handle.readline().split()}
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise SystemExit(f"settle: settle.dat lacks {', '.join(missing)}")
    time, columns = measure.read_table(path, names)
    vdd = float(np.max(columns["v(vdd)"]))
    figures, device, pair = settle_figures(time, columns, vdd, devices)
    print(f"settle: largest stress {figures['stress_max_v']:.3f} V ({pair}) on {device}")
    formats = {"residue_at_22ns_positive_v": ".5f", "residue_settled_positive_v": ".5f",
               "error_positive_pct": ".5f", "output_cm_positive_v": ".4f",
               "residue_at_22ns_negative_v": ".5f", "residue_settled_negative_v": ".5f",
               "error_negative_pct": ".5f", "output_cm_negative_v": ".4f",
               "cmc_offset_mv": ".2f", "kick_fc": ".2f", "kick_cm_mv": ".2f", "cmfb_factor": ".3f", "cm_error_mv": ".2f", "warmup_periods": "d", "stress_max_v": ".3f", "stress_margin_v": ".3f",
               "error_pct": ".5f"}
    for name, form in formats.items():
        if name in figures:
            print(f"{name} = {figures[name]:{form}}")


if __name__ == "__main__":
    if sys.argv[1:] == ["--nodes"]:
        print(" ".join(stress_vectors(stress_devices())))
    else:
        main(os.environ.get("SIGNOFF_DIR", "."))
