"""Count the MOS devices of a cell, through its hierarchy"""

import glob
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
BUDGET = 2000


def read_cells(paths):
    """Subcircuit bodies by name, with continuation lines joined."""
    cells = {}
    for path in paths:
        lines = []
        for raw in open(path):
            line = re.split(r"[$;]", raw)[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                cells[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0].lower() == "x":
                cells[name].append(words)
    return cells


def count(cells, name, memo=None):
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    if name not in cells:
        raise KeyError(f"no subcircuit {name}")
    total = 0
    for words in cells[name]:
        params = [w for w in words[1:] if "=" in w]
        nodes = [w for w in words[1:] if "=" not in w]
        master = nodes[-1].lower()
        multiplier = 1
        for param in params:
            key, value = param.split("=", 1)
            if key.lower() == "m":
                multiplier = int(float(value))
        if master in MOS:
            total += multiplier
        elif master in cells:
            total += multiplier * count(cells, master, memo)
    memo[name] = total
    return total


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else "adc"
    cells = read_cells(sorted(glob.glob("cells/*.sp")))
    for name in sorted(cells):
        print(f"{name}: {count(cells, name)} MOS")
    total = count(cells, top)
    print(f"device_count: {top} has {total} MOS against a budget of {BUDGET}")
    print(f"total_mos = {total}")


if __name__ == "__main__":
    main()
