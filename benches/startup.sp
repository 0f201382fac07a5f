Stage 1 start-up from a supply ramp
.include cells/stage.sp
.param per=50n edge=100p ramp=1u

* ramp supply, bias current, references and input together from zero
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd ibias pwl(0 0 {ramp} 10u)
vrp rp 0 pwl(0 0 {ramp} 0.8)
vrn rn 0 pwl(0 0 {ramp} 0.4)
vcmref cmr 0 pwl(0 0 {ramp} 0.6)
rrp rp vrefp 10
rrn rn vrefn 10
rcm cmr vcm 10
xdrp vrefp 0 cap_cmim w=116u l=116u
xdrn vrefn 0 cap_cmim w=116u l=116u
xdcm vcm 0 cap_cmim w=116u l=116u
xbias ibias vtail vcn vcp vbp vcmi vcm vdd 0 bias

* take thresholds and level bus from the ladder, normal mode
xladder vrefp vrefn t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 vlp vln
+ 0 0 0 0 0 p1 p1b p2 p2b vdd 0 ladder

* drive the clock through 50 ohm and a kit inverter on the ramped supply
vclk clks 0 pulse(0 {vdd} 0 {edge} {edge} {per/2-edge} {per})
rclk clks clki 50
xinvp clk clki vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=4.58u pd=4.58u
xinvn clk clki 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u
xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s2 vdd 0 clock_generator

* apply +0.32 V differential through 25 ohm a side, so stage 1 decides +1
vinp inpr 0 pwl(0 0 {ramp} 0.76)
vinn innr 0 pwl(0 0 {ramp} 0.44)
rinp inpr vinp 25
rinn innr vinn 25

* place stage 1 and its load stage 2, normal mode
xstage1 vinp vinn o1p o1n q1h q1l vrefp vrefn vcm vcmi vlp vln t12 t20 vbp vtail vcn vcp
+ p1 p1b p1e p1eb p2 p2b s1 0 0 0 0 pnq1 vdd 0 stage_front
xstage2 o1p o1n o2p o2n q2h q2l vrefp vrefn vcm vcmi vlp vln t12 t20 vbp vtail vcn vcp
+ p2 p2b p2e p2eb p1 p1b s2 0 0 0 pnq1 pnq2 vdd 0 stage_front

* load stage 2 with stage 3's MDAC, sampling on p1
* Its bottom plates float while it amplifies on p2, which keeps its amplifier
* near zero without a decoder of its own.
xload o2p o2n o3p o3n o3p o3n cm3 cm3 vrefp vrefn vcm vcmi vlp vln vbp vtail vcn vcp
+ p1 p1b p1e p1eb p2 p2b p1 0 vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd 0 vdd vdd 0 mdac_middle

* add wire loads as in the converter
xw1p o1p 0 cparasitic c=5f
xw1n o1n 0 cparasitic c=5f
xw2p o2p 0 cparasitic c=5f
xw2n o2n 0 cparasitic c=5f
xwp1 p1 0 cparasitic c=40f
xwp2 p2 0 cparasitic c=40f
xws1 s1 0 cparasitic c=30f
xws2 s2 0 cparasitic c=20f
xwlp vlp 0 cparasitic c=20f
xwln vln 0 cparasitic c=20f

.option method=gear reltol=1e-3

* solver for the slow, cold crossings
* At ss, -40 C and 1.32 V the default solver stopped with "timestep too small"
* at ibias 514 ns into the ramp, and at 1.08 V with bcs passives at 735 ns.
* 100 Gohm from every node to ground and KLU passed both.
.options rshunt=1e10
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(o1p) v(o1n) v(o2p) v(o2n) v(vinp) v(vinn) v(vrefp) v(vrefn) v(p1) v(p2) v(vdd)

* run from all nodes at zero, so bias and servo start up on their own
* Steps of up to 2 ns stopped with "timestep too small" at ibias at ss_cold,
* where p1 rose 0.69 us into the ramp from a 0.75 V supply. Steps of up to
* 1 ns pass and cost no more time.
tran 0.5n 3u 0 1n uic
wrdata startup.dat v(o1p) v(o1n) v(o2p) v(o2n) v(vinp) v(vinn) v(vrefp) v(vrefn) v(p1) v(p2) v(vdd)
.endc
.end
