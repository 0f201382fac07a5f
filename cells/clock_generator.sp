* clock_generator
.subckt clock_generator clk p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s2 vdd vss

* early clock copies, clkb in x1 and clk in x2
xi1n x1 clk vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u
xi1p x1 clk vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xi2n x2 x1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xi2p x2 x1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u

* late clock copies through an RC, clkb in x3 and clk in x4
* The RC sets most of the early-phase lead, because gate delays alone spread 2.4x
* between ff_cold and ss_hot and the lead may only spread 2.5x.
xrl clk rl vss rppd w=0.5u l=13u
xcl rl vss cap_cmim w=5u l=5u
xi3n x3 rl vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u
xi3p x3 rl vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xi4n x4 x3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xi4p x4 x3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u

* non-overlap latches, phases from the late copies and early phases from the early ones
xl1na n1 x3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xl1nb n1 f2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xl1pa l1m x3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
xl1pb n1 f2 l1m vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
xe1na e1 x1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xe1nb e1 f2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xe1pa e1m x1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
xe1pb e1 f2 e1m vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
xl2na n2 x4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xl2nb n2 f1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xl2pa l2m x4 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
xl2pb n2 f1 l2m vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
xe2na e2 x2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xe2nb e2 f1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xe2pa e2m x2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
xe2pb e2 f1 e2m vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u

* feedback delay from each phase output, sets the gap
* An RC sets most of the gap, because gate delays alone spread 2.4x between ff_cold and ss_hot.
xr1 p1 r1 vss rppd w=0.5u l=34.0u
xc1 r1 vss cap_cmim w=6.2u l=6.2u
xd1an f1a r1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xd1ap f1a r1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xd1bn f1 f1a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xd1bp f1 f1a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
xr2 p2 r2 vss rppd w=0.5u l=34.0u
xc2 r2 vss cap_cmim w=6.2u l=6.2u
xd2an f2a r2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xd2ap f2a r2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xd2bn f2 f2a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xd2bp f2 f2a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u

* phase 1 drivers
* The output devices of p1 have gates of their own, each switched on fast and off slowly,
* so the device that holds the line is still on while the other gate swings. With one
* shared gate, the edge coupling of the 64 um PMOS drove p1 60 to 80 mV past the rails.
* The split speeds the fall of p1, so xrl is 13 um long to keep the early lead at ff_cold.
xm1n j1 n1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm1p j1 n1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm1sn j1n n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xm1sp j1n n1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xm1cn h1 j1 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm1cp h1 j1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
xo1n p1 j1n vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u
xo1p p1 j1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=128.6u pd=128.6u
xo1cn p1b h1 vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u
xo1cp p1b h1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=128.6u pd=128.6u
xm1en k1 e1 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm1ep k1 e1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
xm1gn g1 k1 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm1gp g1 k1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
xo1en p1e k1 vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u
xo1ep p1e k1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=128.6u pd=128.6u
xo1ecn p1eb g1 vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u
xo1ecp p1eb g1 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=128.6u pd=128.6u
xo1sn s1 g1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
xo1sp s1 g1 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 as=5.4p ad=5.4p ps=36.6u pd=36.6u

* phase 2 drivers, output gates split as in phase 1
xm2n j2 n2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm2p j2 n2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm2sn j2n n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xm2sp j2n n2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xm2cn h2 j2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm2cp h2 j2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
xo2n p2 j2n vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u
xo2p p2 j2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=128.6u pd=128.6u
xo2cn p2b h2 vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u
xo2cp p2b h2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=128.6u pd=128.6u
xm2en k2 e2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm2ep k2 e2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
xm2gn g2 k2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm2gp g2 k2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u
xo2en p2e k2 vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u
xo2ep p2e k2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=128.6u pd=128.6u
xo2ecn p2eb g2 vss vss sg13_lv_nmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u
xo2ecp p2eb g2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 as=19.2p ad=19.2p ps=128.6u pd=128.6u
xo2sn s2 g2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
xo2sp s2 g2 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 as=5.4p ad=5.4p ps=36.6u pd=36.6u

* wiring
xcw1 x1 vss cparasitic c=3f
xcw2 x2 vss cparasitic c=3f
xcw3 x3 vss cparasitic c=3f
xcw4 x4 vss cparasitic c=3f
xcw5 n1 vss cparasitic c=3f
xcw6 n2 vss cparasitic c=3f
xcw7 e1 vss cparasitic c=3f
xcw8 e2 vss cparasitic c=3f
xcw9 f1 vss cparasitic c=3f
xcw10 f2 vss cparasitic c=3f
xcw11 k1 vss cparasitic c=3f
xcw12 k2 vss cparasitic c=3f
xcw13 j1 vss cparasitic c=3f
xcw14 j2 vss cparasitic c=3f
xcw30 j1n vss cparasitic c=2f
xcw31 j2n vss cparasitic c=2f
xcw15 h1 vss cparasitic c=3f
xcw16 h2 vss cparasitic c=3f
xcw17 g1 vss cparasitic c=3f
xcw18 g2 vss cparasitic c=3f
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
