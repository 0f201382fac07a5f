OTA swing inside each MDAC
.include cells/stage.sp
.param per=50n edge=100p ramp=4n hold=2u warm=6 up=36
.param start={ramp+hold} low={start+(warm-0.25)*per} high={low+up*per}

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

* tie the level bus to the references, since every level switch stays open
rlp vrefp vlp 10
rln vrefn vln 10

* hold the clock low, then run it
vclk clkr 0 pulse(0 {vdd} {start} {edge} {edge} {per/2-edge} {per})
rclk clkr clk 50
xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s2 vdd 0 clock_generator

* step the input to -0.45 V after the warm-up and ramp it to +0.45 V differential
* The step falls in an amplification phase. The MDACs sample the slow ramp once
* a period, so every amplification phase holds a new residue twice the sampled
* input, and the clipped steps at the start give the CMFB time to recover.
vinp inp 0 pwl(0 0 {ramp} 0.6 {low} 0.6 {low+edge} 0.375 {high} 0.825)
vinn inn 0 pwl(0 0 {ramp} 0.6 {low} 0.6 {low+edge} 0.825 {high} 0.375)

* hold each MDAC under test at decision 0, amplifying on p2
rfp inp fip 25
rfn inn fin 25
xfront fip fin frontp frontn frontp frontn fcm fcm vrefp vrefn vcm vcmi vlp vln vbp vtail vcn vcp
+ p1 p1b p1e p1eb p2 p2b p1 0 vdd 0 vdd p2 0 vdd 0 vdd p2 0 vdd 0 vdd vdd 0 mdac_front
rmp inp mip 25
rmn inn min 25
xmiddle mip min middlep middlen middlep middlen mcm mcm vrefp vrefn vcm vcmi vlp vln vbp vtail vcn vcp
+ p1 p1b p1e p1eb p2 p2b p1 0 vdd 0 vdd p2 0 vdd 0 vdd p2 0 vdd 0 vdd vdd 0 mdac_middle
rbp inp bip 25
rbn inn bin 25
xback bip bin backp backn backp backn bcm bcm vrefp vrefn vcm vcmi vlp vln vbp vtail vcn vcp
+ p1 p1b p1e p1eb p2 p2b p1 0 vdd 0 vdd p2 0 vdd 0 vdd p2 0 vdd 0 vdd vdd 0 mdac_back

* load each with the next stage's MDAC, sampling on p2
* Their bottom plates float while they amplify on p1, so their amplifiers stay
* near zero instead of clipping on twice a clipped residue. Their comparators
* and decoders change no figure at the end of an amplification and are left out.
xloadf frontp frontn lfp lfn lfp lfn lfcm lfcm vrefp vrefn vcm vcmi vlp vln vbp vtail vcn vcp
+ p2 p2b p2e p2eb p1 p1b p2 0 vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd 0 vdd vdd 0 mdac_front
xloadm middlep middlen lmp lmn lmp lmn lmcm lmcm vrefp vrefn vcm vcmi vlp vln vbp vtail vcn vcp
+ p2 p2b p2e p2eb p1 p1b p2 0 vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd 0 vdd vdd 0 mdac_back
xloadb backp backn lbp lbn lbp lbn lbcm lbcm vrefp vrefn vcm vcmi vlp vln vbp vtail vcn vcp
+ p2 p2b p2e p2eb p1 p1b p2 0 vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd 0 vdd vdd 0 mdac_back

* add wire loads as in the converter
xwfp frontp 0 cparasitic c=5f
xwfn frontn 0 cparasitic c=5f
xwmp middlep 0 cparasitic c=5f
xwmn middlen 0 cparasitic c=5f
xwbp backp 0 cparasitic c=5f
xwbn backn 0 cparasitic c=5f
xwp1 p1 0 cparasitic c=40f
xwp2 p2 0 cparasitic c=40f
xws2 s2 0 cparasitic c=20f

.option method=gear reltol=3e-4
* Ramps of 20 ns and longer stop with "timestep too small" at ss_cold while the
* logic comes up, so the supply ramps in 4 ns, and 100 Gohm from every node to
* ground gives floating switch and latch nodes a path while it is off.
.option rshunt=1e10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p2) v(p2e) v(vdd) v(inp) v(inn) v(frontp) v(frontn) v(xfront.tp) v(xfront.tn)
+ v(middlep) v(middlen) v(xmiddle.tp) v(xmiddle.tn) v(backp) v(backn) v(xback.tp) v(xback.tn)
* stop just after the top of the staircase
tran 0.1n 4.174u 0 2n uic
wrdata swing.dat v(p2) v(p2e) v(vdd) v(inp) v(inn) v(frontp) v(frontn) v(xfront.tp) v(xfront.tn)
+ v(middlep) v(middlen) v(xmiddle.tp) v(xmiddle.tn) v(backp) v(backn) v(xback.tp) v(xback.tn)
.endc
.end
