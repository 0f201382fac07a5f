Comparator decision time, thresholds and power

* supplies, one per comparator kind for power
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vddf vddf 0 {vdd}

* references through 10 ohm
vt12 t12s 0 0.55
rt12 t12s t12 10
vt16 t16s 0 0.6
rt16 t16s t16 10
vt20 t20s 0 0.65
rt20 t20s t20 10

* strobe with 100 ps edges through 50 ohm, rising at 5 ns and every 10 ns after
vclk clks 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clks clk 50

* decision inputs at 0.6 V, 1 mV or 10 mV beyond the threshold with alternating sign, stepped while the strobe is low
vp1 sp1 0 pulse(0.6495 0.6505 2n 100p 100p 9.9n 20n)
vn1 sn1 0 pulse(0.5505 0.5495 2n 100p 100p 9.9n 20n)
vp10 sp10 0 pulse(0.645 0.655 2n 100p 100p 9.9n 20n)
vn10 sn10 0 pulse(0.555 0.545 2n 100p 100p 9.9n 20n)
vfp1 fp1 0 pulse(0.5995 0.6005 2n 100p 100p 9.9n 20n)
vfn1 fn1 0 pulse(0.6005 0.5995 2n 100p 100p 9.9n 20n)
vfp10 fp10 0 pulse(0.595 0.605 2n 100p 100p 9.9n 20n)
vfn10 fn10 0 pulse(0.605 0.595 2n 100p 100p 9.9n 20n)
rp1 sp1 p1 25
rn1 sn1 n1 25
rp10 sp10 p10 25
rn10 sn10 n10 25
rfp1 fp1 fpi1 25
rfn1 fn1 fni1 25
rfp10 fp10 fpi10 25
rfn10 fn10 fni10 25

* threshold inputs, ramped 3 mV a period across each nominal threshold, up and back down
vup58 su58 0 pwl(0 0.6075 2n 0.6075 302n 0.6525 602n 0.6075)
vun58 sn58 0 pwl(0 0.5525 2n 0.5525 302n 0.5075 602n 0.5525)
vup60 su60 0 pwl(0 0.6275 2n 0.6275 302n 0.6725 602n 0.6275)
vun60 sn60 0 pwl(0 0.5725 2n 0.5725 302n 0.5275 602n 0.5725)
vup62 su62 0 pwl(0 0.6475 2n 0.6475 302n 0.6925 602n 0.6475)
vun62 sn62 0 pwl(0 0.5925 2n 0.5925 302n 0.5475 602n 0.5925)
vlp58 sl58 0 pwl(0 0.5075 2n 0.5075 302n 0.5525 602n 0.5075)
vln58 sm58 0 pwl(0 0.6525 2n 0.6525 302n 0.6075 602n 0.6525)
vlp60 sl60 0 pwl(0 0.5275 2n 0.5275 302n 0.5725 602n 0.5275)
vln60 sm60 0 pwl(0 0.6725 2n 0.6725 302n 0.6275 602n 0.6725)
vlp62 sl62 0 pwl(0 0.5475 2n 0.5475 302n 0.5925 602n 0.5475)
vln62 sm62 0 pwl(0 0.6925 2n 0.6925 302n 0.6475 602n 0.6925)
rup58 su58 pu58 25
run58 sn58 nu58 25
rup60 su60 pu60 25
run60 sn60 nu60 25
rup62 su62 pu62 25
run62 sn62 nu62 25
rlp58 sl58 pl58 25
rln58 sm58 nl58 25
rlp60 sl60 pl60 25
rln60 sm60 nl60 25
rlp62 sl62 pl62 25
rln62 sm62 nl62 25

* comparators for decision time, the 10 mV ones on their own supplies
xs1 p1 n1 t20 t12 clk qs1 qbs1 vdd 0 comparator_stage
xs10 p10 n10 t20 t12 clk qs10 qbs10 vdds 0 comparator_stage
xf1 fpi1 fni1 t16 t16 clk qf1 qbf1 vdd 0 comparator_flash
xf10 fpi10 fni10 t16 t16 clk qf10 qbf10 vddf 0 comparator_flash

* stage comparators for the upper (+100 mV) and lower (-100 mV) thresholds at three input common modes
xu58 pu58 nu58 t20 t12 clk qu58 qbu58 vdd 0 comparator_stage
xu60 pu60 nu60 t20 t12 clk qu60 qbu60 vdd 0 comparator_stage
xu62 pu62 nu62 t20 t12 clk qu62 qbu62 vdd 0 comparator_stage
xl58 pl58 nl58 t12 t20 clk ql58 qbl58 vdd 0 comparator_stage
xl60 pl60 nl60 t12 t20 clk ql60 qbl60 vdd 0 comparator_stage
xl62 pl62 nl62 t12 t20 clk ql62 qbl62 vdd 0 comparator_stage

* 8 fF of decoder gates on each q, qb is left unused
xcs1 qs1 0 cap_cmim w=2.3u l=2.3u
xcs10 qs10 0 cap_cmim w=2.3u l=2.3u
xcf1 qf1 0 cap_cmim w=2.3u l=2.3u
xcf10 qf10 0 cap_cmim w=2.3u l=2.3u
xcu58 qu58 0 cap_cmim w=2.3u l=2.3u
xcu60 qu60 0 cap_cmim w=2.3u l=2.3u
xcu62 qu62 0 cap_cmim w=2.3u l=2.3u
xcl58 ql58 0 cap_cmim w=2.3u l=2.3u
xcl60 ql60 0 cap_cmim w=2.3u l=2.3u
xcl62 ql62 0 cap_cmim w=2.3u l=2.3u

.option method=gear reltol=1e-4

* A 1 mV decision needs steps of 5 ps or less during regeneration, or gear flips it.

.control
set num_threads=1
save v(vdd) v(clk) i(vdds) i(vddf)
save v(qs1) v(qbs1) v(qs10) v(qbs10) v(qf1) v(qbf1) v(qf10) v(qbf10)
save v(qu58) v(qu60) v(qu62) v(ql58) v(ql60) v(ql62)
save v(pu58) v(nu58) v(pu60) v(nu60) v(pu62) v(nu62) v(pl58) v(nl58) v(pl60) v(nl60) v(pl62) v(nl62)
tran 20p 610n 0 5p
let half = v(vdd)[0] / 2

* check each decision and time it from strobe to q, strobes 3 to 20
let errors = 0
let held = v(vdd)[0]
foreach name s1 s10 f1 f10
  let slowest = 0
  foreach k 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let strobe = 5n + $k * 10n
    let before = strobe - 0.2n
    let after = strobe + 4n
    meas tran qv find v(q$name) at=$&after
    let want = 1 - $k + 2 * floor($k / 2)
    if (qv > half) ne want
      let errors = errors + 1
      echo $name wrong at strobe $k
    end
    meas tran dq trig v(clk) val=$&half rise=1 td=$&before targ v(q$name) val=$&half cross=1 td=$&before
    if dq > slowest
      let slowest = dq
    end
    meas tran qh find v(q$name) at=$&before
    meas tran qbh find v(qb$name) at=$&before
    let top = qh
    if qbh > qh
      let top = qbh
    end
    if top < held
      let held = top
    end
  end
  let decide_$name = slowest * 1e9
end
let decide_1mv_ns = decide_s1
let decide_10mv_ns = decide_s10
let flash_decide_1mv_ns = decide_f1
let flash_decide_10mv_ns = decide_f10
let held_high_min_v = held

* find each threshold from the input at the strobe that first flips q, on the way up and down
let worst = 0
let wider = 0
foreach name u58 u60 u62 l58 l60 l62
  meas tran tup when v(q$name)=$&half rise=1 td=8n
  let kup = floor((tup - 5n) / 10n)
  let sup = 5n + kup * 10n
  meas tran dup find v(p$name) at=$&sup
  meas tran dun find v(n$name) at=$&sup
  meas tran tdown when v(q$name)=$&half fall=1 td=302n
  let kdown = floor((tdown - 5n) / 10n)
  let sdown = 5n + kdown * 10n
  meas tran ddp find v(p$name) at=$&sdown
  meas tran ddn find v(n$name) at=$&sdown
  let rising = (dup - dun) - 1.5m
  let falling = (ddp - ddn) + 1.5m
  let threshold_$name = (rising + falling) / 2 * 1e3
  let spread = (rising - falling) * 1e3
  if spread > wider
    let wider = spread
  end
end
foreach name u58 u60 u62 l58 l60 l62
  let error = abs(abs(threshold_$name) - 100)
  if error > worst
    let worst = error
  end
end
let upper_058_mv = threshold_u58
let upper_060_mv = threshold_u60
let upper_062_mv = threshold_u62
let lower_058_mv = threshold_l58
let lower_060_mv = threshold_l60
let lower_062_mv = threshold_l62
let threshold_error_max_mv = worst
let hysteresis_max_mv = wider

* average the power of one comparator of each kind at a decision every strobe, scaled to a 50 ns period
meas tran is avg i(vdds) from=30n to=210n
meas tran if avg i(vddf) from=30n to=210n
let stage_power_uw = -is * v(vdd)[0] * 1e6 * 0.2
let flash_power_uw = -if * v(vdd)[0] * 1e6 * 0.2
print decide_1mv_ns decide_10mv_ns flash_decide_1mv_ns flash_decide_10mv_ns errors held_high_min_v
print upper_058_mv upper_060_mv upper_062_mv lower_058_mv lower_060_mv lower_062_mv
print threshold_error_max_mv hysteresis_max_mv stage_power_uw flash_power_uw
.endc

.end
