"""Ramp bench: the whole converter over the shared 64-step ramp"""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from benches import convert_post, measure  # noqa: E402

RAMP = os.path.join(ROOT, "tests", "cases", "ramp64.csv")
PARTS = 4
WARMUP = convert_post.FIRST_SAMPLE
PERIOD_NS = 50.0
FIRST_RISE_NS = 2005.0
PDK_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
SAVED = ("v(clk) v(vdd) v(vrefp) v(vrefn) v(inp_src) v(inn_src) v(cal1) v(cal2) v(cal3) v(lvl0) v(lvl1) v(pn) "
         + " ".join(convert_post.DECISIONS + convert_post.FLASH) + " "
         + " ".join(name for pair in convert_post.SOURCES for name in pair))


def read_ramp(path):
    steps = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            index, value = line.split(",")
            if int(index) != len(steps):
                raise ValueError(f"{path}: step {index} out of order")
            steps.append(float(value))
    if len(steps) % PARTS:
        raise ValueError(f"{path}: {len(steps)} steps do not split into {PARTS} runs")
    return steps


def input_pwl(values):
    """Differential steps around 0.6 V, each changing 20 ns before the rising edge that samples it."""
    points = {"p": ["0n 0.6"], "n": ["0n 0.6"]}
    previous = 0.0
    for offset, value in enumerate(values + [0.0]):
        change = FIRST_RISE_NS + PERIOD_NS * (WARMUP + offset) - 20.0
        for side, sign in (("p", 1), ("n", -1)):
            points[side].append(f"{change - 0.05:.2f}n {0.6 + sign * previous / 2:.6f}")
            points[side].append(f"{change + 0.05:.2f}n {0.6 + sign * value / 2:.6f}")
        previous = value
    return points


def write_deck(folder, part, values, header, netlist):
    stop = FIRST_RISE_NS + PERIOD_NS * (WARMUP + len(values) + convert_post.PIPELINE_PERIODS + 1)
    points = input_pwl(values)
    lines = [f"ramp part {part}",
             f".include {header}",
             f".include {netlist}",
             ".include benches/converter_bench.inc",
             "vinp inp_src 0 pwl(" + " ".join(points["p"]) + ")",
             "vinn inn_src 0 pwl(" + " ".join(points["n"]) + ")"]
    for name in ("cal1", "cal2", "cal3", "lvl0", "lvl1", "pn"):
        lines.append(f"v{name} {name}_src 0 0")
    lines += [".control",
              f"tran 0.5n {stop:.1f}n 0 2n",
              "linearize",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata ramp.dat {SAVED}",
              ".endc",
              ".end"]
    with open(os.path.join(folder, "ramp.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        handle.write(f"setcs sourcepath = ( $sourcepath '{os.path.abspath(ROOT)}' )\n")
        for model in PDK_OSDI:
            handle.write(f"osdi {os.path.join(pdk, model)}\n")


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise SystemExit(f"ramp: {name} is not set")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    steps = read_ramp(RAMP)
    size = len(steps) // PARTS
    runs = []
    for part in range(PARTS):
        folder = os.path.join(os.environ["SIGNOFF_DIR"], f"part{part}")
        os.makedirs(folder, exist_ok=True)
        write_deck(folder, part, steps[part * size:(part + 1) * size], header, netlist)
        log = open(os.path.join(folder, "ngspice.log"), "w")
        runs.append((folder, log, subprocess.Popen(["ngspice", "-b", "ramp.sp"], cwd=folder,
                                                     stdout=log, stderr=subprocess.STDOUT)))
        print(f"ramp: started part {part}, steps {part * size} to {(part + 1) * size - 1}", flush=True)

    errors = []
    for part, (folder, log, process) in enumerate(runs):
        code = process.wait()
        log.close()
        if code != 0:
            raise SystemExit(f"ramp: part {part} ngspice exited {code}, see {folder}/ngspice.log")
        record = convert_post.Record(os.path.join(folder, "ramp.dat"))
        for offset in range(size):
            sample = WARMUP + offset
            if record.mode(sample) != 0:
                raise SystemExit(f"ramp: part {part} sample {sample} not in normal mode")
            errors.append(record.normal_error(sample))
    if len(errors) != len(steps):
        raise SystemExit(f"ramp: {len(errors)} conversions for {len(steps)} steps")
    worst, index = measure.worst_error(errors, np.zeros(len(errors)))
    print(f"ramp: worst at step {index}")
    print(f"max_error_lsb = {abs(worst):.3f}")


if __name__ == "__main__":
    main()
