"""Loop bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from benches import measure  # noqa: E402

STAGES = (1, 2, 3, 4, 6)
LOOPS = ("dm", "cmfb", "cm")


def read_loop(path):
    """Frequency and complex loop gain from a wrdata file of one complex vector."""
    with open(path) as handle:
        header = handle.readline().split()
        data = np.array([line.split() for line in handle if line.strip()], dtype=float)
    if header[:1] != ["frequency"] or data.ndim != 2 or data.shape[1] != 3:
        raise ValueError(f"{path}: expected frequency and one complex vector")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def loop_margin(frequency, loop):
    """Phase margin, or None where the loop gain never reaches unity."""
    if np.max(np.abs(loop)) < 1:
        return None
    return measure.phase_margin_deg(frequency, loop)


def main(folder):
    worst = {"dm": None, "cm": None}
    for stage in STAGES:
        for kind in LOOPS:
            frequency, loop = read_loop(os.path.join(folder, f"loop_{kind}_stage{stage}.dat"))
            margin = loop_margin(frequency, loop)
            if margin is None:
                print(f"loop: stage {stage} {kind} loop gain stays below unity")
                continue
            print(f"pm_{kind}_stage{stage}_deg = {margin:.2f}")
            group = "dm" if kind == "dm" else "cm"
            worst[group] = margin if worst[group] is None else min(worst[group], margin)
    if worst["dm"] is None or worst["cm"] is None:
        raise SystemExit("loop: no differential or common-mode loop reached unity gain")
    print(f"pm_dm_deg = {worst['dm']:.2f}")
    print(f"pm_cm_deg = {worst['cm']:.2f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
