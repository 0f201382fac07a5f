* Converter testbench common part

.include cells/stage.sp
.include cells/flash4.sp
.include cells/adc.sp

* reltol of 1e-3 keeps node errors near 0.6 mV, far inside the 24 LSB rows
.options method=gear reltol=1e-3

* KLU takes 10 to 18 % less CPU time than the default solver over the supply
* ramp, the hold and the first ten periods. 100 Gohm from every node to ground
* gives the floating switch and latch nodes a path while the supply is off.
.options klu
.options rshunt=1e10

* timing
* The clock is held low for 2 us after the supply ramp, so the bias settles first
* without clocked time steps. Sample n starts at the clock's rising edge rise(n).
.param supply_ramp=4n hold=2u period=50n edge=100p
.param first_edge={supply_ramp+hold}
.func rise(n) {first_edge+n*period}
.csparam first_edge={first_edge}

* time-step pacing while the bias starts
* An unconnected source with a corner every nanosecond through the first 100 ns
* forces a time point at each corner. Without it, steps of over a
* nanosecond while the flash latches flipped and the bias came up stopped the
* solver with "timestep too small" at vrefp near 12 ns at ss_cold.
vpace pace 0 pwl(0 0 4n 0
+ 5n 0 6n 0 7n 0 8n 0 9n 0 10n 0 11n 0 12n 0 13n 0 14n 0 15n 0 16n 0
+ 17n 0 18n 0 19n 0 20n 0 21n 0 22n 0 23n 0 24n 0 25n 0 26n 0 27n 0 28n 0
+ 29n 0 30n 0 31n 0 32n 0 33n 0 34n 0 35n 0 36n 0 37n 0 38n 0 39n 0 40n 0
+ 41n 0 42n 0 43n 0 44n 0 45n 0 46n 0 47n 0 48n 0 49n 0 50n 0 51n 0 52n 0
+ 53n 0 54n 0 55n 0 56n 0 57n 0 58n 0 59n 0 60n 0 61n 0 62n 0 63n 0 64n 0
+ 65n 0 66n 0 67n 0 68n 0 69n 0 70n 0 71n 0 72n 0 73n 0 74n 0 75n 0 76n 0
+ 77n 0 78n 0 79n 0 80n 0 81n 0 82n 0 83n 0 84n 0 85n 0 86n 0 87n 0 88n 0
+ 89n 0 90n 0 91n 0 92n 0 93n 0 94n 0 95n 0 96n 0 97n 0 98n 0 99n 0 100n 0)
rpace pace 0 1meg

* supplies and references, ramped together from zero
* An all-zero operating point is found at once, where a full-supply one of the
* whole converter failed. Ramps of 20 to 300 ns stopped with "timestep too
* small" at ss_cold and ff_cold when the supply passed about 0.7 V, while the
* logic came up, so the ramp takes 4 ns, which passed at all four corners.
vvdd vdd 0 pwl(0 0 {supply_ramp} {vdd})
vvrefp refp_src 0 pwl(0 0 {supply_ramp} 0.8)
vvrefn refn_src 0 pwl(0 0 {supply_ramp} 0.4)
vvcm cm_src 0 pwl(0 0 {supply_ramp} 0.6)
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10
rcm cm_src vcm 10
ibias vdd ibias pwl(0 0 {supply_ramp} 10u)

* clock through 50 ohm, from a source vclk at clk_src that each bench places
rclk clk_src clk 50

* input and control pins
rinp inp_src vinp 25
rinn inn_src vinn 25
rcal1 cal1_src cal1 100
rcal2 cal2_src cal2 100
rcal3 cal3_src cal3 100
rlvl0 lvl0_src lvl0 100
rlvl1 lvl1_src lvl1 100
rpn pn_src pn 100

* converter
xadc vinp vinn vrefp vrefn vcm ibias clk cal1 cal2 cal3 lvl0 lvl1 pn
+ qh1 ql1 qh2 ql2 qh3 ql3 qh4 ql4 qh5 ql5 qh6 ql6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 vdd 0 adc

.save v(clk) v(vdd) v(ibias) v(vrefp) v(vrefn) v(vcm) v(refp_src) v(refn_src) v(cm_src) v(clk_src)
+ v(inp_src) v(inn_src) v(cal1) v(cal2) v(cal3) v(lvl0) v(lvl1) v(pn)
+ v(qh1) v(ql1) v(qh2) v(ql2) v(qh3) v(ql3) v(qh4) v(ql4) v(qh5) v(ql5) v(qh6) v(ql6)
+ v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14)
+ v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n)
+ v(xadc.r4p) v(xadc.r4n) v(xadc.r5p) v(xadc.r5n) v(xadc.r6p) v(xadc.r6n)
+ v(xadc.vlp) v(xadc.vln)
+ v(cal1_src) v(cal2_src) v(cal3_src) v(lvl0_src) v(lvl1_src) v(pn_src)
+ i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) i(vclk) i(vinp) i(vinn)
+ i(vcal1) i(vcal2) i(vcal3) i(vlvl0) i(vlvl1) i(vpn)
