Comparator decision time, errors and power

* supplies, one per comparator kind for power
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vddf vddf 0 {vdd}

* references through 10 ohm
vt2 t2s 0 0.425000
rt2 t2s t2 10
vt12 t12s 0 0.550000
rt12 t12s t12 10
vt16 t16s 0 0.600000
rt16 t16s t16 10
vt20 t20s 0 0.650000
rt20 t20s t20 10
vt30 t30s 0 0.775000
rt30 t30s t30 10

* strobe with 100 ps edges through 50 ohm, rising 25 ns into each period
vclk clks 0 pulse(0 {vdd} 25n 100p 100p 26.9n 50n)
rclk clks clk 50

* inputs through 25 ohm a side, stepped while the strobe is low
vpsh shps 0 pwl(0 0.645000 55n 0.645000 56n 0.655000 105n 0.655000 106n 0.645000 155n 0.645000 156n 0.655000 205n 0.655000 206n 0.645000 255n 0.645000 256n 0.650500 305n 0.650500 306n 0.649500 355n 0.649500 356n 0.650500 405n 0.650500 406n 0.649500 455n 0.649500 456n 0.649500 505n 0.649500 506n 0.650500)
vnsh shns 0 pwl(0 0.555000 55n 0.555000 56n 0.545000 105n 0.545000 106n 0.555000 155n 0.555000 156n 0.545000 205n 0.545000 206n 0.555000 255n 0.555000 256n 0.549500 305n 0.549500 306n 0.550500 355n 0.550500 356n 0.549500 405n 0.549500 406n 0.550500 455n 0.550500 456n 0.550500 505n 0.550500 506n 0.549500)
rpsh shps shp 25
rnsh shns shn 25
vpsl slps 0 pwl(0 0.545000 55n 0.545000 56n 0.555000 105n 0.555000 106n 0.545000 155n 0.545000 156n 0.555000 205n 0.555000 206n 0.545000 255n 0.545000 256n 0.550500 305n 0.550500 306n 0.549500 355n 0.549500 356n 0.550500 405n 0.550500 406n 0.549500 455n 0.549500 456n 0.549500 505n 0.549500 506n 0.550500)
vnsl slns 0 pwl(0 0.655000 55n 0.655000 56n 0.645000 105n 0.645000 106n 0.655000 155n 0.655000 156n 0.645000 205n 0.645000 206n 0.655000 255n 0.655000 256n 0.649500 305n 0.649500 306n 0.650500 355n 0.650500 356n 0.649500 405n 0.649500 406n 0.650500 455n 0.650500 456n 0.650500 505n 0.650500 506n 0.649500)
rpsl slps slp 25
rnsl slns sln 25
vpfh fhps 0 pwl(0 0.770000 55n 0.770000 56n 0.780000 105n 0.780000 106n 0.770000 155n 0.770000 156n 0.780000 205n 0.780000 206n 0.770000 255n 0.770000 256n 0.775500 305n 0.775500 306n 0.774500 355n 0.774500 356n 0.775500 405n 0.775500 406n 0.774500 455n 0.774500 456n 0.774500 505n 0.774500 506n 0.775500)
vnfh fhns 0 pwl(0 0.430000 55n 0.430000 56n 0.420000 105n 0.420000 106n 0.430000 155n 0.430000 156n 0.420000 205n 0.420000 206n 0.430000 255n 0.430000 256n 0.424500 305n 0.424500 306n 0.425500 355n 0.425500 356n 0.424500 405n 0.424500 406n 0.425500 455n 0.425500 456n 0.425500 505n 0.425500 506n 0.424500)
rpfh fhps fhp 25
rnfh fhns fhn 25
vpfm fmps 0 pwl(0 0.595000 55n 0.595000 56n 0.605000 105n 0.605000 106n 0.595000 155n 0.595000 156n 0.605000 205n 0.605000 206n 0.595000 255n 0.595000 256n 0.600500 305n 0.600500 306n 0.599500 355n 0.599500 356n 0.600500 405n 0.600500 406n 0.599500 455n 0.599500 456n 0.599500 505n 0.599500 506n 0.600500)
vnfm fmns 0 pwl(0 0.605000 55n 0.605000 56n 0.595000 105n 0.595000 106n 0.605000 155n 0.605000 156n 0.595000 205n 0.595000 206n 0.605000 255n 0.605000 256n 0.599500 305n 0.599500 306n 0.600500 355n 0.600500 356n 0.599500 405n 0.599500 406n 0.600500 455n 0.600500 456n 0.600500 505n 0.600500 506n 0.599500)
rpfm fmps fmp 25
rnfm fmns fmn 25
vpfl flps 0 pwl(0 0.420000 55n 0.420000 56n 0.430000 105n 0.430000 106n 0.420000 155n 0.420000 156n 0.430000 205n 0.430000 206n 0.420000 255n 0.420000 256n 0.425500 305n 0.425500 306n 0.424500 355n 0.424500 356n 0.425500 405n 0.425500 406n 0.424500 455n 0.424500 456n 0.424500 505n 0.424500 506n 0.425500)
vnfl flns 0 pwl(0 0.780000 55n 0.780000 56n 0.770000 105n 0.770000 106n 0.780000 155n 0.780000 156n 0.770000 205n 0.770000 206n 0.780000 255n 0.780000 256n 0.774500 305n 0.774500 306n 0.775500 355n 0.775500 356n 0.774500 405n 0.774500 406n 0.775500 455n 0.775500 456n 0.775500 505n 0.775500 506n 0.774500)
rpfl flps flp 25
rnfl flns fln 25

* comparators under test, the mid flash one feeds its power meter
xsh shp shn t20 t12 clk qsh qbsh vdds 0 comparator_stage
xsl slp sln t12 t20 clk qsl qbsl vdd 0 comparator_stage
xfh fhp fhn t30 t2 clk qfh qbfh vdd 0 comparator_flash
xfm fmp fmn t16 t16 clk qfm qbfm vddf 0 comparator_flash
xfl flp fln t2 t30 clk qfl qbfl vdd 0 comparator_flash

* decoder or encoder gate load of 5 fF on q, qb is left unused
xcqsh qsh 0 cap_cmim w=1.8u l=1.8u
xcqsl qsl 0 cap_cmim w=1.8u l=1.8u
xcqfh qfh 0 cap_cmim w=1.8u l=1.8u
xcqfm qfm 0 cap_cmim w=1.8u l=1.8u
xcqfl qfl 0 cap_cmim w=1.8u l=1.8u

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(clk) v(qsh) v(qsl) v(qfh) v(qfm) v(qfl) i(vdds) i(vddf)
tran 20p 550n
let half = v(vdd)[0] / 2
let errors = 0
let decide = 0
let decide_slow = 0

* check sh each period
meas tran qv find v(qsh) at=98n
if (qv > half) ne 1
  let errors = errors + 1
  echo sh wrong in period 1
end
meas tran dq trig v(clk) val=$&half rise=1 td=70n targ v(qsh) val=$&half cross=1 td=70n
if dq > decide
  let decide = dq
end
meas tran qv find v(qsh) at=148n
if (qv > half) ne 0
  let errors = errors + 1
  echo sh wrong in period 2
end
meas tran dq trig v(clk) val=$&half rise=1 td=120n targ v(qsh) val=$&half cross=1 td=120n
if dq > decide
  let decide = dq
end
meas tran qv find v(qsh) at=198n
if (qv > half) ne 1
  let errors = errors + 1
  echo sh wrong in period 3
end
meas tran dq trig v(clk) val=$&half rise=1 td=170n targ v(qsh) val=$&half cross=1 td=170n
if dq > decide
  let decide = dq
end
meas tran qv find v(qsh) at=248n
if (qv > half) ne 0
  let errors = errors + 1
  echo sh wrong in period 4
end
meas tran dq trig v(clk) val=$&half rise=1 td=220n targ v(qsh) val=$&half cross=1 td=220n
if dq > decide
  let decide = dq
end
meas tran qv find v(qsh) at=298n
if (qv > half) ne 1
  let errors = errors + 1
  echo sh wrong in period 5
end
meas tran dq trig v(clk) val=$&half rise=1 td=270n targ v(qsh) val=$&half cross=1 td=270n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qsh) at=348n
if (qv > half) ne 0
  let errors = errors + 1
  echo sh wrong in period 6
end
meas tran dq trig v(clk) val=$&half rise=1 td=320n targ v(qsh) val=$&half cross=1 td=320n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qsh) at=398n
if (qv > half) ne 1
  let errors = errors + 1
  echo sh wrong in period 7
end
meas tran dq trig v(clk) val=$&half rise=1 td=370n targ v(qsh) val=$&half cross=1 td=370n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qsh) at=448n
if (qv > half) ne 0
  let errors = errors + 1
  echo sh wrong in period 8
end
meas tran dq trig v(clk) val=$&half rise=1 td=420n targ v(qsh) val=$&half cross=1 td=420n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qsh) at=498n
if (qv > half) ne 0
  let errors = errors + 1
  echo sh wrong in period 9
end
meas tran qv find v(qsh) at=548n
if (qv > half) ne 1
  let errors = errors + 1
  echo sh wrong in period 10
end
meas tran dq trig v(clk) val=$&half rise=1 td=520n targ v(qsh) val=$&half cross=1 td=520n
if dq > decide_slow
  let decide_slow = dq
end

* check sl each period
meas tran qv find v(qsl) at=98n
if (qv > half) ne 1
  let errors = errors + 1
  echo sl wrong in period 1
end
meas tran dq trig v(clk) val=$&half rise=1 td=70n targ v(qsl) val=$&half cross=1 td=70n
if dq > decide
  let decide = dq
end
meas tran qv find v(qsl) at=148n
if (qv > half) ne 0
  let errors = errors + 1
  echo sl wrong in period 2
end
meas tran dq trig v(clk) val=$&half rise=1 td=120n targ v(qsl) val=$&half cross=1 td=120n
if dq > decide
  let decide = dq
end
meas tran qv find v(qsl) at=198n
if (qv > half) ne 1
  let errors = errors + 1
  echo sl wrong in period 3
end
meas tran dq trig v(clk) val=$&half rise=1 td=170n targ v(qsl) val=$&half cross=1 td=170n
if dq > decide
  let decide = dq
end
meas tran qv find v(qsl) at=248n
if (qv > half) ne 0
  let errors = errors + 1
  echo sl wrong in period 4
end
meas tran dq trig v(clk) val=$&half rise=1 td=220n targ v(qsl) val=$&half cross=1 td=220n
if dq > decide
  let decide = dq
end
meas tran qv find v(qsl) at=298n
if (qv > half) ne 1
  let errors = errors + 1
  echo sl wrong in period 5
end
meas tran dq trig v(clk) val=$&half rise=1 td=270n targ v(qsl) val=$&half cross=1 td=270n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qsl) at=348n
if (qv > half) ne 0
  let errors = errors + 1
  echo sl wrong in period 6
end
meas tran dq trig v(clk) val=$&half rise=1 td=320n targ v(qsl) val=$&half cross=1 td=320n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qsl) at=398n
if (qv > half) ne 1
  let errors = errors + 1
  echo sl wrong in period 7
end
meas tran dq trig v(clk) val=$&half rise=1 td=370n targ v(qsl) val=$&half cross=1 td=370n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qsl) at=448n
if (qv > half) ne 0
  let errors = errors + 1
  echo sl wrong in period 8
end
meas tran dq trig v(clk) val=$&half rise=1 td=420n targ v(qsl) val=$&half cross=1 td=420n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qsl) at=498n
if (qv > half) ne 0
  let errors = errors + 1
  echo sl wrong in period 9
end
meas tran qv find v(qsl) at=548n
if (qv > half) ne 1
  let errors = errors + 1
  echo sl wrong in period 10
end
meas tran dq trig v(clk) val=$&half rise=1 td=520n targ v(qsl) val=$&half cross=1 td=520n
if dq > decide_slow
  let decide_slow = dq
end

* check fh each period
meas tran qv find v(qfh) at=98n
if (qv > half) ne 1
  let errors = errors + 1
  echo fh wrong in period 1
end
meas tran dq trig v(clk) val=$&half rise=1 td=70n targ v(qfh) val=$&half cross=1 td=70n
if dq > decide
  let decide = dq
end
meas tran qv find v(qfh) at=148n
if (qv > half) ne 0
  let errors = errors + 1
  echo fh wrong in period 2
end
meas tran dq trig v(clk) val=$&half rise=1 td=120n targ v(qfh) val=$&half cross=1 td=120n
if dq > decide
  let decide = dq
end
meas tran qv find v(qfh) at=198n
if (qv > half) ne 1
  let errors = errors + 1
  echo fh wrong in period 3
end
meas tran dq trig v(clk) val=$&half rise=1 td=170n targ v(qfh) val=$&half cross=1 td=170n
if dq > decide
  let decide = dq
end
meas tran qv find v(qfh) at=248n
if (qv > half) ne 0
  let errors = errors + 1
  echo fh wrong in period 4
end
meas tran dq trig v(clk) val=$&half rise=1 td=220n targ v(qfh) val=$&half cross=1 td=220n
if dq > decide
  let decide = dq
end
meas tran qv find v(qfh) at=298n
if (qv > half) ne 1
  let errors = errors + 1
  echo fh wrong in period 5
end
meas tran dq trig v(clk) val=$&half rise=1 td=270n targ v(qfh) val=$&half cross=1 td=270n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qfh) at=348n
if (qv > half) ne 0
  let errors = errors + 1
  echo fh wrong in period 6
end
meas tran dq trig v(clk) val=$&half rise=1 td=320n targ v(qfh) val=$&half cross=1 td=320n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qfh) at=398n
if (qv > half) ne 1
  let errors = errors + 1
  echo fh wrong in period 7
end
meas tran dq trig v(clk) val=$&half rise=1 td=370n targ v(qfh) val=$&half cross=1 td=370n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qfh) at=448n
if (qv > half) ne 0
  let errors = errors + 1
  echo fh wrong in period 8
end
meas tran dq trig v(clk) val=$&half rise=1 td=420n targ v(qfh) val=$&half cross=1 td=420n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qfh) at=498n
if (qv > half) ne 0
  let errors = errors + 1
  echo fh wrong in period 9
end
meas tran qv find v(qfh) at=548n
if (qv > half) ne 1
  let errors = errors + 1
  echo fh wrong in period 10
end
meas tran dq trig v(clk) val=$&half rise=1 td=520n targ v(qfh) val=$&half cross=1 td=520n
if dq > decide_slow
  let decide_slow = dq
end

* check fm each period
meas tran qv find v(qfm) at=98n
if (qv > half) ne 1
  let errors = errors + 1
  echo fm wrong in period 1
end
meas tran dq trig v(clk) val=$&half rise=1 td=70n targ v(qfm) val=$&half cross=1 td=70n
if dq > decide
  let decide = dq
end
meas tran qv find v(qfm) at=148n
if (qv > half) ne 0
  let errors = errors + 1
  echo fm wrong in period 2
end
meas tran dq trig v(clk) val=$&half rise=1 td=120n targ v(qfm) val=$&half cross=1 td=120n
if dq > decide
  let decide = dq
end
meas tran qv find v(qfm) at=198n
if (qv > half) ne 1
  let errors = errors + 1
  echo fm wrong in period 3
end
meas tran dq trig v(clk) val=$&half rise=1 td=170n targ v(qfm) val=$&half cross=1 td=170n
if dq > decide
  let decide = dq
end
meas tran qv find v(qfm) at=248n
if (qv > half) ne 0
  let errors = errors + 1
  echo fm wrong in period 4
end
meas tran dq trig v(clk) val=$&half rise=1 td=220n targ v(qfm) val=$&half cross=1 td=220n
if dq > decide
  let decide = dq
end
meas tran qv find v(qfm) at=298n
if (qv > half) ne 1
  let errors = errors + 1
  echo fm wrong in period 5
end
meas tran dq trig v(clk) val=$&half rise=1 td=270n targ v(qfm) val=$&half cross=1 td=270n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qfm) at=348n
if (qv > half) ne 0
  let errors = errors + 1
  echo fm wrong in period 6
end
meas tran dq trig v(clk) val=$&half rise=1 td=320n targ v(qfm) val=$&half cross=1 td=320n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qfm) at=398n
if (qv > half) ne 1
  let errors = errors + 1
  echo fm wrong in period 7
end
meas tran dq trig v(clk) val=$&half rise=1 td=370n targ v(qfm) val=$&half cross=1 td=370n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qfm) at=448n
if (qv > half) ne 0
  let errors = errors + 1
  echo fm wrong in period 8
end
meas tran dq trig v(clk) val=$&half rise=1 td=420n targ v(qfm) val=$&half cross=1 td=420n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qfm) at=498n
if (qv > half) ne 0
  let errors = errors + 1
  echo fm wrong in period 9
end
meas tran qv find v(qfm) at=548n
if (qv > half) ne 1
  let errors = errors + 1
  echo fm wrong in period 10
end
meas tran dq trig v(clk) val=$&half rise=1 td=520n targ v(qfm) val=$&half cross=1 td=520n
if dq > decide_slow
  let decide_slow = dq
end

* check fl each period
meas tran qv find v(qfl) at=98n
if (qv > half) ne 1
  let errors = errors + 1
  echo fl wrong in period 1
end
meas tran dq trig v(clk) val=$&half rise=1 td=70n targ v(qfl) val=$&half cross=1 td=70n
if dq > decide
  let decide = dq
end
meas tran qv find v(qfl) at=148n
if (qv > half) ne 0
  let errors = errors + 1
  echo fl wrong in period 2
end
meas tran dq trig v(clk) val=$&half rise=1 td=120n targ v(qfl) val=$&half cross=1 td=120n
if dq > decide
  let decide = dq
end
meas tran qv find v(qfl) at=198n
if (qv > half) ne 1
  let errors = errors + 1
  echo fl wrong in period 3
end
meas tran dq trig v(clk) val=$&half rise=1 td=170n targ v(qfl) val=$&half cross=1 td=170n
if dq > decide
  let decide = dq
end
meas tran qv find v(qfl) at=248n
if (qv > half) ne 0
  let errors = errors + 1
  echo fl wrong in period 4
end
meas tran dq trig v(clk) val=$&half rise=1 td=220n targ v(qfl) val=$&half cross=1 td=220n
if dq > decide
  let decide = dq
end
meas tran qv find v(qfl) at=298n
if (qv > half) ne 1
  let errors = errors + 1
  echo fl wrong in period 5
end
meas tran dq trig v(clk) val=$&half rise=1 td=270n targ v(qfl) val=$&half cross=1 td=270n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qfl) at=348n
if (qv > half) ne 0
  let errors = errors + 1
  echo fl wrong in period 6
end
meas tran dq trig v(clk) val=$&half rise=1 td=320n targ v(qfl) val=$&half cross=1 td=320n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qfl) at=398n
if (qv > half) ne 1
  let errors = errors + 1
  echo fl wrong in period 7
end
meas tran dq trig v(clk) val=$&half rise=1 td=370n targ v(qfl) val=$&half cross=1 td=370n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qfl) at=448n
if (qv > half) ne 0
  let errors = errors + 1
  echo fl wrong in period 8
end
meas tran dq trig v(clk) val=$&half rise=1 td=420n targ v(qfl) val=$&half cross=1 td=420n
if dq > decide_slow
  let decide_slow = dq
end
meas tran qv find v(qfl) at=498n
if (qv > half) ne 0
  let errors = errors + 1
  echo fl wrong in period 9
end
meas tran qv find v(qfl) at=548n
if (qv > half) ne 1
  let errors = errors + 1
  echo fl wrong in period 10
end
meas tran dq trig v(clk) val=$&half rise=1 td=520n targ v(qfl) val=$&half cross=1 td=520n
if dq > decide_slow
  let decide_slow = dq
end

* power of one comparator of each kind
meas tran is avg i(vdds) from=50n to=550n
meas tran if avg i(vddf) from=50n to=550n
let decide_ns = decide * 1e9
let decide_1mv_ns = decide_slow * 1e9
let stage_power_uw = -is * v(vdd)[0] * 1e6
let flash_power_uw = -if * v(vdd)[0] * 1e6
print decide_ns decide_1mv_ns errors stage_power_uw flash_power_uw
.endc

.end
