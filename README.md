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

RESULTS_TABLE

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
