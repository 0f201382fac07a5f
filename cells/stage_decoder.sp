* stage_decoder
.subckt stage_decoder qh ql cs ca pn pnprev pnq ps pa sin ahi ahib alo alob amid alvp alvpb alvn alvnb
+ bmid blvp blvpb blvn blvnb vdd vss

* input complements
xm1 qhb qh vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u
xm2 qhb qh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xm3 qlb ql vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u
xm4 qlb ql vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xm5 cab ca vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u
xm6 cab ca vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xm7 psb ps vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xm8 psb ps vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xm9 pnprevb pnprev vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u
xm10 pnprevb pnprev vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* normal mode
xm11 normal_pull cs vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm12 normal ca normal_pull vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm13 normal cs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xm14 normal ca vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xm15 normalb normal vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u
xm16 normalb normal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* shared feet of the amplification gates
* One pa device serves every gate below, because the branches conduct one at a time,
* except level_foot and assist_foot while ca, when both halves switch together.
xm17 foot pa vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xm18 normal_foot normal foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm19 level_foot cs foot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm20 level_foot ca foot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm21 assist_foot ca foot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u

* decision tree, ahib for 11, alob for 00, amidb for 01 and 10
xm22 upper ql normal_foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm23 lower qlb normal_foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm24 ahib qh upper vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm25 amidb qhb upper vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm26 alob qhb lower vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm27 amidb qh lower vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm28 ahib pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm29 ahib normal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm30 ahib qh vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm31 ahib ql vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm32 alob pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm33 alob normal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm34 alob qhb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm35 alob qlb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm36 ahi ahib vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm37 ahi ahib vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u
xm38 alo alob vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm39 alo alob vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u

* amid, also on while ps and cs
xm40 amidb ps amid_sample vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm41 amid_sample cs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm42 amid_pull pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm43 amid_pull normal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm44 amid_pull qhb amid_high vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm45 amid_high qlb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm46 amid_pull qh amid_low vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm47 amid_low ql vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm48 amidb ps amid_pull vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm49 amidb cs amid_pull vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm50 amid amidb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm51 amid amidb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u

* bmid = pa and not ca, or ps and cs
* bmidb has a pa device of its own, because its ps and cs branch would otherwise pull
* the shared foot low while ps is high and turn on a level enable.
xm52 bmidb pa bmid_amplify vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm53 bmid_amplify cab vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm54 bmidb ps bmid_sample vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm55 bmid_sample cs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm56 bmid_pull pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm57 bmid_pull cab vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm58 bmidb ps bmid_pull vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm59 bmidb cs bmid_pull vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm60 bmid bmidb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm61 bmid bmidb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u

* level bus enables
xm62 alvpb sign level_foot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm63 alvnb signb level_foot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm64 blvpb sign assist_foot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm65 blvnb signb assist_foot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm66 alvpb pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm67 alvpb normalb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm68 alvpb sign vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm69 alvnb pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm70 alvnb normalb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm71 alvnb signb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm72 blvpb pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm73 blvpb cab vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm74 blvpb sign vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm75 blvnb pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm76 blvnb cab vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm77 blvnb signb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm78 alvp alvpb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm79 alvp alvpb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u
xm80 alvn alvnb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm81 alvn alvnb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u
xm82 blvp blvpb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm83 blvp blvpb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u
xm84 blvn blvnb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
xm85 blvn blvnb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u

* input switch enable, ps and not cs, with a slow fall
* The weak psb pull-up and xm88 delay the fall of sin by 0.3 ns at ff_cold and 0.55 ns
* at ss_cold, so the input switches open after the stage's comparators have decided.
xm86 sin_pull cs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm87 sin psb sin_pull vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm88 sin psb vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xm89 sin cs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* sign, pn when calibrated and not pnprev when assisting
* The latch is transparent while ps is high, so sign and pnq hold through pa, when the
* level enables use sign and the next decoder takes pnq.
xm90 sign_in cab pn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xm91 sign_in ca pn vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u
xm92 sign_in ca pnprevb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xm93 sign_in cab pnprevb vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u
xm94 hold ps sign_in vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xm95 hold psb sign_in vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u
xm96 signb hold vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u
xm97 signb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xm98 hold signb vdd vdd sg13_lv_pmos w=0.15u l=0.6u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xm99 hold signb vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xm100 sign signb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xm101 sign signb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* hand-over to the next stage, pn or pnprev as latched
xm102 pnq ca signb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xm103 pnq cab signb vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u
xm104 pnq cab sign vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xm105 pnq ca sign vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.135p ad=0.135p ps=1.5u pd=1.5u

* wire loads
xcw1 foot vss cparasitic c=2f
xcw2 ahib vss cparasitic c=2f
xcw3 alob vss cparasitic c=2f
xcw4 amidb vss cparasitic c=1f
xcw5 bmidb vss cparasitic c=1f
xcw6 alvpb vss cparasitic c=2f
xcw7 alvnb vss cparasitic c=2f
xcw8 blvpb vss cparasitic c=2f
xcw9 blvnb vss cparasitic c=2f
xcw10 sign vss cparasitic c=1f
xcw11 signb vss cparasitic c=1f
xcw12 pnq vss cparasitic c=2f
.ends stage_decoder
