"""Loop bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from benches import measure  # noqa: E402
from benches.make_loop import BIAS_NODES, STAGES as DESIGNS  # noqa: E402

STAGES = tuple(stage for stage, _, _, _ in DESIGNS)


def read_injection(folder, name, voltages, currents):
    """One AC run of the deck: the named node voltages and source currents."""
    path = os.path.join(folder, f"loop_{name}.dat")
    frequency, columns = measure.read_complex_table(path, [f"v({node})" for node in voltages]
                                                    + [f"i({source})" for source in currents])
    return frequency, columns


def differential_loop(voltage_run, current_run, stage, common):
    """Loop gain of one stage broken between otap/otan and cfp/cfn, in differential or common mode."""
    sign = 1 if common else -1
    frequency, v = voltage_run
    check, i = current_run
    if not np.array_equal(frequency, check):
        raise ValueError("voltage and current runs differ in frequency")
    sent = v[f"v(fp_stage{stage})"] + sign * v[f"v(fn_stage{stage})"]
    returned = v[f"v(op_stage{stage})"] + sign * v[f"v(on_stage{stage})"]
    current = i[f"i(vdp_stage{stage})"] + sign * i[f"i(vdn_stage{stage})"]
    return frequency, measure.middlebrook_loop(sent, returned, current, 2.0)


def feedback_loop(voltage_run, current_run, stage):
    """Loop gain of one stage's CMFB broken between cmo and cmc."""
    frequency, v = voltage_run
    check, i = current_run
    if not np.array_equal(frequency, check):
        raise ValueError("voltage and current runs differ in frequency")
    return frequency, measure.middlebrook_loop(v[f"v(cmc_stage{stage})"], v[f"v(cmo_stage{stage})"],
                                               i[f"i(vcl_stage{stage})"], 1.0)


def bias_loop(run_a, run_b, node_a, node_b):
    """Loop gain of the bias servo from current injections at two of its nodes."""
    frequency, a = run_a
    check, b = run_b
    if not np.array_equal(frequency, check):
        raise ValueError("the two bias runs differ in frequency")
    return frequency, measure.two_node_loop(a[f"v({node_a})"], a[f"v({node_b})"],
                                            b[f"v({node_a})"], b[f"v({node_b})"])


def report(name, frequency, loop, required):
    """Print a loop's figures and return its margin; a required loop that never reaches unity fails."""
    figures = measure.loop_figures(frequency, loop)
    if figures is None:
        if required:
            raise SystemExit(f"loop: {name} loop gain stays below unity, so its stage is dead or unbiased")
        print(f"loop: {name} loop gain stays below unity (at most {20 * np.log10(np.max(np.abs(loop))):.1f} dB)")
        return None
    margin, unity, low = figures
    for frequency in measure.phase_reversals(frequency, loop):
        print(f"loop: {name} passes 180 degrees above unity gain at {frequency / 1e6:.1f} MHz, "
              "so its margin alone does not show stability")
    print(f"pm_{name}_deg = {margin:.2f}")
    print(f"ugf_{name}_mhz = {unity / 1e6:.2f}")
    print(f"gain_{name}_db = {low:.1f}")
    return margin


def loop_nodes(stage):
    return [f"op_stage{stage}", f"on_stage{stage}", f"fp_stage{stage}", f"fn_stage{stage}"]


def main(folder, bias_nodes):
    print(f"loop: reading the AC runs in {folder}")
    # read the differential loops, every stage in one run
    dm_v = read_injection(folder, "dm_v", [node for stage in STAGES for node in loop_nodes(stage)], [])
    dm_i = read_injection(folder, "dm_i", [], [f"vd{side}_stage{stage}" for stage in STAGES for side in "pn"])
    differential, common = [], []
    for stage in STAGES:
        differential.append(report(f"dm_stage{stage}", *differential_loop(dm_v, dm_i, stage, False), True))

    # read the output common-mode and CMFB loops, one stage a run
    for stage in STAGES:
        cm_v = read_injection(folder, f"cm_v_stage{stage}", loop_nodes(stage), [])
        cm_i = read_injection(folder, f"cm_i_stage{stage}", [], [f"vdp_stage{stage}", f"vdn_stage{stage}"])
        common.append(report(f"cm_stage{stage}", *differential_loop(cm_v, cm_i, stage, True), True))
        fb_v = read_injection(folder, f"cmfb_v_stage{stage}", [f"cmo_stage{stage}", f"cmc_stage{stage}"], [])
        fb_i = read_injection(folder, f"cmfb_i_stage{stage}", [], [f"vcl_stage{stage}"])
        report(f"cmfb_stage{stage}", *feedback_loop(fb_v, fb_i, stage), False)

    # read the bias servo and count it with the common-mode loops
    node_a, node_b = bias_nodes
    run_a = read_injection(folder, "bias_a", [node_a, node_b], [])
    run_b = read_injection(folder, "bias_b", [node_a, node_b], [])
    common.append(report("bias", *bias_loop(run_a, run_b, node_a, node_b), True))

    print(f"pm_dm_deg = {min(differential):.2f}")
    print(f"pm_cm_deg = {min(common):.2f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."), BIAS_NODES)
