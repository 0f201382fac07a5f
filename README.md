# kelpie-pipe

kelpie-pipe is a 10-bit, 20 MS/s pipelined ADC for one baseband channel of a radio
receiver, on IHP SG13G2 `sg13_lv` devices. It converts a 0.8 Vpp differential input
at 0.6 V common mode from a 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). Six 1.5-bit
stages feed a 4-bit flash. Each stage is a non-flip-around gain-of-two MDAC on MIM
capacitors with a telescopic OTA, a switched-capacitor CMFB and two StrongARM
comparators. At power-up the converter calibrates stages 3, 2 and 1 by equalization
with nonprecision levels: the stage input is grounded, a random sign picks plus or
minus one of four levels from a plain resistor ladder, and the next stage subtracts
that level with one extra copy, so its residue holds only the calibrated stage's
error ("Equalization-Based Digital Background Calibration Technique for Pipelined
ADCs", Section III).

```
 vinp/vinn -> stage 1 -> stage 2 -> stage 3 -> stage 4 -> stage 5 -> stage 6 -> flash4
              front      front      middle     back       back       back       15 cmp
              qh1 ql1    qh2 ql2    qh3 ql3    qh4 ql4    qh5 ql5    qh6 ql6    f[14:0]
 clk -> clock_generator -> p1 p2 p1e p2e s1 s2 (and complements)
 vrefp/vrefn -> ladder (32 rppd segments) -> comparator taps, level bus vlp/vln <- lvl[1:0]
 ibias -> bias -> OTA bias voltages, vcmi             cal[3:1], lvl[1:0], pn -> decoders, ladder
```

This landing is the first transistor cut of the whole converter. The behavioural
model, the calibration logic, its OpenROAD flow and the stage-1 layout are not built
yet, and their rows stand in `signoff/pending`.

## Results

Every figure below is on the schematic (transistors with estimated wire loads), from
the `signoff run` of this landing's CI check on 8 cores unless a row says otherwise.
The limits are the specification's. Rows that are missed stand in `signoff/pending`
with their reason.

| Row | Limit | Result | Status |
|---|---|---|---|
| settling (stage-1 residue 22 ns into amplification) | at most 0.1 % | 0.039 % tt, 0.357 % ss_hot, 0.101 % ss_cold, 0.001 % ff_cold | missed |
| phase_margin (worst of stages 1 to 6) | at least 55 deg | 87.2 deg (ff_cold) | met |
| cm_phase_margin (worst CM and CMFB loop) | at least 45 deg | 116.6 deg (ff_cold) | met |
| ota_swing (per side, 1.08 V, -40 and 85 C) | at least 0.4 V | 0.433 V (ff_cold, 85 C) | met |
| startup (output CM 1 us after the ramp) | at most 20 mV | 0.003 mV, residue error at most 0.43 % | met (figures from the CI run's waveforms, read by the corrected `startup_post.py`) |
| convert (uncalibrated codes and calibration residues) | at most 24 LSB | 116.6 LSB tt, 243.4 ss_hot, 245.4 ss_cold, 93.7 ff_cold | missed |
| convert_mismatch (3 fixed-seed samples at tt) | at most 24 LSB | 116.5 and 117.5 LSB, third sample stopped in the supply ramp | missed |
| ramp (64 conversions at tt) | at most 24 LSB | 104.8 LSB (19 of 64 steps over 24 LSB) | missed |
| analog_power (tt) | at most 2.5 mW | 1.451 mW | met |
| sndr, sfdr, cal_fit, noise and their mismatch rows | see the specification | model not built | pending |
| model_agreement | at most 2 LSB | model not built | pending |
| logic_bench, logic_reset, cal_time, route, setup_slack, hold_slack | see the specification | logic not built | pending |

In calibration mode at tt, every assisted residue of the `convert` bench (stage 3, 2 and 1
calibrated in turn, a new level and sign each sample) stayed within 0.5 LSB of the
expected level. The misses come from normal conversions: on the ramp, 19 of 64
steps were off by more than 24 LSB, in four bands of the input, while the rest stayed
within 24 LSB. The cause is open (`doc/notes.rst`).

| Figure | Value | Source |
|---|---|---|
| MOS devices in the whole converter | 2,513 (plan: 2,000) | `python3 benches/device_count.py` |
| CPU time of one conversion at tt | at most 53 s of one core (plan floor: 20 s) | `signoff sim signoff/pipeadc.toml convert --corner tt --samples 0`, run on the same circuit with an earlier CMFB sizing: 2,231 s of CPU for 42 clocked periods and the 2 us held start |
| CI wall time on 8 cores | 63 min (451 min of CPU), with the ramp decks still at reltol = 1e-4; they now use 1e-3 | `.ci/run` on a clean clone of this landing |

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
