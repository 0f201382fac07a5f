Stage 1 residue settling in the whole converter
.include benches/converter_bench.inc

* Node errors are held near 0.2 mV, because the residue is read to within a
* millivolt of its settled value.
.options reltol=3e-4

* sample plan
* Stage 1 samples n on the high clock phase from rise(n) and amplifies it in
* the low phase after. The input alternates between +0.392 V (even samples)
* and -0.392 V differential (odd samples), 0.98 of full scale, so each residue
* starts where stage 2 still holds the opposite decision. The low phase after
* sample warm-1 (positive) and the one after sample warm+flip+1 (negative) are
* stretched by two periods, which keeps the samples on the clock's grid, and
* their ends give the settled residues of the phases two samples earlier. The
* input then stays negative, and the control node of stage 1 is kicked two
* periods after the second stretch.
* Both warm and flip must be odd for the signs to fall so.
.param warm=13 flip=5 stretch={2*period}
.param restart={rise(warm)+stretch} again={restart+flip*period+stretch}
.param kick={again+2*period+period/4}
.csparam stop={again+6*period}

* clock with two stretched low phases
* Pulse trains in series give the stretched phases, since a single pulse
* source cannot lengthen one period.
vclka clk_first 0 pulse(0 {vdd} {first_edge} {edge} {edge} {period/2-edge} {period} {warm})
vclkb clk_second clk_first pulse(0 {vdd} {restart} {edge} {edge} {period/2-edge} {period} {flip})
vclk clk_src clk_second pulse(0 {vdd} {again} {edge} {edge} {period/2-edge} {period})

* input through the include's 25 ohm a side
* A square wave on top of the negative full-scale level, changing a quarter
* period before each rising edge, gives the positive samples.
vinp inp_src inp_base pulse(0 0.392 {rise(0)-period/4} {edge} {edge} {period-edge} {2*period} {(warm+flip)/2+1})
vinn inn_src inn_base pulse(0 -0.392 {rise(0)-period/4} {edge} {edge} {period-edge} {2*period} {(warm+flip)/2+1})
vinp_base inp_base 0 pwl(0 0 {supply_ramp} 0.404)
vinn_base inn_base 0 pwl(0 0 {supply_ramp} 0.796)

* normal mode
vcal1 cal1_src 0 0
vcal2 cal2_src 0 0
vcal3 cal3_src 0 0
vlvl0 lvl0_src 0 0
vlvl1 lvl1_src 0 0
vpn pn_src 0 0

* kick the control node of stage 1 with 20 fC while it samples
ikick 0 xadc.xstage1.cm pulse(0 40u {kick} {edge} {edge} {0.5n-edge} 1 1)

* save what the post script reads
.save v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.p1) v(xadc.p2) v(xadc.p1e) v(xadc.p2e)
+ v(xadc.vbp) v(xadc.xstage1.cm) @ikick[current] v(vinn) v(vinp) v(xadc.xstage1.amid)
+ v(xadc.xstage1.bmid) v(xadc.xstage1.sin) v(xadc.xstage1.xmdac.ban) v(xadc.xstage1.xmdac.bap)
+ v(xadc.xstage1.xmdac.bbn) v(xadc.xstage1.xmdac.bbp) v(xadc.xstage1.xmdac.cms)
+ v(xadc.xstage1.xmdac.gam) v(xadc.xstage1.xmdac.gbm) v(xadc.xstage1.xmdac.gps)
+ v(xadc.xstage1.xmdac.gsn) v(xadc.xstage1.xmdac.gsp) v(xadc.xstage1.xmdac.xbam.cb)
+ v(xadc.xstage1.xmdac.xbam.ct) v(xadc.xstage1.xmdac.xbam.enb) v(xadc.xstage1.xmdac.xbam.x)
+ v(xadc.xstage1.xmdac.xbbm.cb) v(xadc.xstage1.xmdac.xbbm.ct) v(xadc.xstage1.xmdac.xbbm.enb)
+ v(xadc.xstage1.xmdac.xbbm.x) v(xadc.xstage1.xmdac.xbps.cb) v(xadc.xstage1.xmdac.xbps.ct)
+ v(xadc.xstage1.xmdac.xbps.enb) v(xadc.xstage1.xmdac.xbps.x) v(xadc.xstage1.xmdac.xbsn.cb)
+ v(xadc.xstage1.xmdac.xbsn.ct) v(xadc.xstage1.xmdac.xbsn.enb) v(xadc.xstage1.xmdac.xbsn.x)
+ v(xadc.xstage1.xmdac.xbsp.cb) v(xadc.xstage1.xmdac.xbsp.ct) v(xadc.xstage1.xmdac.xbsp.enb)
+ v(xadc.xstage1.xmdac.xbsp.x)

.control
* Steps of 2 ns in the settling tail let Gear integration decay the tail far
* faster than the circuit, so the step is held at 0.1 ns throughout.
tran 0.1n $&stop 0 0.1n
rusage everything
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.p1) v(xadc.p2) v(xadc.p1e)
+ v(xadc.p2e) v(vcm) v(vdd) v(xadc.vbp) v(xadc.xstage1.cm) @ikick[current] v(vinn) v(vinp)
+ v(xadc.xstage1.amid) v(xadc.xstage1.bmid) v(xadc.xstage1.sin) v(xadc.xstage1.xmdac.ban)
+ v(xadc.xstage1.xmdac.bap) v(xadc.xstage1.xmdac.bbn) v(xadc.xstage1.xmdac.bbp)
+ v(xadc.xstage1.xmdac.cms) v(xadc.xstage1.xmdac.gam) v(xadc.xstage1.xmdac.gbm)
+ v(xadc.xstage1.xmdac.gps) v(xadc.xstage1.xmdac.gsn) v(xadc.xstage1.xmdac.gsp)
+ v(xadc.xstage1.xmdac.xbam.cb) v(xadc.xstage1.xmdac.xbam.ct) v(xadc.xstage1.xmdac.xbam.enb)
+ v(xadc.xstage1.xmdac.xbam.x) v(xadc.xstage1.xmdac.xbbm.cb) v(xadc.xstage1.xmdac.xbbm.ct)
+ v(xadc.xstage1.xmdac.xbbm.enb) v(xadc.xstage1.xmdac.xbbm.x) v(xadc.xstage1.xmdac.xbps.cb)
+ v(xadc.xstage1.xmdac.xbps.ct) v(xadc.xstage1.xmdac.xbps.enb) v(xadc.xstage1.xmdac.xbps.x)
+ v(xadc.xstage1.xmdac.xbsn.cb) v(xadc.xstage1.xmdac.xbsn.ct) v(xadc.xstage1.xmdac.xbsn.enb)
+ v(xadc.xstage1.xmdac.xbsn.x) v(xadc.xstage1.xmdac.xbsp.cb) v(xadc.xstage1.xmdac.xbsp.ct)
+ v(xadc.xstage1.xmdac.xbsp.enb) v(xadc.xstage1.xmdac.xbsp.x)
.endc
.end
