"""Ramp bench: the whole converter over the shared 64-step ramp"""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from benches import convert_post, measure  # noqa: E402

RAMP = os.path.join(ROOT, "tests", "cases", "ramp64.csv")
PARTS = 2
LEAD_IN = int(convert_post.deck_parameters(convert_post.DECK)["lead_in"])
PDK_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
SAVED = " ".join(convert_post.COLUMNS)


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
    if not steps or len(steps) % PARTS:
        raise ValueError(f"{path}: {len(steps)} steps do not split into {PARTS} runs")
    return steps


def input_sources(values):
    """Differential steps around 0.6 V after the lead-in, each placed 20 ns before the edge that samples it."""
    lines = []
    for name, sign in (("vinp inp_src", 1), ("vinn inn_src", -1)):
        points = ["0 0 {supply_ramp} 0.6"]
        previous = 0.0
        for offset, value in enumerate(values + [0.0]):
            points.append(f"{{placed({offset})-50p}} {0.6 + sign * previous / 2:.6f} "
                          f"{{placed({offset})+50p}} {0.6 + sign * value / 2:.6f}")
            previous = value
        lines.append(f"{name} 0 pwl(" + points[0])
        lines += ["+ " + point for point in points[1:]]
        lines[-1] += ")"
    return lines


def write_deck(folder, part, values, header, netlist):
    lines = [f"ramp part {part}",
             f".include {header}",
             f".include {netlist}",
             ".include benches/converter_bench.inc",
             f".param lead_in={LEAD_IN}",
             ".func placed(k) {rise(lead_in+k)-20n}",
             f".csparam stop={{rise(lead_in+{len(values) + convert_post.PIPELINE_PERIODS})}}"]
    lines.append("vclk clk_src 0 pulse(0 {vdd} {first_edge} {edge} {edge} {period/2-edge} {period})")
    lines += input_sources(values)
    for name in ("cal1", "cal2", "cal3", "lvl0", "lvl1", "pn"):
        lines.append(f"v{name} {name}_src 0 0")
    lines += [".control",
              "stop when time > $&first_edge",
              "tran 0.5n $&stop 0 2n",
              "rusage trantime > ramp_cpu.txt",
              "delete all",
              "resume",
              "rusage trantime >> ramp_cpu.txt",
              "rusage everything",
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


def evaluate(folder, part, size):
    """Errors of one part's conversions, its warm-up, common-mode error, CPU time and failures."""
    record = convert_post.Record(os.path.join(folder, "ramp.dat"))
    label = f"ramp part {part}"
    warmup, failures = convert_post.check_warmup(record, LEAD_IN, label)
    samples = list(range(LEAD_IN, LEAD_IN + size))
    errors = []
    for sample in samples:
        if record.mode(sample) != 0:
            failures.append(f"part {part} sample {sample} not in normal mode")
            continue
        errors.append(record.normal_error(sample))
    cm_error, cm_sample, cm_stage = record.common_mode_error(samples)
    print(f"{label}: worst output common mode {cm_error * 1e3:+.1f} mV from vcm, sample {cm_sample}, stage {cm_stage}")
    cpu = convert_post.cpu_per_conversion(os.path.join(folder, "ramp_cpu.txt"), record)
    return errors, warmup, cm_error, cpu, failures


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"):
        if not os.environ.get(name):
            raise SystemExit(f"ramp: {name} is not set")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    steps = read_ramp(RAMP)
    size = len(steps) // PARTS

    # start the parts side by side
    runs = []
    for part in range(PARTS):
        folder = os.path.join(os.environ["SIGNOFF_DIR"], f"part{part}")
        os.makedirs(folder, exist_ok=True)
        write_deck(folder, part, steps[part * size:(part + 1) * size], header, netlist)
        log = open(os.path.join(folder, "ngspice.log"), "w")
        runs.append((folder, log, subprocess.Popen(["ngspice", "-b", "ramp.sp"], cwd=folder,
                                                     stdout=log, stderr=subprocess.STDOUT)))
        print(f"ramp: started part {part}, steps {part * size} to {(part + 1) * size - 1}", flush=True)

    # read each part as it ends
    errors, warmups, cm_errors, cpus, failures = [], [], [], [], []
    for part, (folder, log, process) in enumerate(runs):
        code = process.wait()
        log.close()
        if code != 0:
            raise SystemExit(f"ramp: part {part} ngspice exited {code}, see {folder}/ngspice.log")
        part_errors, warmup, cm_error, cpu, part_failures = evaluate(folder, part, size)
        errors += part_errors
        warmups.append(warmup)
        cm_errors.append(cm_error)
        cpus.append(cpu)
        failures += part_failures

    if len(errors) != len(steps):
        failures.append(f"{len(errors)} conversions for {len(steps)} steps")
    if failures:
        for failure in failures:
            print(f"ramp: FAILED {failure}")
        raise SystemExit(f"ramp: {len(failures)} checks failed")
    worst, index = measure.worst_error(errors, np.zeros(len(errors)))
    cm_worst, _ = measure.worst_error(cm_errors, np.zeros(len(cm_errors)))
    print(f"ramp: worst at step {index}")
    print(f"warmup_conversions = {max(warmups)}")
    print(f"cm_error_mv = {abs(cm_worst) * 1e3:.2f}")
    print(f"max_error_lsb = {abs(worst):.3f}")
    print(f"conversion_cpu_s = {max(cpus):.2f}")


if __name__ == "__main__":
    main()
