* Stage decoder for the DAC switch enables

.subckt stage_decoder qh ql cs ca pn pnprev pnq ps pa sin ahi alo amid alvp alvn bmid blvp blvn vdd vss

* input complements
xm1 pab pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives eight gates and two latch clocks
xm2 pab pa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about half the pull-up strength
xm3 psb ps vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ one gate load
xm4 psb ps vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum useful width
xm5 cab ca vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ static select
xm6 cab ca vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static select
xm7 qhb qh vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ settles long before pa
xm8 qhb qh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ settles long before pa
xm9 qlb ql vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ settles long before pa
xm10 qlb ql vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ settles long before pa
xm11 pnprevb pnprev vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ static during the phase
xm12 pnprevb pnprev vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static during the phase

* normal amplification gate gb = !(pa & !cs & !ca)
xm13 gb pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ parallel pull-up, drives two NOR3 inputs
xm14 gb n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ parallel pull-up
xm15 gb pa g1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xm16 g1 n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series

* calibration enable n = !cs & !ca
xm17 n1 cs vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ two in series, static
xm18 n ca n1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ two in series, static
xm19 n cs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static
xm20 n ca vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static

* calibrated sampling tb = !(ps & cs)
xm21 tb ps vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pull-up
xm22 tb cs vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pull-up
xm23 tb ps t1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ two in series
xm24 t1 cs vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ two in series

* sin = ps & !cs
xm25 s1 cs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series, 5 fF load
xm26 sin psb s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series, 5 fF load
xm27 sin psb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm28 sin cs vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load

* ahi = pa & n & qh & ql
xm29 h1 qlb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm30 h2 qhb h1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm31 ahi gb h2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm32 ahi gb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm33 ahi qhb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm34 ahi qlb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load

* alo = pa & n & !qh & !ql
xm35 l1 ql vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm36 l2 qh l1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm37 alo gb l2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm38 alo gb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm39 alo qh vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm40 alo ql vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load

* x = qh xor ql, logic levels only
xm41 x qh qlb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes qlb while qh is high
xm42 x qhb qlb vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ passes qlb while qh is high
xm43 x qhb ql vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes ql while qh is low
xm44 x qh ql vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ passes ql while qh is low

* amid = (pa & n & x) | (ps & cs)
xm45 am1 pa vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pull-up
xm46 am1 n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pull-up
xm47 am1 x vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pull-up
xm48 am1 pa a1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ three in series
xm49 a1 n a3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ three in series
xm50 a3 x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ three in series
xm51 amid am1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 5 fF load
xm52 amid tb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 5 fF load
xm53 amid am1 a2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series, 5 fF load
xm54 a2 tb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series, 5 fF load

* bmid = (pa & !ca) | (ps & cs)
xm55 bm1 pa vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pull-up
xm56 bm1 cab vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ parallel pull-up
xm57 bm1 pa b1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ two in series
xm58 b1 cab vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ two in series
xm59 bmid bm1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 5 fF load
xm60 bmid tb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 5 fF load
xm61 bmid bm1 b2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series, 5 fF load
xm62 b2 tb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series, 5 fF load

* sign for half a: e = pn when cs, !pnprev when ca
xm63 ed cab pn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes pn unless ca
xm64 ed ca pn vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ passes pn unless ca
xm65 ed ca pnprevb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes pnprevb when ca
xm66 ed cab pnprevb vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ passes pnprevb when ca

* master latch, open while pa is low and held through pa
xm67 m1 pab ed vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ overrides the keeper xm71
xm68 m1 pa ed vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ overrides the keeper xm72
xm69 eb m1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ drives two NOR3 and the slave
xm70 eb m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives two NOR3 and the slave
xm71 m1 eb vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, loses to three series PMOS
xm72 m1 eb vdd vdd sg13_lv_pmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper
xm73 e eb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ drives two NOR3 and the slave
xm74 e eb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives two NOR3 and the slave

* slave latch, open while pa is high; it takes !pnq = ca ? e : eb
xm75 sd ca e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes e when ca
xm76 sd cab e vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ passes e when ca
xm77 sd cab eb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes eb unless ca
xm78 sd ca eb vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ passes eb unless ca
xm79 s2 pa sd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ overrides the keeper xm83
xm80 s2 pab sd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ overrides the keeper xm84
xm81 pnq s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the next decoder
xm82 pnq s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the next decoder
xm83 s2 pnq vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, loses to three series PMOS
xm84 s2 pnq vdd vdd sg13_lv_pmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper

* level bus enables
xm85 p1 eb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm86 p2 n p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm87 alvp pab p2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm88 alvp pab vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm89 alvp n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm90 alvp eb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm91 p3 e vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm92 p4 n p3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm93 alvn pab p4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm94 alvn pab vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm95 alvn n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm96 alvn e vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm97 p5 eb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm98 p6 cab p5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm99 blvp pab p6 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm100 blvp pab vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm101 blvp cab vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm102 blvp eb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm103 p7 e vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm104 p8 cab p7 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm105 blvn pab p8 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series, 5 fF load
xm106 blvn pab vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm107 blvn cab vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load
xm108 blvn e vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 5 fF load

* wire loads
xcw1 pab vss cparasitic c=2f
xcw3 gb vss cparasitic c=0.5f
xcw4 e vss cparasitic c=0.5f
xcw5 eb vss cparasitic c=0.5f
xcw6 sin vss cparasitic c=1f
xcw7 ahi vss cparasitic c=1f
xcw8 alo vss cparasitic c=1f
xcw9 amid vss cparasitic c=1f
xcw10 bmid vss cparasitic c=1f
xcw11 alvp vss cparasitic c=1f
xcw12 alvn vss cparasitic c=1f
xcw13 blvp vss cparasitic c=1f
xcw14 blvn vss cparasitic c=1f
xcw15 pnq vss cparasitic c=2f

.ends stage_decoder
