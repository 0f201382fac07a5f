* clock_generator
.subckt clock_generator clk p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s2 vdd vss

* clock input and its delayed copies
xi1n x1 clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; strong rise, weak fall, evens out the phase widths
xi1p x1 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u  ; strong rise, weak fall, evens out the phase widths
xi2n x2 x1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u  ; clock copy for the latch and early gates
xi2p x2 x1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u  ; clock copy for the latch and early gates
xi3n x3 x2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; kept small so phase 1 does not outlast phase 2
xi3p x3 x2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u  ; kept small so phase 1 does not outlast phase 2

* non-overlap latch
xl1na n1 x3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u  ; weak pull-down sets the early-phase lead
xl1nb n1 f2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u  ; weak pull-down sets the early-phase lead
xl1pa l1m x3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u  ; series pull-up, wide for the rising edge
xl1pb n1 f2 l1m vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u  ; series pull-up, wide for the rising edge
xl2na n2 x2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u  ; weak pull-down sets the early-phase lead
xl2nb n2 f1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u  ; weak pull-down sets the early-phase lead
xl2pa l2m x2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u  ; series pull-up, wide for the rising edge
xl2pb n2 f1 l2m vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u  ; series pull-up, wide for the rising edge

* feedback delay from each phase output, sets the gap
* An RC sets most of the gap, because gate delays alone spread 2.4x between ff_cold and ss_hot.
xr1 p1 r1 vss rppd w=0.5u l=34.0u  ; 17.5 kohm
xc1 r1 vss cap_cmim w=6.2u l=6.2u  ; 58 fF, RC about 1.01 ns
xd1an f1a r1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; sees the slow RC ramp
xd1ap f1a r1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u  ; sees the slow RC ramp
xd1bn f1 f1a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; restores the edge
xd1bp f1 f1a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u  ; restores the edge
xr2 p2 r2 vss rppd w=0.5u l=34.0u  ; 17.5 kohm
xc2 r2 vss cap_cmim w=6.2u l=6.2u  ; 58 fF, RC about 1.01 ns
xd2an f2a r2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; sees the slow RC ramp
xd2ap f2a r2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u  ; sees the slow RC ramp
xd2bn f2 f2a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; restores the edge
xd2bp f2 f2a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u  ; restores the edge

* early phases end with the clock edge
xe1na e1m n1 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 as=2.7p ad=2.7p ps=18.6u pd=18.6u  ; drives one large inverter
xe1nb k1 x2 e1m vss sg13_lv_nmos w=9u l=0.13u ng=1 as=2.7p ad=2.7p ps=18.6u pd=18.6u  ; drives one large inverter
xe1pa k1 n1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u  ; drives one large inverter
xe1pb k1 x2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u  ; drives one large inverter
xe2na e2m n2 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 as=2.7p ad=2.7p ps=18.6u pd=18.6u  ; drives one large inverter
xe2nb k2 x1 e2m vss sg13_lv_nmos w=9u l=0.13u ng=1 as=2.7p ad=2.7p ps=18.6u pd=18.6u  ; drives one large inverter
xe2pa k2 n2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u  ; drives one large inverter
xe2pb k2 x1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u  ; drives one large inverter

* phase 1 drivers
xm1n j1 n1 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; taper of four into the output stage
xm1p j1 n1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u  ; taper of four into the output stage
xm1cn h1 j1 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; taper of four into the output stage
xm1cp h1 j1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u  ; taper of four into the output stage
xo1n p1 j1 vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u  ; 0.6 pF in about 150 ps
xo1p p1 j1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=129u pd=129u  ; 0.6 pF in about 150 ps
xo1cn p1b h1 vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u  ; 0.6 pF in about 150 ps
xo1cp p1b h1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=129u pd=129u  ; 0.6 pF in about 150 ps
xm1en g1 k1 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; taper of four into the output stage
xm1ep g1 k1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u  ; taper of four into the output stage
xo1en p1e k1 vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u  ; 0.6 pF in about 150 ps
xo1ep p1e k1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=129u pd=129u  ; 0.6 pF in about 150 ps
xo1ecn p1eb g1 vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u  ; 0.6 pF in about 150 ps
xo1ecp p1eb g1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=129u pd=129u  ; 0.6 pF in about 150 ps
xo1sn s1 g1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u  ; 0.25 pF of comparator clocks
xo1sp s1 g1 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 as=5.4p ad=5.4p ps=36.6u pd=36.6u  ; 0.25 pF of comparator clocks

* phase 2 drivers
xm2n j2 n2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; taper of four into the output stage
xm2p j2 n2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u  ; taper of four into the output stage
xm2cn h2 j2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; taper of four into the output stage
xm2cp h2 j2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u  ; taper of four into the output stage
xo2n p2 j2 vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u  ; 0.6 pF in about 150 ps
xo2p p2 j2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=129u pd=129u  ; 0.6 pF in about 150 ps
xo2cn p2b h2 vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u  ; 0.6 pF in about 150 ps
xo2cp p2b h2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=129u pd=129u  ; 0.6 pF in about 150 ps
xm2en g2 k2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  ; taper of four into the output stage
xm2ep g2 k2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u  ; taper of four into the output stage
xo2en p2e k2 vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u  ; 0.6 pF in about 150 ps
xo2ep p2e k2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=129u pd=129u  ; 0.6 pF in about 150 ps
xo2ecn p2eb g2 vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u  ; 0.6 pF in about 150 ps
xo2ecp p2eb g2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=129u pd=129u  ; 0.6 pF in about 150 ps
xo2sn s2 g2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u  ; 0.25 pF of comparator clocks
xo2sp s2 g2 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 as=5.4p ad=5.4p ps=36.6u pd=36.6u  ; 0.25 pF of comparator clocks

* wiring
xcw1 x1 vss cparasitic c=3f
xcw2 x2 vss cparasitic c=3f
xcw3 x3 vss cparasitic c=3f
xcw4 n1 vss cparasitic c=3f
xcw5 n2 vss cparasitic c=3f
xcw6 f1 vss cparasitic c=3f
xcw7 f2 vss cparasitic c=3f
xcw8 k1 vss cparasitic c=3f
xcw9 k2 vss cparasitic c=3f
xcw10 j1 vss cparasitic c=3f
xcw11 j2 vss cparasitic c=3f
xcw12 h1 vss cparasitic c=3f
xcw13 h2 vss cparasitic c=3f
xcw14 g1 vss cparasitic c=3f
xcw15 g2 vss cparasitic c=3f
xcw20 p1 vss cparasitic c=10f
xcw21 p1b vss cparasitic c=10f
xcw22 p2 vss cparasitic c=10f
xcw23 p2b vss cparasitic c=10f
xcw24 p1e vss cparasitic c=10f
xcw25 p1eb vss cparasitic c=10f
xcw26 p2e vss cparasitic c=10f
xcw27 p2eb vss cparasitic c=10f
xcw28 s1 vss cparasitic c=10f
xcw29 s2 vss cparasitic c=10f
.ends clock_generator
