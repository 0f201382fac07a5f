"""Swing bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from benches import measure  # noqa: E402

AMPLIFIERS = {"front": "f", "middle": "m", "back": "b"}


def amplifier_swing(sweep, positive, negative):
    """Per-side swing (V) and peak differential gain (dB) from a DC sweep of the differential input."""
    order = np.argsort(positive)
    gain = np.gradient(positive - negative, sweep)
    return measure.swing_vpp(positive[order], gain[order]), 20 * np.log10(np.max(np.abs(gain)))


def main(path):
    names = [f"v({prefix}o{side})" for prefix in AMPLIFIERS.values() for side in "pn"]
    sweep, columns = measure.read_table(path, names)
    swings = {}
    for name, prefix in AMPLIFIERS.items():
        swing, gain = amplifier_swing(sweep, columns[f"v({prefix}op)"], columns[f"v({prefix}on)"])
        swings[name] = swing
        print(f"swing_{name}_vpp = {swing:.4f}")
        print(f"gain_{name}_db = {gain:.2f}")
    print(f"min_vpp = {min(swings.values()):.4f}")


if __name__ == "__main__":
    main(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "swing.dat"))
