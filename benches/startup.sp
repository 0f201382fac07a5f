Stage 1 start-up from a supply ramp
.param per=50n edge=100p ramp=1u

* supply and bias current ramp together
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd ibias pwl(0 0 {ramp} 10u)
xbias ibias vtail vcn vcp vbp vcmi vdd 0 bias

* references through 10 ohm
vrp rp 0 0.8
vrn rn 0 0.4
vcmref cmr 0 0.6
rrp rp vrefp 10
rrn rn vrefn 10
rcm cmr vcm 10
xdrp vrefp 0 cap_cmim w=115u l=115u
xdrn vrefn 0 cap_cmim w=115u l=115u
xdcm vcm 0 cap_cmim w=115u l=115u

* clock through 50 ohm into the clock generator, its level following the supply
vclk clku 0 pulse(0 1 0 {edge} {edge} {per/2-edge} {per})
bclk clkr 0 v=v(clku)*v(vdd)
rclk clkr clk 50
xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s2 vdd 0 clock_generator

* input +0.3 V differential, decision +1 every cycle
vinp inpr 0 0.75
vinn innr 0 0.45
rinp inpr vinp 25
rinn innr vinn 25

* stage 1 with half a on (vrefp, vrefn) and half b on vcm while amplifying
xmdac1 vinp vinn o1p o1n o1p o1n cm1 cm1 vrefp vrefn vcm vcmi vcm vcm vbp vtail vcn vcp
+ p1 p1b p1e p1eb p2 p2b p1 p2 0 0 0 0 p2 0 0 vdd 0 mdac_front

* stage 2 sampling capacitors as load
xl1 o1p 0 cap_cmim w=22.2u l=22.2u
xl2 o1n 0 cap_cmim w=22.2u l=22.2u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(o1p) v(o1n) v(vrefp) v(vrefn) v(p2)
tran 0.5n 3u

* write the waveforms for startup_post.py
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(o1p) v(o1n) v(vrefp) v(vrefn) v(p2)
.endc
.end
