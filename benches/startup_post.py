"""Start-up bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from benches import measure  # noqa: E402

INPUT_V = 0.3
FULL_SCALE_V = 0.8
INTO_AMPLIFICATION = 22e-9
EARLY, LATE = 1.97e-6, 2.47e-6
RESIDUE_LIMIT_PCT = 1.5
FAILED_MV = 999.0


def startup_figures(time, positive, negative, reference, phase, vdd):
    """Common-mode error 1 us after the ramp against 1.5 us, and the worse residue error.

    Both points are read 22 ns into the first amplification phase after each
    time. The later one stays clear of the end of the 3 us run at the slow
    corners, where p2 rises later. The common-mode figure is forced to a
    failing value unless stage 1 amplifies the known input correctly at both
    points, so a stage whose outputs only sit at their reset level fails.
    """
    edges = measure.crossings(time, phase, vdd / 2, rising=True)
    points = []
    for after in (EARLY, LATE):
        later = edges[edges > after]
        if later.size == 0:
            raise ValueError(f"no amplification phase after {after * 1e6:.2f} us")
        points.append(later[0] + INTO_AMPLIFICATION)
    common = (positive + negative) / 2
    residue = positive - negative
    ideal = 2 * INPUT_V - reference
    cm_early, cm_late = measure.sample_at(time, common, points)
    errors = [100 * abs(measure.sample_at(time, residue, at)[0] - measure.sample_at(time, ideal, at)[0]) / FULL_SCALE_V
              for at in points]
    residue_error = max(errors)
    cm_error = 1000 * abs(cm_early - cm_late)
    if residue_error > RESIDUE_LIMIT_PCT:
        cm_error = FAILED_MV
    return cm_error, residue_error, cm_late, measure.sample_at(time, residue, points[0])[0]


def main(path):
    time, columns = measure.read_table(path, ["v(o1p)", "v(o1n)", "v(vrefp)", "v(vrefn)", "v(p2)"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    cm_error, residue_error, settled, residue = startup_figures(
        time, columns["v(o1p)"], columns["v(o1n)"], columns["v(vrefp)"] - columns["v(vrefn)"],
        columns["v(p2)"], vdd)
    print(f"cm_settled_v = {settled:.4f}")
    print(f"residue_v = {residue:.4f}")
    print(f"residue_error_pct = {residue_error:.3f}")
    print(f"cm_error_mv = {cm_error:.3f}")


if __name__ == "__main__":
    main(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat"))
