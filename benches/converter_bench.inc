* Converter testbench common part

.include cells/stage.sp
.include cells/flash4.sp
.include cells/adc.sp

* reltol of 1e-3 keeps node errors near 0.6 mV, far inside the 24 LSB rows
.options method=gear reltol=1e-3

* KLU would save several percent of CPU time, but with it the run stopped with
* "timestep too small" at vrefp, in the supply ramp and at a clock edge at
* ff_cold, where the default solver passed. 100 Gohm from every node to ground
* gives the floating switch and latch nodes a path while the supply is off.
.options rshunt=1e10

* timing
* The clock is held low for 2 us after the supply ramp, so the bias settles first
* without clocked time steps. Sample n starts at the clock's rising edge rise(n).
.param supply_ramp=4n hold=2u period=50n edge=100p
.param first_edge={supply_ramp+hold}
.func rise(n) {first_edge+n*period}
.csparam first_edge={first_edge}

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

* clock
vclk clk_src 0 pulse(0 {vdd} {first_edge} {edge} {edge} {period/2-edge} {period})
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
