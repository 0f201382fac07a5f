"""Settling bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from benches import measure  # noqa: E402

WINDOW = 22e-9
STEP_PHASE = 4
END_MARGIN = 0.5e-9


def amplification_starts(time, phase, vdd):
    return measure.crossings(time, phase, vdd / 2, rising=True)


def settle_figures(fast, slow):
    """Residue error 22 ns into the fourth amplification, as % of the step from the third.

    fast and slow are (time, positive, negative, phase, vdd); the settled value
    is read at the end of the fourth amplification of the slow-clock run.
    """
    time, positive, negative, phase, vdd = fast
    starts = amplification_starts(time, phase, vdd)
    if starts.size < STEP_PHASE:
        raise ValueError("fewer than four amplification phases in the fast run")
    residue = positive - negative
    first = measure.sample_at(time, residue, starts[STEP_PHASE - 2] + WINDOW)[0]

    slow_time, slow_positive, slow_negative, slow_phase, slow_vdd = slow
    slow_starts = amplification_starts(slow_time, slow_phase, slow_vdd)
    ends = measure.crossings(slow_time, slow_phase, slow_vdd / 2, rising=False)
    if slow_starts.size < STEP_PHASE:
        raise ValueError("fewer than four amplification phases in the slow run")
    start = slow_starts[STEP_PHASE - 1]
    later = ends[ends > start]
    if later.size == 0:
        raise ValueError("the slow run ends inside its fourth amplification")
    settled = measure.sample_at(slow_time, slow_positive - slow_negative, later[0] - END_MARGIN)[0]

    error = measure.settling_error_pct(time, residue, starts[STEP_PHASE - 1], WINDOW, settled, settled - first)
    return error, first, settled, starts[STEP_PHASE - 1] + WINDOW


def main(folder):
    fast_time, fast = measure.read_table(os.path.join(folder, "settle_fast.dat"),
                                         ["v(o1p)", "v(o1n)", "v(xstage1.cm)", "v(vbp)", "v(p2)", "v(vdd)"])
    slow_time, slow = measure.read_table(os.path.join(folder, "settle_slow.dat"),
                                         ["v(o1p)", "v(o1n)", "v(p2)", "v(vdd)"])
    vdd = float(np.median(fast["v(vdd)"]))
    error, first, settled, at = settle_figures(
        (fast_time, fast["v(o1p)"], fast["v(o1n)"], fast["v(p2)"], vdd),
        (slow_time, slow["v(o1p)"], slow["v(o1n)"], slow["v(p2)"], float(np.median(slow["v(vdd)"]))))
    residue = fast["v(o1p)"] - fast["v(o1n)"]
    common = (fast["v(o1p)"] + fast["v(o1n)"]) / 2
    print(f"residue_before_v = {first:.5f}")
    print(f"residue_at_22ns_v = {measure.sample_at(fast_time, residue, at)[0]:.5f}")
    print(f"residue_settled_v = {settled:.5f}")
    print(f"output_cm_v = {measure.sample_at(fast_time, common, at)[0]:.4f}")
    cmc = 1000 * (fast["v(xstage1.cm)"] - fast["v(vbp)"])
    print(f"cmc_offset_mv = {measure.sample_at(fast_time, cmc, at)[0]:.3f}")
    print(f"error_pct = {error:.5f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
