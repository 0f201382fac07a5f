convert: whole converter on DC inputs and in calibration mode

.include benches/converter_bench.inc

* sample plan
* The first lead_in conversions are discarded, and the post script fails the
* bench when its measured warm-up is longer. Two samples before cal3_first and
* three before cal2_first and cal1_first are lost to the hand-overs.
.param lead_in=12
.param cal3_first={lead_in+14} cal2_first={lead_in+21} cal1_first={lead_in+28} last_sample={lead_in+35}
.func fall(n) {rise(n)+period/2}
.csparam stop={rise(last_sample+5)}

* clock
vclk clk_src 0 pulse(0 {vdd} {first_edge} {edge} {edge} {period/2-edge} {period})

* input, placed 20 ns before the rising edge that samples it, inside p2
.func placed(k) {rise(lead_in+k)-20n}
vinp inp_src 0 pwl(0 0 {supply_ramp} 0.6
+ {placed(0)-50p} 0.6000 {placed(0)+50p} 0.4050 {placed(1)-50p} 0.4050 {placed(1)+50p} 0.4650
+ {placed(2)-50p} 0.4650 {placed(2)+50p} 0.5490 {placed(3)-50p} 0.5490 {placed(3)+50p} 0.5510
+ {placed(4)-50p} 0.5510 {placed(4)+50p} 0.5800 {placed(5)-50p} 0.5800 {placed(5)+50p} 0.6020
+ {placed(6)-50p} 0.6020 {placed(6)+50p} 0.6250 {placed(7)-50p} 0.6250 {placed(7)+50p} 0.6490
+ {placed(8)-50p} 0.6490 {placed(8)+50p} 0.6510 {placed(9)-50p} 0.6510 {placed(9)+50p} 0.7000
+ {placed(10)-50p} 0.7000 {placed(10)+50p} 0.7500 {placed(11)-50p} 0.7500 {placed(11)+50p} 0.7925
+ {placed(12)-50p} 0.7925 {placed(12)+50p} 0.6000)
vinn inn_src 0 pwl(0 0 {supply_ramp} 0.6
+ {placed(0)-50p} 0.6000 {placed(0)+50p} 0.7950 {placed(1)-50p} 0.7950 {placed(1)+50p} 0.7350
+ {placed(2)-50p} 0.7350 {placed(2)+50p} 0.6510 {placed(3)-50p} 0.6510 {placed(3)+50p} 0.6490
+ {placed(4)-50p} 0.6490 {placed(4)+50p} 0.6200 {placed(5)-50p} 0.6200 {placed(5)+50p} 0.5980
+ {placed(6)-50p} 0.5980 {placed(6)+50p} 0.5750 {placed(7)-50p} 0.5750 {placed(7)+50p} 0.5510
+ {placed(8)-50p} 0.5510 {placed(8)+50p} 0.5490 {placed(9)-50p} 0.5490 {placed(9)+50p} 0.5000
+ {placed(10)-50p} 0.5000 {placed(10)+50p} 0.4500 {placed(11)-50p} 0.4500 {placed(11)+50p} 0.4075
+ {placed(12)-50p} 0.4075 {placed(12)+50p} 0.6000)

* stage under calibration, one-hot, switched 1 ns after a clock edge
vcal3 cal3_src 0 pwl(0 0 {fall(cal3_first-1)+0.95n} 0 {fall(cal3_first-1)+1.05n} {vdd}
+ {rise(cal2_first-1)+0.95n} {vdd} {rise(cal2_first-1)+1.05n} 0)
vcal2 cal2_src 0 pwl(0 0 {rise(cal2_first-1)+0.95n} 0 {rise(cal2_first-1)+1.05n} {vdd}
+ {rise(cal1_first-2)+0.95n} {vdd} {rise(cal1_first-2)+1.05n} 0)
vcal1 cal1_src 0 pwl(0 0 {rise(cal1_first-2)+0.95n} 0 {rise(cal1_first-2)+1.05n} {vdd})

* level index and sign of each calibration sample
* The logic launches lvl and pn 1 ns after the edge half a period before the
* calibrated stage's amplification, with a new pair every sample:
*   cal3 samples: 3+ 1- 2+ 3-
*   cal2 samples: 3- 2+ 0- 3+
*   cal1 samples: 3+ 0- 2+ 1- 0+ 3- 1+ 2-
.func c3(j) {rise(cal3_first+j+1)+1n}
.func c2(j) {fall(cal2_first+j)+1n}
.func c1(j) {rise(cal1_first+j)+1n}
vlvl0 lvl0_src 0 pwl(0 0
+ {c3(0)-50p} 0 {c3(0)+50p} {vdd} {c3(2)-50p} {vdd} {c3(2)+50p} 0
+ {c3(3)-50p} 0 {c3(3)+50p} {vdd} {c2(1)-50p} {vdd} {c2(1)+50p} 0
+ {c2(3)-50p} 0 {c2(3)+50p} {vdd} {c1(1)-50p} {vdd} {c1(1)+50p} 0
+ {c1(3)-50p} 0 {c1(3)+50p} {vdd} {c1(4)-50p} {vdd} {c1(4)+50p} 0
+ {c1(5)-50p} 0 {c1(5)+50p} {vdd} {c1(7)-50p} {vdd} {c1(7)+50p} 0)
vlvl1 lvl1_src 0 pwl(0 0
+ {c3(0)-50p} 0 {c3(0)+50p} {vdd} {c3(1)-50p} {vdd} {c3(1)+50p} 0
+ {c3(2)-50p} 0 {c3(2)+50p} {vdd} {c2(2)-50p} {vdd} {c2(2)+50p} 0
+ {c2(3)-50p} 0 {c2(3)+50p} {vdd} {c1(1)-50p} {vdd} {c1(1)+50p} 0
+ {c1(2)-50p} 0 {c1(2)+50p} {vdd} {c1(3)-50p} {vdd} {c1(3)+50p} 0
+ {c1(5)-50p} 0 {c1(5)+50p} {vdd} {c1(6)-50p} {vdd} {c1(6)+50p} 0
+ {c1(7)-50p} 0 {c1(7)+50p} {vdd})
vpn pn_src 0 pwl(0 0
+ {c3(0)-50p} 0 {c3(0)+50p} {vdd} {c3(1)-50p} {vdd} {c3(1)+50p} 0
+ {c3(2)-50p} 0 {c3(2)+50p} {vdd} {c3(3)-50p} {vdd} {c3(3)+50p} 0
+ {c2(1)-50p} 0 {c2(1)+50p} {vdd} {c2(2)-50p} {vdd} {c2(2)+50p} 0
+ {c2(3)-50p} 0 {c2(3)+50p} {vdd} {c1(1)-50p} {vdd} {c1(1)+50p} 0
+ {c1(2)-50p} 0 {c1(2)+50p} {vdd} {c1(3)-50p} {vdd} {c1(3)+50p} 0
+ {c1(4)-50p} 0 {c1(4)+50p} {vdd} {c1(5)-50p} {vdd} {c1(5)+50p} 0
+ {c1(6)-50p} 0 {c1(6)+50p} {vdd} {c1(7)-50p} {vdd} {c1(7)+50p} 0)

.control
* pause at the first clock edge to split the CPU time of the held start
stop when time > $&first_edge
tran 0.5n $&stop 0 2n
rusage trantime > convert_cpu.txt
delete all
resume
rusage trantime >> convert_cpu.txt
rusage everything

linearize
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(clk) v(vdd) v(vrefp) v(vrefn) v(vcm) v(inp_src) v(inn_src)
+ v(cal1) v(cal2) v(cal3) v(lvl0) v(lvl1) v(pn)
+ v(qh1) v(ql1) v(qh2) v(ql2) v(qh3) v(ql3) v(qh4) v(ql4) v(qh5) v(ql5) v(qh6) v(ql6)
+ v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14)
+ v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n)
+ v(xadc.r4p) v(xadc.r4n) v(xadc.r5p) v(xadc.r5n) v(xadc.r6p) v(xadc.r6n)
+ v(xadc.vlp) v(xadc.vln)
+ v(refp_src) v(refn_src) v(cm_src) v(clk_src) v(cal1_src) v(cal2_src) v(cal3_src) v(lvl0_src) v(lvl1_src) v(pn_src)
+ i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) i(vclk) i(vinp) i(vinn)
+ i(vcal1) i(vcal2) i(vcal3) i(vlvl0) i(vlvl1) i(vpn)
.endc
.end
