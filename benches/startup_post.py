"""Start-up bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from benches import measure  # noqa: E402

FULL_SCALE_V = 0.8
INTO_AMPLIFICATION = 22e-9
AFTER_RAMP = 1e-6
SETTLED_SPAN = 0.5e-6
RESIDUE_LIMIT_PCT = 1.5
FAILED_MV = 999.0
COLUMNS = ["v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)", "v(vinp)", "v(vinn)", "v(vrefp)", "v(vrefn)",
           "v(p1)", "v(p2)", "v(vdd)"]


def ramp_end(time, supply):
    """First time the supply reaches 99.9 % of its final value."""
    final = supply[-1]
    if not final > 0:
        raise ValueError("the supply never comes up")
    return float(time[np.nonzero(supply >= 0.999 * final)[0][0]])


def ideal_residue(vin, reference):
    """Residue 2 vin - D vref of a 1.5-bit stage, deciding at plus and minus vref / 4."""
    decision = np.where(vin > reference / 4, 1, np.where(vin < -reference / 4, -1, 0))
    return 2 * vin - decision * reference


def stage_figures(time, positive, negative, ideal, phase, vdd, ramp):
    """Common-mode error (mV) 1 us after the ramp and the worst residue error (% of full scale).

    The error is forced to FAILED_MV unless the stage amplifies its known input
    within RESIDUE_LIMIT_PCT at the early and settled readings, so a stage whose
    outputs only sit at their reset level fails.
    """
    error, early, settled, spread, residue = measure.startup_figures(
        time, (positive + negative) / 2, positive - negative, ideal, phase, vdd,
        ramp + AFTER_RAMP, time[-1] - SETTLED_SPAN, INTO_AMPLIFICATION)
    residue_pct = 100 * residue / FULL_SCALE_V
    error_mv = 1000 * error if residue_pct <= RESIDUE_LIMIT_PCT else FAILED_MV
    return error_mv, early, settled, 1000 * spread, residue_pct


def main(path):
    print(f"startup: reading {path}")
    time, columns = measure.read_table(path, COLUMNS)
    vdd = float(columns["v(vdd)"][-1])
    ramp = ramp_end(time, columns["v(vdd)"])
    reference = columns["v(vrefp)"] - columns["v(vrefn)"]
    ideal_first = ideal_residue(columns["v(vinp)"] - columns["v(vinn)"], reference)
    ideal_second = ideal_residue(ideal_first, reference)
    stages = {1: (columns["v(o1p)"], columns["v(o1n)"], ideal_first, columns["v(p2)"]),
              2: (columns["v(o2p)"], columns["v(o2n)"], ideal_second, columns["v(p1)"])}
    print(f"ramp_end_us = {ramp * 1e6:.3f}")
    for stage, (positive, negative, ideal, phase) in sorted(stages.items(), reverse=True):
        error_mv, early, settled, spread_mv, residue_pct = stage_figures(
            time, positive, negative, ideal, phase, vdd, ramp)
        name = "" if stage == 1 else str(stage)
        print(f"cm{name}_early_v = {early:.4f}")
        print(f"cm{name}_settled_v = {settled:.4f}")
        print(f"cm{name}_spread_mv = {spread_mv:.3f}")
        print(f"residue{name}_error_pct = {residue_pct:.3f}")
        print(f"cm{name}_error_mv = {error_mv:.3f}")


if __name__ == "__main__":
    main(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat"))
