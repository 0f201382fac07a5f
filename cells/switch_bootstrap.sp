* switch_bootstrap
.subckt switch_bootstrap vin gate en vdd vss

* enable inverter
xmpi enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmni enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* boost capacitor, charged to vdd while off
xcb ct cb cap_cmim w=14u l=14u
xmct ct gate vdd ct sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcb cb enb vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* bottom plate to vin through a transmission gate
* The transmission gate takes en and enb rather than the boosted gate, so it opens
* before xmcb pulls the bottom plate down and never drains vin. xminp has its well
* on vin to avoid body effect near mid-rail.
xminn cb en vin vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xminp cb enb vin vin sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u

* top plate to gate
xmg gate x ct ct sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* control node x, on cb while on and at vdd while off
* xmxn pulls x down only to about vdd - vt, and xcx carries it the rest of the way
* up with the bottom plate. At turn-off xcx carries x down with the bottom plate,
* so the gate falls with the top plate until xmx, which starts only with enb, lifts x.
xmx x en enb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmxn x en cb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcx x cb cap_cmim w=2.5u l=2.5u

* gate discharge through xmgd and xmcb in series, once x is at vdd
xmgd gate x cb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* wiring
xcw1 ct vss cparasitic c=6f
xcw2 cb vss cparasitic c=6f
xcw3 x vss cparasitic c=2f
xcw4 enb vss cparasitic c=1f
xcw5 gate vss cparasitic c=3f
.ends switch_bootstrap
