bootstrap driver on two 10/0.13 um switches

* supplies and enable
vdd vdd 0 {vdd}
ven enr 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
ren enr en 50

* inputs through 25 ohm, three fixed and one moving
vi1 vs1 0 0.4
vi2 vs2 0 0.6
vi3 vs3 0 0.8
vi4 vs4 0 sin(0.6 0.2 9.7meg 0 0 0)
rs1 vs1 vi1 25
rs2 vs2 vi2 25
rs3 vs3 vi3 25
rs4 vs4 vi4 25

* drivers
xb1 vi1 g1 en vdd 0 switch_bootstrap
xb2 vi2 g2 en vdd 0 switch_bootstrap
xb3 vi3 g3 en vdd 0 switch_bootstrap
xb4 vi4 g4 en vdd 0 switch_bootstrap

* switch a of each pair sees 10 mV across it to read its resistance
ep1 pr1 0 vi1 0 1
ep2 pr2 0 vi2 0 1
ep3 pr3 0 vi3 0 1
ep4 pr4 0 vi4 0 1
vp1 pr1 da1 10m
vp2 pr2 da2 10m
vp3 pr3 da3 10m
vp4 pr4 da4 10m
xsa1 da1 g1 vi1 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsa2 da2 g2 vi2 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsa3 da3 g3 vi3 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsa4 da4 g4 vi4 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u

* switch b of each pair samples onto 0.5 pF
xsb1 db1 g1 vi1 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsb2 db2 g2 vi2 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsb3 db3 g3 vi3 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xsb4 db4 g4 vi4 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xcs1 db1 0 cap_cmim w=18.25u l=18.25u
xcs2 db2 0 cap_cmim w=18.25u l=18.25u
xcs3 db3 0 cap_cmim w=18.25u l=18.25u
xcs4 db4 0 cap_cmim w=18.25u l=18.25u

.option method=gear
.control
save v(en) v(vdd) i(vdd)
save v(vi1) v(vi2) v(vi3) v(vi4) v(g1) v(g2) v(g3) v(g4)
save v(da1) v(da2) v(da3) v(da4) v(db1) v(db2) v(db3) v(db4)
save i(vp1) i(vp2) i(vp3) i(vp4)
save v(xb1.ct) v(xb1.cb) v(xb1.x) v(xb1.enb)
save v(xb2.ct) v(xb2.cb) v(xb2.x) v(xb2.enb)
save v(xb3.ct) v(xb3.cb) v(xb3.x) v(xb3.enb)
save v(xb4.ct) v(xb4.cb) v(xb4.x) v(xb4.enb)
tran 10p 100n
let half = v(vdd)[0] / 2

* resistance late in each on phase, and over the whole settled phase for the moving input
let ron = 0
foreach k 1 2 3
  let r$k = (v(da$k) - v(vi$k)) / i(vp$k)
  meas tran rlate$k avg r$k from=74n to=79n
  if rlate$k > ron
    let ron = rlate$k
  end
end
let r4 = (v(da4) - v(vi4)) / i(vp4)
meas tran rmove max r4 from=57n to=79.5n
if rmove > ron
  let ron = rmove
end

* enable edge to 90 % of the final gate drive, and to gate below vin + 0.1 V
let ton = 0
let toff = 0
foreach k 1 2 3
  let vgs$k = v(g$k) - v(vi$k)
  meas tran vfin$k find vgs$k at=79n
  let level = 0.9 * vfin$k
  meas tran on$k trig v(en) val=$&half rise=2 targ vgs$k val=$&level td=55n rise=1
  meas tran off$k trig v(en) val=$&half fall=2 targ vgs$k val=0.1 td=80n fall=1
  if on$k > ton
    let ton = on$k
  end
  if off$k > toff
    let toff = off$k
  end
end

let ron_ohm_max = ron
let on_ns = ton * 1e9
let off_ns = toff * 1e9
let vdd_v = v(vdd)[0]

* supply power of one driver, averaged over the second period
meas tran ivdd avg i(vdd) from=50n to=100n
let power_uw_each = -ivdd * vdd_v * 1e6 / 4

* largest voltage from any gate to its channel terminals, inside and at the switches
* Both are taken on a 10 ps grid. The held figure is the largest voltage kept for 100 ps, which leaves out edge spikes.
linearize v(en) v(vdd) v(g1) v(vi1) v(da1) v(db1) v(xb1.ct) v(xb1.cb) v(xb1.x) v(xb1.enb) v(g2) v(vi2) v(da2) v(db2) v(xb2.ct) v(xb2.cb) v(xb2.x) v(xb2.enb) v(g3) v(vi3) v(da3) v(db3) v(xb3.ct) v(xb3.cb) v(xb3.x) v(xb3.enb) v(g4) v(vi4) v(da4) v(db4) v(xb4.ct) v(xb4.cb) v(xb4.x) v(xb4.enb)
let last = length(v(en)) - 1
let cut = last - 10
let worst = 0
let held = 0
let span = abs(v(g1) - v(xb1.ct))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g1) - v(vi1))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g1) - v(xb1.cb))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g1) - v(vdd))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb1.x) - v(xb1.ct))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb1.x) - v(g1))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb1.x) - v(xb1.cb))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g1) - v(da1))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g1) - v(db1))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb1.enb) - v(xb1.cb))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb1.enb) - v(xb1.x))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(en) - v(xb1.x))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g2) - v(xb2.ct))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g2) - v(vi2))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g2) - v(xb2.cb))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g2) - v(vdd))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb2.x) - v(xb2.ct))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb2.x) - v(g2))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb2.x) - v(xb2.cb))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g2) - v(da2))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g2) - v(db2))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb2.enb) - v(xb2.cb))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb2.enb) - v(xb2.x))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(en) - v(xb2.x))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g3) - v(xb3.ct))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g3) - v(vi3))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g3) - v(xb3.cb))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g3) - v(vdd))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb3.x) - v(xb3.ct))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb3.x) - v(g3))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb3.x) - v(xb3.cb))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g3) - v(da3))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g3) - v(db3))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb3.enb) - v(xb3.cb))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb3.enb) - v(xb3.x))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(en) - v(xb3.x))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g4) - v(xb4.ct))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g4) - v(vi4))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g4) - v(xb4.cb))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g4) - v(vdd))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb4.x) - v(xb4.ct))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb4.x) - v(g4))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb4.x) - v(xb4.cb))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g4) - v(da4))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(g4) - v(db4))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb4.enb) - v(xb4.cb))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(xb4.enb) - v(xb4.x))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end
let span = abs(v(en) - v(xb4.x))
let top = vecmax(span)
if top > worst
  let worst = top
end
let early = span[0,$&cut]
let late = span[10,$&last]
let top = vecmax((early + late - abs(early - late)) / 2)
if top > held
  let held = top
end

setplot tran1
let vgs_max_v = tran2.worst
let vgs_held_v = tran2.held
print ron_ohm_max on_ns off_ns vgs_max_v vgs_held_v vdd_v power_uw_each
.endc
