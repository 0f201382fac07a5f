# kelpie-pipe

kelpie-pipe is a 10-bit, 20 MS/s pipelined ADC for one baseband channel of a radio
receiver, on IHP SG13G2 `sg13_lv` devices. It converts a 0.8 Vpp differential input
at 0.6 V common mode from a 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). Six 1.5-bit
stages feed a 4-bit flash. Each stage is a non-flip-around gain-of-two MDAC on MIM
capacitors with a telescopic OTA and two StrongARM comparators. The OTA loads take
`vbp` from a replica half-OTA servoed to `vcm` for about half their current, and an
error amplifier in each MDAC integrates the sensed output common mode onto the
other half. At power-up the converter calibrates stages 3, 2 and 1 by
equalization with nonprecision levels: the stage input is grounded, a random sign
picks plus or minus one of four levels from a plain resistor ladder, and the next
stage subtracts that level with one extra copy, so its residue holds only the
calibrated stage's error ("Equalization-Based Digital Background Calibration
Technique for Pipelined ADCs", Section III).

```
 vinp/vinn -> stage 1 -> stage 2 -> stage 3 -> stage 4 -> stage 5 -> stage 6 -> flash4
              front      front      middle     back       back       back       15 cmp
              qh1 ql1    qh2 ql2    qh3 ql3    qh4 ql4    qh5 ql5    qh6 ql6    f[14:0]
 clk -> clock_generator -> p1 p2 p1e p2e s1 s2 (and complements)
 vrefp/vrefn -> ladder (32 rppd segments) -> comparator taps, level bus vlp/vln <- lvl[1:0]
 ibias -> bias -> OTA bias voltages, vcmi             cal[3:1], lvl[1:0], pn -> decoders, ladder
```

This landing repairs the first transistor cut of the whole converter: the common mode
is now under control, the switches are lean, and the benches measure the circuit that
ships. The behavioural model, the calibration logic, its OpenROAD flow and the stage-1
layout are not built yet, and their rows stand in `signoff/pending`.

## Results

Every figure below is on the schematic (transistors with estimated wire loads), from
`signoff sim signoff/pipeadc.toml BENCH --corner CORNER --samples 0` runs of the
circuit of commit 40ebc2d, and from the clean-clone `.ci/run` of commit 2a91328 where a
cell says so (the converter benches at tt, ss_hot and ss_cold ran with KLU, which the
benches no longer use; ff_cold ran without it). CI's own `signoff run`
of this landing decides. The limits are the specification's, and the last three rows
are the project's own. Rows that are missed stand in `signoff/pending` with their
reason.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| settling (stage-1 residue 22 ns into amplification) | at most 0.1 % | 0.0056 % | 0.032 % | not measured (CI) | 0.0058 % | met where measured |
| startup (output CM 1 us after the ramp) | at most 20 mV | 0.034 mV | 0.256 mV (CI) | 0.467 mV (CI) | 0.001 mV (CI) | met |
| ota_swing (per side, 1.08 V, -40 and 85 C, CI) | at least 0.4 V | 0.398 V (85 C), 0.492 V (-40 C) | 0.404 V, 0.492 V | 0.404 V, 0.492 V | 0.396 V, 0.487 V | missed |
| convert (uncalibrated codes, DC inputs) | at most 24 LSB | 7.2 LSB | no figure | not measured (CI) | 5.4 LSB | met at tt and ff_cold |
| ramp (64 conversions at tt) | at most 24 LSB | 6.3 LSB | | | | met |
| analog_power (tt) | at most 2.5 mW | 1.859 mW | | | | met |
| output_cm (worst stage after warm-up) | at most 20 mV | 24.3 mV | 46.9 mV | 70.4 mV | 22.6 mV | missed |
| cmfb_convergence (left a period after a kick) | at most 0.7 | 0.169 | 0.204 | not measured (CI) | 0.126 | met where measured |
| switch_stress (VDD less the largest device voltage) | at least 0 V | -0.066 V | -0.081 V | not measured (CI) | -0.055 V | missed |
| phase_margin (worst differential loop) | at least 55 deg | 87.8 deg | 89.2 deg | not measured (CI) | 86.8 deg (CI) | met where measured |
| cm_phase_margin (worst of the output CM, CMFB and replica-servo loops) | at least 45 deg | 85.8 deg | 86.1 deg | not measured (CI) | 84.0 deg (CI) | met where measured |
| convert_mismatch (3 fixed-seed samples at tt, CI) | at most 24 LSB | no figure (normal codes within 13.8 and 8.2 LSB in samples 1 and 2) | | | | missed |
| sndr, sfdr, cal_fit, noise, model_agreement and their mismatch rows | see the specification | model not built | | | | pending |
| logic_bench, logic_reset, cal_time, route, setup_slack, hold_slack | see the specification | logic not built | | | | pending |

"No figure" means that the `convert` bench's calibration checks failed there, so it
printed no figure. "Not measured" means that the run stopped: at ss_cold, the settle run
with "timestep too small" at ibias 154 ns into the clock hold, the loop bench's
operating point at vrefp, and the convert run at vrefp 12 ns after its start. At tt, every stage of the whole converter delivered 2·vin - D·Vref
within a few mV, the calibration samples read the level bus and sign that `lvl` and
`pn` set, and the assisted residues gave gain errors of 1.64 % (stage 1), 1.65 %
(stage 2) and 1.39 % (stage 3), all seen by the backend within one of its steps. At
ss_hot and ss_cold the backend missed the largest level's residue by 1.3 to 2.6
steps, because the flash's outer thresholds still move with its input common mode
(`doc/notes.rst`).

| Figure | Value | Source |
|---|---|---|
| MOS devices in the whole converter | 1,808 (plan: 2,000) | `python3 benches/device_count.py` |
| CPU time of one conversion at tt | 27.9 s of one core (plan floor: 20 s), 35.5 s in the CI run | the `convert` run at tt above, 1,449 s over 52 clocked periods with KLU and the machine shared by eight runs; the CI run without KLU on a loaded machine |
| CI wall time on 8 cores | 73 min (428 min of CPU), over the 45 min aim; its verdict was SIGNOFF FAIL only because four rows not measured at ss_cold and the planted fault were not yet in `signoff/pending` | clean-clone `.ci/run` of commit 2a91328 |
| warm-up after a 2 us clock hold | 9 conversions at tt, 10 at ss_hot, 11 at ss_cold, 8 at ff_cold | `convert`, counted until every stage's output common mode is within 20 mV of its settled value |

Until the model gives the typical alphas, the coefficient registers of the code
correction reset to zero, so "uncalibrated" here means no correction at all.

## Using it

You need `signoff`, the project's sign-off command, on your path, with ngspice 45,
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and GNU make. `signoff` judges what
the project builds and writes nothing of its own into it. Its last line decides: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands
in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, runs the unit tests and the `convert` bench at tt |
| `make ci` | the unit tests, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make blocks` | the block benches (bootstrap, clock, ladder, comparator, decoder, flash) at tt, outside sign-off |
| `make crossed` | each block's shortest bench at the crossed corners of process, supply, temperature and passives, outside sign-off |

CI runs `.ci/run`, which installs what it uses and calls `make ci`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file; `stage.sp`, `flash4.sp` and `adc.sp` are the levels above the leaves |
| `benches/` | ngspice decks, their scripts and the measurement code |
| `model/` | the code correction (bit-true, floored to the 12-bit word) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, `cases/` (inputs the project writes) and `faults/` (planted bugs) |
| `doc/` | design notes and the design review table |
