Stage 1 residue settling
.include cells/stage.sp
.param per=50n edge=100p ramp=4n hold=2u warm=14 stretch=150n
.param start={ramp+hold} first={warm+3} restart={start+first*per+stretch}
.param kick={restart+3*per+per/4}

* ramp supply, bias current and references together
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

* hold the clock low, then run it with one stretched amplification
* Two pulse trains in series give the stretched phase, since a single pulse
* source cannot lengthen one period.
vclka clka 0 pulse(0 {vdd} {start} {edge} {edge} {per/2-edge} {per} {first})
vclkb clkr clka pulse(0 {vdd} {restart} {edge} {edge} {per/2-edge} {per})
rclk clkr clk 50
xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s2 vdd 0 clock_generator

* drive the input through 25 ohm a side
* -0.39 V differential while warming up, +0.39 V for the measured step, -0.39 V,
* +0.39 V for the stretched phase, then zero for the kick. Each change falls
* in an amplification phase of stage 1.
vinp inpr 0 pwl(0 0 {ramp} 0.405
+ {start+(warm-0.25)*per} 0.405 {start+(warm-0.25)*per+edge} 0.795
+ {start+(warm+0.75)*per} 0.795 {start+(warm+0.75)*per+edge} 0.405
+ {start+(warm+1.75)*per} 0.405 {start+(warm+1.75)*per+edge} 0.795
+ {restart-stretch/2} 0.795 {restart-stretch/2+edge} 0.6)
vinn innr 0 pwl(0 0 {ramp} 0.795
+ {start+(warm-0.25)*per} 0.795 {start+(warm-0.25)*per+edge} 0.405
+ {start+(warm+0.75)*per} 0.405 {start+(warm+0.75)*per+edge} 0.795
+ {start+(warm+1.75)*per} 0.795 {start+(warm+1.75)*per+edge} 0.405
+ {restart-stretch/2} 0.405 {restart-stretch/2+edge} 0.6)
rinp inpr vinp 25
rinn innr vinn 25

* place stage 1, its load stage 2 and stage 2's load stage 3, normal mode
xstage1 vinp vinn o1p o1n q1h q1l vrefp vrefn vcm vcmi vlp vln t12 t20 vbp vtail vcn vcp
+ p1 p1b p1e p1eb p2 p2b s1 0 0 0 0 pnq1 vdd 0 stage_front
xstage2 o1p o1n o2p o2n q2h q2l vrefp vrefn vcm vcmi vlp vln t12 t20 vbp vtail vcn vcp
+ p2 p2b p2e p2eb p1 p1b s2 0 0 0 pnq1 pnq2 vdd 0 stage_front
xstage3 o2p o2n o3p o3n q3h q3l vrefp vrefn vcm vcmi vlp vln t12 t20 vbp vtail vcn vcp
+ p1 p1b p1e p1eb p2 p2b s1 0 0 0 pnq2 pnq3 vdd 0 stage_middle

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

* kick the control node of stage 1 with 20 fC while it samples
ikick 0 xstage1.cm pulse(0 40u {kick} {edge} {edge} {0.5n-edge} 1 1)

.option method=gear reltol=3e-4
* Ramps of 20 ns and longer stop with "timestep too small" at ss_cold while the
* logic comes up, so the supply ramps in 4 ns, and 100 Gohm from every node to
* ground gives floating switch and latch nodes a path while it is off.
.option rshunt=1e10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(o1p) v(o1n) v(o2p) v(o2n) v(p1) v(p2) v(p1e) v(p2e) v(vcm) v(vdd) v(vbp) v(xstage1.cm)
+ @ikick[current] v(vinn) v(vinp) v(xstage1.amid) v(xstage1.bmid) v(xstage1.sin) v(xstage1.xmdac.ban)
+ v(xstage1.xmdac.bap) v(xstage1.xmdac.bbn) v(xstage1.xmdac.bbp) v(xstage1.xmdac.cms)
+ v(xstage1.xmdac.gam) v(xstage1.xmdac.gbm) v(xstage1.xmdac.gps) v(xstage1.xmdac.gsn)
+ v(xstage1.xmdac.gsp) v(xstage1.xmdac.xbam.cb) v(xstage1.xmdac.xbam.ct) v(xstage1.xmdac.xbam.enb)
+ v(xstage1.xmdac.xbam.x) v(xstage1.xmdac.xbbm.cb) v(xstage1.xmdac.xbbm.ct) v(xstage1.xmdac.xbbm.enb)
+ v(xstage1.xmdac.xbbm.x) v(xstage1.xmdac.xbps.cb) v(xstage1.xmdac.xbps.ct) v(xstage1.xmdac.xbps.enb)
+ v(xstage1.xmdac.xbps.x) v(xstage1.xmdac.xbsn.cb) v(xstage1.xmdac.xbsn.ct) v(xstage1.xmdac.xbsn.enb)
+ v(xstage1.xmdac.xbsn.x) v(xstage1.xmdac.xbsp.cb) v(xstage1.xmdac.xbsp.ct) v(xstage1.xmdac.xbsp.enb)
+ v(xstage1.xmdac.xbsp.x)
* start from zero and stop 10 periods after the stretched phase
* Every node starts at zero with the supply, so no switched-capacitor node
* needs a hold for an operating point.
tran 0.1n 3.504u 0 2n uic
wrdata settle.dat v(o1p) v(o1n) v(o2p) v(o2n) v(p1) v(p2) v(p1e) v(p2e) v(vcm) v(vdd) v(vbp) v(xstage1.cm)
+ @ikick[current] v(vinn) v(vinp) v(xstage1.amid) v(xstage1.bmid) v(xstage1.sin) v(xstage1.xmdac.ban)
+ v(xstage1.xmdac.bap) v(xstage1.xmdac.bbn) v(xstage1.xmdac.bbp) v(xstage1.xmdac.cms)
+ v(xstage1.xmdac.gam) v(xstage1.xmdac.gbm) v(xstage1.xmdac.gps) v(xstage1.xmdac.gsn)
+ v(xstage1.xmdac.gsp) v(xstage1.xmdac.xbam.cb) v(xstage1.xmdac.xbam.ct) v(xstage1.xmdac.xbam.enb)
+ v(xstage1.xmdac.xbam.x) v(xstage1.xmdac.xbbm.cb) v(xstage1.xmdac.xbbm.ct) v(xstage1.xmdac.xbbm.enb)
+ v(xstage1.xmdac.xbbm.x) v(xstage1.xmdac.xbps.cb) v(xstage1.xmdac.xbps.ct) v(xstage1.xmdac.xbps.enb)
+ v(xstage1.xmdac.xbps.x) v(xstage1.xmdac.xbsn.cb) v(xstage1.xmdac.xbsn.ct) v(xstage1.xmdac.xbsn.enb)
+ v(xstage1.xmdac.xbsn.x) v(xstage1.xmdac.xbsp.cb) v(xstage1.xmdac.xbsp.ct) v(xstage1.xmdac.xbsp.enb)
+ v(xstage1.xmdac.xbsp.x)
.endc
.end
