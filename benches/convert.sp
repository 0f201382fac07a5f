convert: whole converter on DC inputs and in calibration mode

* The clock starts 2 us after the supply ramp, so the bias and the common-mode
* loops settle first without costing clocked time steps. Stage 1 samples the input
* while clk is high (rising edges at 2005 ns + 50 ns n), so each input value
* changes 20 ns before a rising edge, inside p2.
* Samples 3 to 14 are normal conversions. cal3, cal2 and cal1 then follow in
* turn, with lvl and pn launched 1 ns after the clock edge half a period ahead
* of the calibrated stage's amplification, a new level and sign every sample.

.include benches/converter_bench.inc

* input
vinp inp_src 0 pwl(0n 0.6 2134.95n 0.6000 2135.05n 0.4050 2184.95n 0.4050 2185.05n 0.4650 2234.95n 0.4650
+ 2235.05n 0.5490 2284.95n 0.5490 2285.05n 0.5510 2334.95n 0.5510 2335.05n 0.5800 2384.95n 0.5800
+ 2385.05n 0.6020 2434.95n 0.6020 2435.05n 0.6250 2484.95n 0.6250 2485.05n 0.6490 2534.95n 0.6490
+ 2535.05n 0.6510 2584.95n 0.6510 2585.05n 0.7000 2634.95n 0.7000 2635.05n 0.7500 2684.95n 0.7500
+ 2685.05n 0.7925 2734.95n 0.7925 2735.05n 0.6000)
vinn inn_src 0 pwl(0n 0.6 2134.95n 0.6000 2135.05n 0.7950 2184.95n 0.7950 2185.05n 0.7350 2234.95n 0.7350
+ 2235.05n 0.6510 2284.95n 0.6510 2285.05n 0.6490 2334.95n 0.6490 2335.05n 0.6200 2384.95n 0.6200
+ 2385.05n 0.5980 2434.95n 0.5980 2435.05n 0.5750 2484.95n 0.5750 2485.05n 0.5510 2534.95n 0.5510
+ 2535.05n 0.5490 2584.95n 0.5490 2585.05n 0.5000 2634.95n 0.5000 2635.05n 0.4500 2684.95n 0.4500
+ 2685.05n 0.4075 2734.95n 0.4075 2735.05n 0.6000)

* calibration controls, as the logic launches them
vcal1 cal1_src 0 pwl(0n 0 3505.95n 0 3506.05n {vdd})
vcal2 cal2_src 0 pwl(0n 0 3205.95n 0 3206.05n {vdd} 3505.95n {vdd} 3506.05n 0)
vcal3 cal3_src 0 pwl(0n 0 2905.95n 0 2906.05n {vdd} 3205.95n {vdd} 3206.05n 0)
vlvl0 lvl0_src 0 pwl(0n 0 3005.95n 0 3006.05n {vdd} 3280.95n {vdd} 3281.05n 0 3605.95n 0
+ 3606.05n {vdd} 3655.95n {vdd} 3656.05n 0 3705.95n 0 3706.05n {vdd} 3755.95n {vdd}
+ 3756.05n 0 3805.95n 0 3806.05n {vdd} 3855.95n {vdd} 3856.05n 0 3905.95n 0
+ 3906.05n {vdd})
vlvl1 lvl1_src 0 pwl(0n 0 2955.95n 0 2956.05n {vdd} 3055.95n {vdd} 3056.05n 0 3230.95n 0
+ 3231.05n {vdd} 3280.95n {vdd} 3281.05n 0 3330.95n 0 3331.05n {vdd} 3555.95n {vdd}
+ 3556.05n 0 3655.95n 0 3656.05n {vdd} 3755.95n {vdd} 3756.05n 0 3855.95n 0
+ 3856.05n {vdd})
vpn pn_src 0 pwl(0n 0 3005.95n 0 3006.05n {vdd} 3055.95n {vdd} 3056.05n 0 3230.95n 0
+ 3231.05n {vdd} 3280.95n {vdd} 3281.05n 0 3330.95n 0 3331.05n {vdd} 3605.95n {vdd}
+ 3606.05n 0 3655.95n 0 3656.05n {vdd} 3705.95n {vdd} 3706.05n 0 3805.95n 0
+ 3806.05n {vdd} 3855.95n {vdd} 3856.05n 0 3905.95n 0 3906.05n {vdd})

.control
tran 0.5n 4110n 0 2n
linearize
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(clk) v(vdd) v(vrefp) v(vrefn) v(inp_src) v(inn_src)
+ v(cal1) v(cal2) v(cal3) v(lvl0) v(lvl1) v(pn)
+ v(qh1) v(ql1) v(qh2) v(ql2) v(qh3) v(ql3) v(qh4) v(ql4) v(qh5) v(ql5) v(qh6) v(ql6)
+ v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14)
+ v(refp_src) v(refn_src) v(cm_src) v(clk_src) v(cal1_src) v(cal2_src) v(cal3_src) v(lvl0_src) v(lvl1_src) v(pn_src)
+ i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) i(vclk) i(vinp) i(vinn)
+ i(vcal1) i(vcal2) i(vcal3) i(vlvl0) i(vlvl1) i(vpn)
.endc
.end
