"""Swing bench figures"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from benches import measure  # noqa: E402

AMPLIFIERS = ("front", "middle", "back")
END_MARGIN = 0.1e-9


def staircase_reads(time, source, phase, early, vdd):
    """Read times at the end of every amplification phase on the rising part of the input staircase.

    The input steps or falls to its lowest value and then rises to its
    highest. Each amplification holds the input sampled before it, so the
    reads run from the first phase that starts after the lowest input to the
    first phase that starts after the highest.
    """
    lowest = time[source.size - 1 - int(np.argmin(source[::-1]))]
    highest = time[int(np.argmax(source))]
    if not lowest < highest:
        raise ValueError("the input does not rise after its lowest value")
    starts, ends = measure.high_phases(time, phase, vdd)
    reads = measure.phase_end_reads(starts, ends, measure.crossings(time, early, vdd / 2, rising=False), END_MARGIN)
    later = starts[starts > highest]
    if later.size == 0:
        raise ValueError("no amplification phase after the highest input")
    return reads[(starts > lowest) & (starts <= later[0])]


def main(path):
    names = ["v(p2)", "v(p2e)", "v(vdd)", "v(inp)", "v(inn)"]
    for name in AMPLIFIERS:
        names += [f"v({name}p)", f"v({name}n)", f"v(x{name}.tp)", f"v(x{name}.tn)"]
    print(f"swing: reading {path}")
    time, columns = measure.read_table(path, names)
    vdd = float(np.max(columns["v(vdd)"]))
    reads = staircase_reads(time, columns["v(inp)"] - columns["v(inn)"], columns["v(p2)"], columns["v(p2e)"], vdd)
    print(f"staircase_steps = {reads.size}")
    swings = {}
    for name in AMPLIFIERS:
        sample = {key: measure.sample_at(time, columns[key], reads)
                  for key in (f"v({name}p)", f"v({name}n)", f"v(x{name}.tp)", f"v(x{name}.tn)")}
        swing, gain, common, bounded = measure.ota_swing(
            sample[f"v(x{name}.tp)"] - sample[f"v(x{name}.tn)"], sample[f"v({name}p)"], sample[f"v({name}n)"])
        if bounded:
            print(f"swing: ota_{name} stays within 6 dB of its peak gain to an end of the staircase")
        swings[name] = swing
        print(f"cm_{name}_v = {common:.4f}")
        print(f"gain_{name}_db = {20 * math.log10(gain):.2f}")
        print(f"swing_{name}_vpp = {swing:.4f}")
    print(f"min_vpp = {min(swings.values()):.4f}")


if __name__ == "__main__":
    main(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "swing.dat"))
