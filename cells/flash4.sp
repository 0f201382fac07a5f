* Four-bit flash of fifteen comparators

.subckt flash4 inp inn t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 s1 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 vdd vss

* late copy of s1, about 1.5 ns behind
xrl s1 sr vss rppd w=0.5u l=40u
xcl sr vss cap_cmim w=8u l=8u
xd1n rwb sr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1p rwb sr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2n rw rwb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2p rw rwb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate reset to t24, low from rw rising until s1 falls
* Stage 6 holds its outputs at vcm until p2 falls, and s1 falls with p1e rising, 1 to
* 2.5 ns later, as stage 6 starts to amplify. The gates therefore take as their zero
* whatever stage 6 has moved by then, alike for every threshold.
xg1na rgb s1 gm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg1nb gm rw vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg1pa rgb s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg1pb rgb rw vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* strobe, from s1 rising until rw rises
* The strobe ends as the gate reset starts, one gate delay after it, so the
* comparators' precharge, which kicks the gates by about 60 mV, lands on gates
* that are being reset. Every decision has latched by then.
xs1na spb s1 sm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1nb sm rwb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1pa spb s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1pb spb rwb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2n sp spb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2p sp spb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* reference steps of m x 50 mV, from the first tap to the second as rw falls
* The taps keep away from mid-rail, because a plain switch at 0.575 V is off at ss_cold.
xsa1 step1 rwb t26 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsb1 step1 rw t30 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsa2 step2 rwb t22 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsb2 step2 rw t30 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsa3 step3 rw t8 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsb3 step3 rw t20 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsa4 step4 rw t8 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsb4 step4 rw t24 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsa5 step5 rw t6 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsb5 step5 rw t26 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsa6 step6 rw t4 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsb6 step6 rw t28 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsa7 step7 rw t2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsb7 step7 rw t30 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* hold nodes, the step switches frozen in their compare state
* Both gates of a comparator then see the same source impedance when it kicks, which
* otherwise shifted the thresholds inward by over 12 mV.
xha1 hold1 vdd t26 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhb1 hold1 vss t30 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xha2 hold2 vdd t22 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhb2 hold2 vss t30 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xha3 hold3 vss t8 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhb3 hold3 vss t20 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xha4 hold4 vss t8 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhb4 hold4 vss t24 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xha5 hold5 vss t6 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhb5 hold5 vss t26 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xha6 hold6 vss t4 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhb6 hold6 vss t28 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xha7 hold7 vss t2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhb7 hold7 vss t30 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* comparators on floating gates, both pairs on the gates
* Each gate moves with its input through one capacitor and with a reference step through
* an equal one, so a threshold rests on a capacitor ratio and the input common mode reaches
* both gates alike. Gates driven straight from stage 6 moved the outer thresholds by 1.5
* times any shift of the input common mode. The strobe's kick on stage 6 is then a common
* mode too, so stage 6 drives the row without the 0.5 pF a side that held it down before,
* which had cut its gain to 1.75 at ss_hot.
xcip0 inp gp0 cap_cmim w=4.4u l=4.4u
xcin0 inn gn0 cap_cmim w=4.4u l=4.4u
xcrp0 step7 gp0 cap_cmim w=4.4u l=4.4u
xcrn0 hold7 gn0 cap_cmim w=4.4u l=4.4u
xrp0 gp0 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn0 gn0 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc0 gp0 gn0 gn0 gp0 sp f0 fb0 vdd vss comparator_flash

xcip1 inp gp1 cap_cmim w=4.4u l=4.4u
xcin1 inn gn1 cap_cmim w=4.4u l=4.4u
xcrp1 step6 gp1 cap_cmim w=4.4u l=4.4u
xcrn1 hold6 gn1 cap_cmim w=4.4u l=4.4u
xrp1 gp1 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn1 gn1 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc1 gp1 gn1 gn1 gp1 sp f1 fb1 vdd vss comparator_flash

xcip2 inp gp2 cap_cmim w=4.4u l=4.4u
xcin2 inn gn2 cap_cmim w=4.4u l=4.4u
xcrp2 step5 gp2 cap_cmim w=4.4u l=4.4u
xcrn2 hold5 gn2 cap_cmim w=4.4u l=4.4u
xrp2 gp2 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn2 gn2 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2 gp2 gn2 gn2 gp2 sp f2 fb2 vdd vss comparator_flash

xcip3 inp gp3 cap_cmim w=4.4u l=4.4u
xcin3 inn gn3 cap_cmim w=4.4u l=4.4u
xcrp3 step4 gp3 cap_cmim w=4.4u l=4.4u
xcrn3 hold4 gn3 cap_cmim w=4.4u l=4.4u
xrp3 gp3 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn3 gn3 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc3 gp3 gn3 gn3 gp3 sp f3 fb3 vdd vss comparator_flash

xcip4 inp gp4 cap_cmim w=4.4u l=4.4u
xcin4 inn gn4 cap_cmim w=4.4u l=4.4u
xcrp4 step3 gp4 cap_cmim w=4.4u l=4.4u
xcrn4 hold3 gn4 cap_cmim w=4.4u l=4.4u
xrp4 gp4 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn4 gn4 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc4 gp4 gn4 gn4 gp4 sp f4 fb4 vdd vss comparator_flash

xcip5 inp gp5 cap_cmim w=4.4u l=4.4u
xcin5 inn gn5 cap_cmim w=4.4u l=4.4u
xcrp5 step2 gp5 cap_cmim w=4.4u l=4.4u
xcrn5 hold2 gn5 cap_cmim w=4.4u l=4.4u
xrp5 gp5 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn5 gn5 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc5 gp5 gn5 gn5 gp5 sp f5 fb5 vdd vss comparator_flash

xcip6 inp gp6 cap_cmim w=4.4u l=4.4u
xcin6 inn gn6 cap_cmim w=4.4u l=4.4u
xcrp6 step1 gp6 cap_cmim w=4.4u l=4.4u
xcrn6 hold1 gn6 cap_cmim w=4.4u l=4.4u
xrp6 gp6 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn6 gn6 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc6 gp6 gn6 gn6 gp6 sp f6 fb6 vdd vss comparator_flash

xcip7 inp gp7 cap_cmim w=4.4u l=4.4u
xcin7 inn gn7 cap_cmim w=4.4u l=4.4u
xcrp7 vss gp7 cap_cmim w=4.4u l=4.4u
xcrn7 vss gn7 cap_cmim w=4.4u l=4.4u
xrp7 gp7 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn7 gn7 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc7 gp7 gn7 gn7 gp7 sp f7 fb7 vdd vss comparator_flash

xcip8 inp gp8 cap_cmim w=4.4u l=4.4u
xcin8 inn gn8 cap_cmim w=4.4u l=4.4u
xcrp8 hold1 gp8 cap_cmim w=4.4u l=4.4u
xcrn8 step1 gn8 cap_cmim w=4.4u l=4.4u
xrp8 gp8 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn8 gn8 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc8 gp8 gn8 gn8 gp8 sp f8 fb8 vdd vss comparator_flash

xcip9 inp gp9 cap_cmim w=4.4u l=4.4u
xcin9 inn gn9 cap_cmim w=4.4u l=4.4u
xcrp9 hold2 gp9 cap_cmim w=4.4u l=4.4u
xcrn9 step2 gn9 cap_cmim w=4.4u l=4.4u
xrp9 gp9 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn9 gn9 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc9 gp9 gn9 gn9 gp9 sp f9 fb9 vdd vss comparator_flash

xcip10 inp gp10 cap_cmim w=4.4u l=4.4u
xcin10 inn gn10 cap_cmim w=4.4u l=4.4u
xcrp10 hold3 gp10 cap_cmim w=4.4u l=4.4u
xcrn10 step3 gn10 cap_cmim w=4.4u l=4.4u
xrp10 gp10 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn10 gn10 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc10 gp10 gn10 gn10 gp10 sp f10 fb10 vdd vss comparator_flash

xcip11 inp gp11 cap_cmim w=4.4u l=4.4u
xcin11 inn gn11 cap_cmim w=4.4u l=4.4u
xcrp11 hold4 gp11 cap_cmim w=4.4u l=4.4u
xcrn11 step4 gn11 cap_cmim w=4.4u l=4.4u
xrp11 gp11 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn11 gn11 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc11 gp11 gn11 gn11 gp11 sp f11 fb11 vdd vss comparator_flash

xcip12 inp gp12 cap_cmim w=4.4u l=4.4u
xcin12 inn gn12 cap_cmim w=4.4u l=4.4u
xcrp12 hold5 gp12 cap_cmim w=4.4u l=4.4u
xcrn12 step5 gn12 cap_cmim w=4.4u l=4.4u
xrp12 gp12 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn12 gn12 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc12 gp12 gn12 gn12 gp12 sp f12 fb12 vdd vss comparator_flash

xcip13 inp gp13 cap_cmim w=4.4u l=4.4u
xcin13 inn gn13 cap_cmim w=4.4u l=4.4u
xcrp13 hold6 gp13 cap_cmim w=4.4u l=4.4u
xcrn13 step6 gn13 cap_cmim w=4.4u l=4.4u
xrp13 gp13 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn13 gn13 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc13 gp13 gn13 gn13 gp13 sp f13 fb13 vdd vss comparator_flash

xcip14 inp gp14 cap_cmim w=4.4u l=4.4u
xcin14 inn gn14 cap_cmim w=4.4u l=4.4u
xcrp14 hold7 gp14 cap_cmim w=4.4u l=4.4u
xcrn14 step7 gn14 cap_cmim w=4.4u l=4.4u
xrp14 gp14 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrn14 gn14 rgb t24 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc14 gp14 gn14 gn14 gp14 sp f14 fb14 vdd vss comparator_flash

* wire loads
xcw1 inp vss cparasitic c=10f
xcw2 inn vss cparasitic c=10f
xcw3 s1 vss cparasitic c=10f
xcw4 rw vss cparasitic c=10f
xcw5 rgb vss cparasitic c=10f
xcw6 sp vss cparasitic c=10f
xcw7 t2 vss cparasitic c=2f
xcw8 t4 vss cparasitic c=2f
xcw9 t6 vss cparasitic c=2f
xcw10 t8 vss cparasitic c=2f
xcw11 t10 vss cparasitic c=2f
xcw12 t12 vss cparasitic c=2f
xcw13 t14 vss cparasitic c=2f
xcw14 t16 vss cparasitic c=2f
xcw15 t18 vss cparasitic c=2f
xcw16 t20 vss cparasitic c=2f
xcw17 t22 vss cparasitic c=2f
xcw18 t24 vss cparasitic c=2f
xcw19 t26 vss cparasitic c=2f
xcw20 t28 vss cparasitic c=2f
xcw21 t30 vss cparasitic c=2f
xcw22 gp0 vss cparasitic c=1f
xcw23 gn0 vss cparasitic c=1f
xcw24 gp1 vss cparasitic c=1f
xcw25 gn1 vss cparasitic c=1f
xcw26 gp2 vss cparasitic c=1f
xcw27 gn2 vss cparasitic c=1f
xcw28 gp3 vss cparasitic c=1f
xcw29 gn3 vss cparasitic c=1f
xcw30 gp4 vss cparasitic c=1f
xcw31 gn4 vss cparasitic c=1f
xcw32 gp5 vss cparasitic c=1f
xcw33 gn5 vss cparasitic c=1f
xcw34 gp6 vss cparasitic c=1f
xcw35 gn6 vss cparasitic c=1f
xcw36 gp7 vss cparasitic c=1f
xcw37 gn7 vss cparasitic c=1f
xcw38 gp8 vss cparasitic c=1f
xcw39 gn8 vss cparasitic c=1f
xcw40 gp9 vss cparasitic c=1f
xcw41 gn9 vss cparasitic c=1f
xcw42 gp10 vss cparasitic c=1f
xcw43 gn10 vss cparasitic c=1f
xcw44 gp11 vss cparasitic c=1f
xcw45 gn11 vss cparasitic c=1f
xcw46 gp12 vss cparasitic c=1f
xcw47 gn12 vss cparasitic c=1f
xcw48 gp13 vss cparasitic c=1f
xcw49 gn13 vss cparasitic c=1f
xcw50 gp14 vss cparasitic c=1f
xcw51 gn14 vss cparasitic c=1f

* tap decoupling, 1 pF each
* The step nodes and the gate resets draw their charge from the taps at every edge of rw.
xcd2 t2 vss cap_cmim w=26u l=26u
xcd4 t4 vss cap_cmim w=26u l=26u
xcd6 t6 vss cap_cmim w=26u l=26u
xcd8 t8 vss cap_cmim w=26u l=26u
xcd10 t10 vss cap_cmim w=26u l=26u
xcd12 t12 vss cap_cmim w=26u l=26u
xcd14 t14 vss cap_cmim w=26u l=26u
xcd16 t16 vss cap_cmim w=26u l=26u
xcd18 t18 vss cap_cmim w=26u l=26u
xcd20 t20 vss cap_cmim w=26u l=26u
xcd22 t22 vss cap_cmim w=26u l=26u
xcd24 t24 vss cap_cmim w=26u l=26u
xcd26 t26 vss cap_cmim w=26u l=26u
xcd28 t28 vss cap_cmim w=26u l=26u
xcd30 t30 vss cap_cmim w=26u l=26u
.ends flash4
