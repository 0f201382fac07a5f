Stage 1 residue settling
.include cells/stage.sp
.param per=50n edge=100p

* supplies, bias and references
vdd vdd 0 {vdd}
iref vdd ibias 10u
xbias ibias vtail vcn vcp vbp vcmi vdd 0 bias
vrp rp 0 0.8
vrn rn 0 0.4
vcmref cmr 0 0.6
vlvp lpr 0 0.7
vlvn lnr 0 0.5
vt20 t20r 0 0.65
vt12 t12r 0 0.55
rrp rp vrefp 10
rrn rn vrefn 10
rcm cmr vcm 10
rlp lpr vlp 10
rln lnr vln 10
rt20 t20r t20 10
rt12 t12r t12 10
xdrp vrefp 0 cap_cmim w=115u l=115u
xdrn vrefn 0 cap_cmim w=115u l=115u
xdcm vcm 0 cap_cmim w=115u l=115u

* clock through 50 ohm into the clock generator
vclk clkr 0 pulse(0 {vdd} 0 {edge} {edge} {per/2-edge} {per})
rclk clkr clk 50
xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s2 vdd 0 clock_generator

* input through 25 ohm a side, -0.39 V for three samples then +0.39 V differential
vinp inpr 0 pwl(0 0.405 {per*2.75} 0.405 {per*2.75+edge} 0.795)
vinn innr 0 pwl(0 0.795 {per*2.75} 0.795 {per*2.75+edge} 0.405)
rinp inpr vinp 25
rinn innr vinn 25

* stage 1 with its comparators and decoder, normal mode
xstage1 vinp vinn o1p o1n q1h q1l vrefp vrefn vcm vcmi vlp vln t12 t20
+ vbp vtail vcn vcp p1 p1b p1e p1eb p2 p2b s1 0 0 0 0 pn1 vdd 0 stage_front

* stage 2 as load, sampling on p2 and deciding on s2
xstage2 o1p o1n o2p o2n q2h q2l vrefp vrefn vcm vcmi vlp vln t12 t20
+ vbp vtail vcn vcp p2 p2b p2e p2eb p1 p1b s2 0 0 0 0 pn2 vdd 0 stage_front

* hold the switched-capacitor nodes for the operating point
* Top plates and cmo have no DC path in amplification, so each is tied through
* 1 Mohm to its reset level, which is open over the run. Without this the
* operating point leaves stage 1 railed and vcmi takes many periods to recover.
rtp1 xstage1.xmdac.tp vcmi 1e6
rtn1 xstage1.xmdac.tn vcmi 1e6
rtp2 xstage2.xmdac.tp vcmi 1e6
rtn2 xstage2.xmdac.tn vcmi 1e6
rcm1 xstage1.cm vbp 1e6
rcm2 xstage2.cm vbp 1e6

.option method=gear reltol=1e-4 rshunt=1e10
* rshunt gives the floating bootstrap nodes a path to ground, because the
* operating point of the stage with its bootstrap drivers fails without one.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(o1p) v(o1n) v(xstage1.cm) v(vbp) v(p2) v(vdd)

* run at the real period, read 22 ns into the fourth amplification
tran 0.1n 210n
wrdata settle_fast.dat v(o1p) v(o1n) v(xstage1.cm) v(vbp) v(p2) v(vdd)

* run again with a long amplification phase for the settled residue
alterparam per=100n
reset
tran 0.1n 410n
wrdata settle_slow.dat v(o1p) v(o1n) v(p2) v(vdd)
.endc
.end
