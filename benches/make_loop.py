"""Loop deck writer"""

import itertools
import os
import textwrap

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "loop.sp")
OPEN = "1e12"
HOLD = "1k"

# stage, MDAC design, next stage's MDAC or the flash as load, bias
STAGES = (
    (1, "mdac_front", "mdac_front", "main"),
    (2, "mdac_front", "mdac_middle", "spare"),
    (3, "mdac_middle", "mdac_back", "main"),
    (4, "mdac_back", "mdac_back", "main"),
    (6, "mdac_back", "flash4", "spare"),
)

# nodes with no DC path while the MDAC amplifies, and the node each one follows
# at DC: top plates follow their Cf plates, the CMFB sense node the mean of both
AMPLIFYING_HOLDS = (("tp", ("fp",)), ("tn", ("fn",)), ("cms", ("fp", "fn")),
                    ("xbam.ct", ()), ("xbam.x", ()), ("xbbm.ct", ()), ("xbbm.x", ()))

# boost nodes of the drivers that are on while the load samples
SAMPLING_HOLDS = ("xbsp.ct", "xbsp.x", "xbsn.ct", "xbsn.x", "xbps.ct", "xbps.x")

# bias servo injection points: the servo's output and its fast node in the replica
BIAS_NODES = ("vbp_main", "xbias_main.rep")

FREQUENCY = "ac dec 30 1k 10g"

NOTE = (
    "Every MDAC is held in amplification with decision 0, loaded by the next stage's MDAC and "
    "comparators while they sample, or by the flash. Its loops are opened at its own ports, the "
    "differential and output common-mode loops between otap/otan and cfp/cfn and the CMFB loop "
    "between cmo and cmc. A transient run with the clock running settles bias and CMFB first. "
    f"Nodes that have no DC path in amplification are then held through {HOLD} ohm for the "
    f"operating point, by resistors that every AC run sees as {OPEN} ohm: the boost nodes of the "
    "drivers that are on at their values at the end of that run, and the top plates and the CMFB "
    "sense node at their offsets from the Cf plates at that time. The CMFB amplifier then puts cmc "
    "at its settled value from the run, and the deck prints how far it lands from it. The bias "
    "servo is opened by current injection at vbp and at the replica output, and its margin counts "
    "with the common-mode loops. Sources carry a DC value for the operating point of the AC runs "
    "and a ramp or clock for the transient."
)
TAPS = " ".join(f"t{k}" for k in range(2, 31, 2))


def wrapped(words):
    """One SPICE line, continued with + where it passes 100 characters."""
    lines = textwrap.wrap(" ".join(words), 100)
    return [lines[0]] + ["+ " + line for line in lines[1:]]


def bias_nets(bias):
    return f"vcmi_{bias}", f"vbp_{bias} vtail_{bias} vcn_{bias} vcp_{bias}"


def dut_lines(stage, cell, bias):
    vcmi, rails = bias_nets(bias)
    n = f"_stage{stage}"
    enables = "p1 0 vdd 0 vdd p2 0 vdd 0 vdd p2 0 vdd 0 vdd"
    return [
        f"* amplify with stage {stage}'s {cell} at decision 0",
        f"rinp{n} vcm in{n}p 25",
        f"rinn{n} vcm in{n}n 25",
        f"xdut{n} in{n}p in{n}n op{n} on{n} fp{n} fn{n} cmo{n} cmc{n} vrefp vrefn vcm {vcmi} vlp vln {rails}",
        f"+ p1 p1b p1e p1eb p2 p2b {enables} vdd 0 {cell}",
        f"vdp{n} fp{n} op{n} dc 0 ac 0",
        f"vdn{n} fn{n} on{n} dc 0 ac 0",
        f"idp{n} 0 fp{n} dc 0 ac 0",
        f"idn{n} 0 fn{n} dc 0 ac 0",
        f"vcl{n} cmc{n} cmo{n} dc 0 ac 0",
        f"icl{n} 0 cmc{n} dc 0 ac 0",
        f"xwp{n} op{n} 0 cparasitic c=5f",
        f"xwn{n} on{n} 0 cparasitic c=5f",
    ]


def load_lines(stage, load, bias):
    vcmi, rails = bias_nets(bias)
    n = f"_stage{stage}"
    if load == "flash4":
        return [f"xload{n} op{n} on{n} {TAPS} s2 " + " ".join(f"f{k}{n}" for k in range(15)) + " vdd 0 flash4"]
    enables = "p2 0 vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd 0 vdd"
    return [
        f"xload{n} op{n} on{n} lop{n} lon{n} lop{n} lon{n} lcm{n} lcm{n} vrefp vrefn vcm {vcmi} vlp vln {rails}",
        f"+ p2 p2b p2e p2eb p1 p1b {enables} vdd 0 {load}",
        f"xhigh{n} op{n} on{n} t20 t12 s2 lqh{n} lqhb{n} vdd 0 comparator_stage",
        f"xlow{n} op{n} on{n} t12 t20 s2 lql{n} lqlb{n} vdd 0 comparator_stage",
    ]


def holds():
    """Every held node, the name of its hold and the top-level nodes it follows."""
    nodes = []
    for stage, _, load, _ in STAGES:
        nodes += [(f"xdut_stage{stage}.{node}", tuple(f"{ref}_stage{stage}" for ref in follows))
                  for node, follows in AMPLIFYING_HOLDS]
        if load != "flash4":
            nodes += [(f"xload_stage{stage}.{node}", ()) for node in SAMPLING_HOLDS]
    return [(node, f"h{index}", follows) for index, (node, follows) in enumerate(nodes, 1)]


def hold_lines(node, name, follows):
    """A hold, open until the operating point, to a source that follows the mean of the given nodes."""
    lines = [f"r{name} {node} {name}a {OPEN} ac={OPEN}"]
    top = f"{name}a"
    for index, reference in enumerate(follows):
        lines.append(f"e{name}_{index} {top} {name}_{index} {reference} 0 {1 / len(follows):g}")
        top = f"{name}_{index}"
    return lines + [f"v{name} {top} 0 dc 0"]


def hold_value(node, follows):
    """Control lines that leave the node's offset from what it follows, at the end of the run, in value."""
    lines = [f"let hold = v({node})"]
    for reference in follows:
        lines.append(f"let hold = hold - v({reference}) / {len(follows)}")
    return lines + ["let value = hold[length(hold) - 1]"]


def saved():
    """Vectors that the holds and the AC runs read."""
    names = [f"v({node})" for node, _, _ in holds()] + [f"v({node})" for node in BIAS_NODES]
    for stage, _, _, _ in STAGES:
        n = f"_stage{stage}"
        names += [f"v(op{n})", f"v(on{n})", f"v(fp{n})", f"v(fn{n})", f"v(cmo{n})", f"v(cmc{n})",
                  f"i(vdp{n})", f"i(vdn{n})", f"i(vcl{n})"]
    return names


def alter_all(sources, value, phase=None):
    lines = [f"alter @{source}[acmag] = {value}" for source in sources]
    if phase is not None:
        lines += [f"alter @{source}[acphase] = {phase}" for source in sources[1::2]]
    return lines


def control_lines():
    stages = [stage for stage, _, _, _ in STAGES]
    lines = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *wrapped(["save"] + saved()),
        "",
        "* settle bias, CMFB and drivers with the clock running, and stop late in an amplification",
        "tran 0.5n 2.0u 0 2n uic",
        "",
        "* hold every floating node at its offset at the end of the run",
    ]
    for node, name, follows in holds():
        lines += hold_value(node, follows) + [f"alter v{name} dc = $&value", f"alter r{name} = {HOLD}"]
    for stage in stages:
        lines += [f"let settled = v(cmc_stage{stage})", "let value = settled[length(settled) - 1]",
                  f"set cmc_stage{stage} = \"$&value\""]
    lines += ["", "* operating point with the clock stopped in amplification, at a finer tolerance",
              "option reltol=1e-4", "op"]
    for stage in stages:
        lines += [f"let shift = 1000 * (v(cmc_stage{stage}) - $cmc_stage{stage})",
                  f"echo \"cmc_shift_stage{stage}_mv = $&shift\""]

    # differential loops, all stages at once
    dm = [f"{kind}{side}_stage{stage}" for stage in stages for kind in ("vd",) for side in "pn"]
    dm_i = [f"id{side}_stage{stage}" for stage in stages for side in "pn"]
    lines += ["", "* differential loops, voltage and then current injection"]
    lines += alter_all(dm, 1, 180) + [FREQUENCY]
    lines += wrapped(["wrdata loop_dm_v.dat"] + [f"v({node}_stage{s})" for s in stages for node in ("op", "on", "fp", "fn")])
    lines += alter_all(dm, 0, 0) + alter_all(dm_i, 1, 180) + [FREQUENCY]
    lines += wrapped(["wrdata loop_dm_i.dat"] + [f"i(vd{side}_stage{s})" for s in stages for side in "pn"])
    lines += alter_all(dm_i, 0, 0)

    # common-mode loops, one stage of each bias generator a run, so no two stages in a run share bias nodes
    groups = [[stage for stage, _, _, bias in STAGES if bias == name] for name in ("main", "spare")]
    for round_stages in itertools.zip_longest(*groups):
        run = [stage for stage in round_stages if stage is not None]
        names = " and ".join(f"stage {stage}" for stage in run)
        lines += ["", f"* {names}: output common-mode loop and CMFB loop"]
        for sources, kind, vectors in (
                (("vdp", "vdn"), "cm_v", ("v(op{n})", "v(on{n})", "v(fp{n})", "v(fn{n})")),
                (("idp", "idn"), "cm_i", ("i(vdp{n})", "i(vdn{n})")),
                (("vcl",), "cmfb_v", ("v(cmo{n})", "v(cmc{n})")),
                (("icl",), "cmfb_i", ("i(vcl{n})",))):
            injected = [f"{source}_stage{stage}" for stage in run for source in sources]
            lines += alter_all(injected, 1) + [FREQUENCY]
            for stage in run:
                n = f"_stage{stage}"
                lines += [f"wrdata loop_{kind}{n}.dat " + " ".join(vector.format(n=n) for vector in vectors)]
            lines += alter_all(injected, 0)

    # bias servo
    node_a, node_b = BIAS_NODES
    lines += ["", "* bias servo, current into its output and then into its fast node"]
    lines += alter_all(["ibias_a"], 1) + [FREQUENCY, f"wrdata loop_bias_a.dat v({node_a}) v({node_b})"]
    lines += alter_all(["ibias_a"], 0) + alter_all(["ibias_b"], 1)
    lines += [FREQUENCY, f"wrdata loop_bias_b.dat v({node_a}) v({node_b})", ".endc", ".end"]
    return lines


def deck_lines():
    lines = [
        "MDAC and bias servo loop margins, written by benches/make_loop.py",
        ".include cells/stage.sp",
        ".include cells/flash4.sp",
        ".param per=50n edge=100p ramp=4n hold=1u",
        "",
        *[f"* {line}" for line in textwrap.wrap(NOTE, 78)],
        "",
        "* ramp supply, bias current and references for the transient run",
        "vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})",
        "vrp rp 0 dc 0.8 pwl(0 0 {ramp} 0.8)",
        "vrn rn 0 dc 0.4 pwl(0 0 {ramp} 0.4)",
        "vcmref cmr 0 dc 0.6 pwl(0 0 {ramp} 0.6)",
        "rrp rp vrefp 10",
        "rrn rn vrefn 10",
        "rcm cmr vcm 10",
        "xdrp vrefp 0 cap_cmim w=116u l=116u",
        "xdrn vrefn 0 cap_cmim w=116u l=116u",
        "xdcm vcm 0 cap_cmim w=116u l=116u",
        "",
        "* load one bias generator as in the converter (stages 1, 3 and 4 with their loads)",
        "* and a second one with stages 2 and 6",
    ]
    for bias in ("main", "spare"):
        vcmi, rails = bias_nets(bias)
        vbp, vtail, vcn, vcp = rails.split()
        lines += [f"iref_{bias} vdd ibias_{bias} dc 10u pwl(0 0 {{ramp}} 10u)",
                  f"xbias_{bias} ibias_{bias} {vtail} {vcn} {vcp} {vbp} {vcmi} vcm vdd 0 bias"]
    node_a, node_b = BIAS_NODES
    lines += [f"ibias_a 0 {node_a} dc 0 ac 0", f"ibias_b 0 {node_b} dc 0 ac 0", ""]
    lines += [
        "* take thresholds, flash taps and level bus from the ladder, normal mode",
        f"xladder vrefp vrefn {TAPS} vlp vln",
        "+ 0 0 0 0 0 p1 p1b p2 p2b vdd 0 ladder",
        "",
        "* hold the clock low for the operating point, so that p2 holds every MDAC in amplification",
        "vclk clkr 0 dc 0 pulse(0 {vdd} {ramp+hold} {edge} {edge} {per/2-edge} {per})",
        "rclk clkr clk 50",
        "xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s2 vdd 0 clock_generator",
        "xwp1 p1 0 cparasitic c=40f",
        "xwp2 p2 0 cparasitic c=40f",
        "",
    ]
    for stage, cell, load, bias in STAGES:
        lines += dut_lines(stage, cell, bias) + load_lines(stage, load, bias) + [""]
    lines += ["* hold floating nodes, set after the transient run"]
    for node, name, follows in holds():
        lines += hold_lines(node, name, follows)
    lines += ["", ".option method=gear reltol=1e-3",
              "* Ramps of 20 ns and longer stop with \"timestep too small\" at ss_cold while the",
              "* logic comes up, so the supply ramps in 4 ns, and 100 Gohm from every node to",
              "* ground gives floating switch and latch nodes a path while it is off.",
              ".option rshunt=1e10"]
    return lines + control_lines()


def main():
    with open(DECK, "w") as handle:
        handle.write("\n".join(deck_lines()) + "\n")
    print(f"make_loop: wrote {DECK}")


if __name__ == "__main__":
    main()
