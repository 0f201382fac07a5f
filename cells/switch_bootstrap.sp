* switch_bootstrap
.subckt switch_bootstrap vin gate en vdd vss

* enable inverter
xmpi enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; drives two small gates
xmni enb en vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 as=0.05p ad=0.05p ps=0.9u pd=0.9u  ; slow fall keeps cb at vss until gate is up

* boost capacitor, charged to vdd while off
xcb ct cb cap_cmim w=14u l=14u  ; 294 fF, about 5x the switch gates plus wiring
xmct ct gate vdd ct sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; recharges cb within the off phase
xmcb cb enb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u  ; overpowers xmin at turn-off

* bottom plate to vin, top plate to gate
xmin cb gate vin vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u  ; lifts cb to vin in about 100 ps
xmg gate x ct ct sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u  ; charges 50 fF of switch gates in 100 ps

* gate discharge to the bottom plate
xmgd gate x cb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; empties the switch gates in about 100 ps

* control node x, vdd while off and near cb while on
xmx x en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; outruns xmxp until enb rises
xmxn x en cb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; pulls x to cb = 0 at turn-on
xmxp x enb cb x sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; tracks cb above vdd - vt, well on x

* wiring
xcw1 ct vss cparasitic c=6f
xcw2 cb vss cparasitic c=6f
xcw3 x vss cparasitic c=2f
xcw4 enb vss cparasitic c=1f
xcw5 gate vss cparasitic c=3f
.ends switch_bootstrap
