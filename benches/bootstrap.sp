bootstrap driver on three 10/0.13 um switches

* supplies and enable
vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)

* inputs through 25 ohm, three fixed and one moving
vi1 vs1 0 0.4
vi2 vs2 0 0.6
vi3 vs3 0 0.8
vi4 vs4 0 sin(0.6 0.2 9.7meg 0 0 0)
rs1 vs1 vi1 25
rs2 vs2 vi2 25
rs3 vs3 vi3 25
rs4 vs4 vi4 25

* drivers, with an ammeter into each set of switch gates
xb1 vi1 g1 en vdd 0 switch_bootstrap
xb2 vi2 g2 en vdd 0 switch_bootstrap
xb3 vi3 g3 en vdd 0 switch_bootstrap
xb4 vi4 g4 en vdd 0 switch_bootstrap
vq1 g1 s1 0
vq2 g2 s2 0
vq3 g3 s3 0
vq4 g4 s4 0

* switch a of the fixed inputs has 10 mV across it
va1 da1 0 0.41
va2 da2 0 0.61
va3 da3 0 0.81
xsa1 da1 s1 vi1 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsa2 da2 s2 vi2 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsa3 da3 s3 vi3 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsa4 da4 s4 vi4 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xca4 da4 0 cap_cmim w=18.25u l=18.25u

* switches b and c sample onto 0.5 pF each
xsb1 db1 s1 vi1 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsb2 db2 s2 vi2 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsb3 db3 s3 vi3 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsb4 db4 s4 vi4 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsc1 dc1 s1 vi1 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsc2 dc2 s2 vi2 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsc3 dc3 s3 vi3 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsc4 dc4 s4 vi4 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xcb1 db1 0 cap_cmim w=18.25u l=18.25u
xcb2 db2 0 cap_cmim w=18.25u l=18.25u
xcb3 db3 0 cap_cmim w=18.25u l=18.25u
xcb4 db4 0 cap_cmim w=18.25u l=18.25u
xcc1 dc1 0 cap_cmim w=18.25u l=18.25u
xcc2 dc2 0 cap_cmim w=18.25u l=18.25u
xcc3 dc3 0 cap_cmim w=18.25u l=18.25u
xcc4 dc4 0 cap_cmim w=18.25u l=18.25u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(en) v(vdd) i(vdd) i(va1) i(va2) i(va3) i(vq1) i(vq2) i(vq3)
save v(vi1) v(vi2) v(vi3) v(vi4) v(g1) v(g2) v(g3) v(g4)
save v(da1) v(da2) v(da3) v(da4) v(db1) v(db2) v(db3) v(db4) v(dc1) v(dc2) v(dc3) v(dc4)
save v(xb1.ct) v(xb1.cb) v(xb1.x) v(xb1.enb)
save v(xb2.ct) v(xb2.cb) v(xb2.x) v(xb2.enb)
save v(xb3.ct) v(xb3.cb) v(xb3.x) v(xb3.enb)
save v(xb4.ct) v(xb4.cb) v(xb4.x) v(xb4.enb)
tran 5p 100n
let vdd_v = v(vdd)[0]
let half = vdd_v / 2

* read the on-conductance of switch a late in the second on phase
foreach k 1 2 3
  let gon$k = -i(va$k) / (v(da$k) - v(vi$k))
  meas tran gavg$k avg gon$k from=74n to=79n
end
let g_on_04_ms = gavg1 * 1e3
let g_on_06_ms = gavg2 * 1e3
let g_on_08_ms = gavg3 * 1e3

* time the enable edge to 90 % of the final gate drive, to a 10 % drop of it, and to gate below vin + 0.1 V
let ton = 0
let tstart = 0
let toff = 0
foreach k 1 2 3
  let vgs$k = v(g$k) - v(vi$k)
  meas tran vfin$k find vgs$k at=79n
  let level = 0.9 * vfin$k
  meas tran on$k trig v(en) val=$&half rise=2 targ vgs$k val=$&level td=55n rise=1
  meas tran start$k trig v(en) val=$&half fall=2 targ vgs$k val=$&level td=80n fall=1
  meas tran off$k trig v(en) val=$&half fall=2 targ vgs$k val=0.1 td=80n fall=1
  if on$k > ton
    let ton = on$k
  end
  if start$k > tstart
    let tstart = start$k
  end
  if off$k > toff
    let toff = off$k
  end
end
let on_ns = ton * 1e9
let off_start_ns = tstart * 1e9
let off_ns = toff * 1e9

* take the switch gate load from the charge of the second turn-on
let cload = 0
foreach k 1 2 3
  let qin$k = integ(i(vq$k))
  meas tran qa$k find qin$k at=54n
  meas tran qb$k find qin$k at=79n
  meas tran va$k find v(g$k) at=54n
  meas tran vb$k find v(g$k) at=79n
  let c$k = (qb$k - qa$k) / (vb$k - va$k)
  if c$k > cload
    let cload = c$k
  end
end
let gate_load_ff = cload * 1e15

* average the supply power of one driver over the second period
meas tran ivdd avg i(vdd) from=50n to=100n
let power_uw_each = -ivdd * vdd_v * 1e6 / 4

* find the largest gate-source, gate-drain and drain-source voltage of every driver device and switch
* Both figures are taken on a 5 ps grid over the second period. The held figure is the largest
* voltage kept for 100 ps, which leaves out the edge coupling spikes of every logic gate, and it
* is rounded to the millivolt because settled rail nodes ring by a fraction of one.
linearize v(en) v(vdd) v(g1) v(g2) v(g3) v(g4) v(vi1) v(vi2) v(vi3) v(vi4) v(da1) v(da2) v(da3) v(da4) v(db1) v(db2) v(db3) v(db4) v(dc1) v(dc2) v(dc3) v(dc4) v(xb1.enb) v(xb2.enb) v(xb3.enb) v(xb4.enb) v(xb1.ct) v(xb2.ct) v(xb3.ct) v(xb4.ct) v(xb1.cb) v(xb2.cb) v(xb3.cb) v(xb4.cb) v(xb1.x) v(xb2.x) v(xb3.x) v(xb4.x)
let first = 10000
let last = length(v(en)) - 1
let ncut = last - first - 20
let enb1 = v(xb1.enb)
let enb2 = v(xb2.enb)
let enb3 = v(xb3.enb)
let enb4 = v(xb4.enb)
let ct1 = v(xb1.ct)
let ct2 = v(xb2.ct)
let ct3 = v(xb3.ct)
let ct4 = v(xb4.ct)
let cb1 = v(xb1.cb)
let cb2 = v(xb2.cb)
let cb3 = v(xb3.cb)
let cb4 = v(xb4.cb)
let x1 = v(xb1.x)
let x2 = v(xb2.x)
let x3 = v(xb3.x)
let x4 = v(xb4.x)
let peak = 0
let held = 0
foreach k 1 2 3 4
  let p1 = abs(enb$k - v(en))
  let p2 = abs(enb$k - v(vdd))
  let p3 = abs(enb$k)
  let p4 = abs(v(en) - v(vdd))
  let p5 = abs(cb$k)
  let p6 = abs(cb$k - enb$k)
  let p7 = abs(ct$k - v(g$k))
  let p8 = abs(ct$k - v(vdd))
  let p9 = abs(v(g$k) - v(vdd))
  let p10 = abs(cb$k - v(en))
  let p11 = abs(cb$k - v(vi$k))
  let p12 = abs(v(en) - v(vi$k))
  let p13 = abs(enb$k - v(vi$k))
  let p14 = abs(v(g$k) - x$k)
  let p15 = abs(ct$k - x$k)
  let p16 = abs(x$k - v(en))
  let p17 = abs(x$k - enb$k)
  let p18 = abs(x$k - cb$k)
  let p19 = abs(v(g$k) - cb$k)
  let p20 = abs(v(g$k) - v(vi$k))
  let p21 = abs(v(g$k) - v(da$k))
  let p22 = abs(v(g$k) - v(db$k))
  let p23 = abs(v(g$k) - v(dc$k))
  let p24 = abs(v(da$k) - v(vi$k))
  let p25 = abs(v(db$k) - v(vi$k))
  let p26 = abs(v(dc$k) - v(vi$k))
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
    let whole = p$n
    let span = whole[$&first,$&last]
    let top = vecmax(span)
    if top > peak
      let peak = top
      let peak_driver = $k
      let peak_pair = $n
    end
    let hold = span[0,$&ncut]
    foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
      let end = ncut + $j
      let shifted = span[$j,$&end]
      let hold = (hold + shifted - abs(hold - shifted)) / 2
    end
    let top = vecmax(hold)
    if top > held
      let held = top
      let held_driver = $k
      let held_pair = $n
    end
  end
end

setplot tran1
let held_mv = floor(tran2.held * 1000 + 0.5)
let stress_v = held_mv / 1000
let stress_margin_v = (floor(vdd_v * 1000 + 0.5) - held_mv) / 1000
let stress_peak_v = tran2.peak
let stress_peak_margin_v = vdd_v - stress_peak_v
let peak_driver = tran2.peak_driver
let peak_pair = tran2.peak_pair
let held_driver = tran2.held_driver
let held_pair = tran2.held_pair
print g_on_04_ms g_on_06_ms g_on_08_ms on_ns off_start_ns off_ns gate_load_ff power_uw_each
print stress_v stress_margin_v held_driver held_pair stress_peak_v stress_peak_margin_v peak_driver peak_pair vdd_v
.endc
