level ladder and mux under cal1 then cal2

* supplies, references through 10 ohm, clock through 50 ohm
vdd vdd 0 {vdd}
vrp rp 0 0.8
rrp rp vrefp 10
vrn rn 0 0.4
rrn rn vrefn 10
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
rclk clks clk 50

xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s2 vdd 0 clock_generator
* the rest of the phase loads
xl1 p1 0 cap_cmim w=20u l=20u
xl2 p1b 0 cap_cmim w=20u l=20u
xl3 p2 0 cap_cmim w=20u l=20u
xl4 p2b 0 cap_cmim w=20u l=20u

xdut vrefp vrefn t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 vlp vln lvl0 lvl1 cal1 cal2 cal3 p1 p1b p2 p2b vdd 0 ladder

* DAC load on the level bus
xbp vlp 0 cap_cmim w=20u l=20u
xbn vln 0 cap_cmim w=20u l=20u

* cal1 with levels 0 to 3 on the p2 edges at about 87 to 237 ns, then cal2 on the p1 edges at about 312 to 462 ns.
* Logic inputs come through 1 kohm and are launched 1 ns after the clock edge half a period ahead, as a flip-flop on that edge would.
rcal1 cal1s cal1 1k
vcal1 cal1s 0 pwl(0n 0 61n 0 61.1n {vdd} 261n {vdd} 261.1n 0)
rcal2 cal2s cal2 1k
vcal2 cal2s 0 pwl(0n 0 286n 0 286.1n {vdd} 486n {vdd} 486.1n 0)
rlvl0 lvl0s lvl0 1k
vlvl0 lvl0s 0 pwl(0n 0 61n 0 61.1n 0 111n 0 111.1n {vdd} 161n {vdd} 161.1n 0 211n 0 211.1n {vdd} 286n {vdd} 286.1n 0 336n 0 336.1n {vdd} 386n {vdd} 386.1n 0 436n 0 436.1n {vdd})
rlvl1 lvl1s lvl1 1k
vlvl1 lvl1s 0 pwl(0n 0 61n 0 61.1n 0 111n 0 111.1n 0 161n 0 161.1n {vdd} 211n {vdd} 211.1n {vdd} 286n {vdd} 286.1n 0 336n 0 336.1n 0 386n 0 386.1n {vdd} 436n {vdd} 436.1n {vdd})
rcal3 cal3s cal3 1k
vcal3 cal3s 0 0

.option method=gear
.control
save v(p1) v(p2) v(vlp) v(vln) v(vdd) i(vrp) v(vrefp) v(vrefn) v(t2) v(t4) v(t6) v(t8) v(t10) v(t12) v(t14) v(t16) v(t18) v(t20) v(t22) v(t24) v(t26) v(t28) v(t30)
tran 20p 490n
let half = v(vdd)[0] / 2
let vd = v(vlp) - v(vln)

* DC taps against ideal, 18 ns after the last cal1 edge
let tap_error_mv = 0
meas tran tap2 find v(t2) at=255n
let err = abs(tap2 - 0.425000) * 1e3
if err > tap_error_mv
  let tap_error_mv = err
end
meas tran tap4 find v(t4) at=255n
let err = abs(tap4 - 0.450000) * 1e3
if err > tap_error_mv
  let tap_error_mv = err
end
meas tran tap6 find v(t6) at=255n
let err = abs(tap6 - 0.475000) * 1e3
if err > tap_error_mv
  let tap_error_mv = err
end
meas tran tap8 find v(t8) at=255n
let err = abs(tap8 - 0.500000) * 1e3
if err > tap_error_mv
  let tap_error_mv = err
end
meas tran tap10 find v(t10) at=255n
let err = abs(tap10 - 0.525000) * 1e3
if err > tap_error_mv
  let tap_error_mv = err
end
meas tran tap12 find v(t12) at=255n
let err = abs(tap12 - 0.550000) * 1e3
if err > tap_error_mv
  let tap_error_mv = err
end
meas tran tap14 find v(t14) at=255n
let err = abs(tap14 - 0.575000) * 1e3
if err > tap_error_mv
  let tap_error_mv = err
end
meas tran tap16 find v(t16) at=255n
let err = abs(tap16 - 0.600000) * 1e3
if err > tap_error_mv
  let tap_error_mv = err
end
meas tran tap18 find v(t18) at=255n
let err = abs(tap18 - 0.625000) * 1e3
if err > tap_error_mv
  let tap_error_mv = err
end
meas tran tap20 find v(t20) at=255n
let err = abs(tap20 - 0.650000) * 1e3
if err > tap_error_mv
  let tap_error_mv = err
end
meas tran tap22 find v(t22) at=255n
let err = abs(tap22 - 0.675000) * 1e3
if err > tap_error_mv
  let tap_error_mv = err
end
meas tran tap24 find v(t24) at=255n
let err = abs(tap24 - 0.700000) * 1e3
if err > tap_error_mv
  let tap_error_mv = err
end
meas tran tap26 find v(t26) at=255n
let err = abs(tap26 - 0.725000) * 1e3
if err > tap_error_mv
  let tap_error_mv = err
end
meas tran tap28 find v(t28) at=255n
let err = abs(tap28 - 0.750000) * 1e3
if err > tap_error_mv
  let tap_error_mv = err
end
meas tran tap30 find v(t30) at=255n
let err = abs(tap30 - 0.775000) * 1e3
if err > tap_error_mv
  let tap_error_mv = err
end
meas tran iref find i(vrp) at=255n
let ladder_kohm = 0.4 / abs(iref) / 1000

* latch edges, bus before and 20 ns after each one, and settling within 0.1 % of the new level
let latch_errors = 0
let level_settle_ns = 0
meas tran e0 when v(p2)=$&half rise=2
let tb = e0 - 0.2n
let ta = e0 + 20n
meas tran before0 find vd at=$&tb
meas tran after0 find vd at=$&ta
if abs(after0 - 0.100) > 0.01
  let latch_errors = latch_errors + 1
end
meas tran e1 when v(p2)=$&half rise=3
let tb = e1 - 0.2n
let ta = e1 + 20n
meas tran before1 find vd at=$&tb
meas tran after1 find vd at=$&ta
if abs(after1 - 0.200) > 0.01
  let latch_errors = latch_errors + 1
end
if abs(before1 - 0.100) > 0.01
  let latch_errors = latch_errors + 1
end
let err1 = abs(vd - after1) - 0.001 * abs(after1)
meas tran set1 when err1=0 cross=last from=$&e1 to=$&ta
let settle = (set1 - e1) * 1e9
if settle > level_settle_ns
  let level_settle_ns = settle
end
meas tran e2 when v(p2)=$&half rise=4
let tb = e2 - 0.2n
let ta = e2 + 20n
meas tran before2 find vd at=$&tb
meas tran after2 find vd at=$&ta
if abs(after2 - 0.300) > 0.01
  let latch_errors = latch_errors + 1
end
if abs(before2 - 0.200) > 0.01
  let latch_errors = latch_errors + 1
end
let err2 = abs(vd - after2) - 0.001 * abs(after2)
meas tran set2 when err2=0 cross=last from=$&e2 to=$&ta
let settle = (set2 - e2) * 1e9
if settle > level_settle_ns
  let level_settle_ns = settle
end
meas tran e3 when v(p2)=$&half rise=5
let tb = e3 - 0.2n
let ta = e3 + 20n
meas tran before3 find vd at=$&tb
meas tran after3 find vd at=$&ta
if abs(after3 - 0.400) > 0.01
  let latch_errors = latch_errors + 1
end
if abs(before3 - 0.300) > 0.01
  let latch_errors = latch_errors + 1
end
let err3 = abs(vd - after3) - 0.001 * abs(after3)
meas tran set3 when err3=0 cross=last from=$&e3 to=$&ta
let settle = (set3 - e3) * 1e9
if settle > level_settle_ns
  let level_settle_ns = settle
end
meas tran e4 when v(p1)=$&half rise=7
let tb = e4 - 0.2n
let ta = e4 + 20n
meas tran before4 find vd at=$&tb
meas tran after4 find vd at=$&ta
if abs(after4 - 0.100) > 0.01
  let latch_errors = latch_errors + 1
end
if abs(before4 - 0.400) > 0.01
  let latch_errors = latch_errors + 1
end
let err4 = abs(vd - after4) - 0.001 * abs(after4)
meas tran set4 when err4=0 cross=last from=$&e4 to=$&ta
let settle = (set4 - e4) * 1e9
if settle > level_settle_ns
  let level_settle_ns = settle
end
meas tran e5 when v(p1)=$&half rise=8
let tb = e5 - 0.2n
let ta = e5 + 20n
meas tran before5 find vd at=$&tb
meas tran after5 find vd at=$&ta
if abs(after5 - 0.200) > 0.01
  let latch_errors = latch_errors + 1
end
if abs(before5 - 0.100) > 0.01
  let latch_errors = latch_errors + 1
end
let err5 = abs(vd - after5) - 0.001 * abs(after5)
meas tran set5 when err5=0 cross=last from=$&e5 to=$&ta
let settle = (set5 - e5) * 1e9
if settle > level_settle_ns
  let level_settle_ns = settle
end
meas tran e6 when v(p1)=$&half rise=9
let tb = e6 - 0.2n
let ta = e6 + 20n
meas tran before6 find vd at=$&tb
meas tran after6 find vd at=$&ta
if abs(after6 - 0.300) > 0.01
  let latch_errors = latch_errors + 1
end
if abs(before6 - 0.200) > 0.01
  let latch_errors = latch_errors + 1
end
let err6 = abs(vd - after6) - 0.001 * abs(after6)
meas tran set6 when err6=0 cross=last from=$&e6 to=$&ta
let settle = (set6 - e6) * 1e9
if settle > level_settle_ns
  let level_settle_ns = settle
end
meas tran e7 when v(p1)=$&half rise=10
let tb = e7 - 0.2n
let ta = e7 + 20n
meas tran before7 find vd at=$&tb
meas tran after7 find vd at=$&ta
if abs(after7 - 0.400) > 0.01
  let latch_errors = latch_errors + 1
end
if abs(before7 - 0.300) > 0.01
  let latch_errors = latch_errors + 1
end
let err7 = abs(vd - after7) - 0.001 * abs(after7)
meas tran set7 when err7=0 cross=last from=$&e7 to=$&ta
let settle = (set7 - e7) * 1e9
if settle > level_settle_ns
  let level_settle_ns = settle
end

print tap_error_mv level_settle_ns latch_errors ladder_kohm
.endc
