* ladder
.subckt ladder vrefp vrefn t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 vlp vln lvl0 lvl1 cal1 cal2 cal3 p1 p1b p2 p2b vdd vss

* 32 equal segments, tap 0 at vrefn and tap 32 at vrefp
xr1 t1 vrefn vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr2 t2 t1 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr3 t3 t2 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr4 t4 t3 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr5 t5 t4 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr6 t6 t5 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr7 t7 t6 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr8 t8 t7 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr9 t9 t8 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr10 t10 t9 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr11 t11 t10 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr12 t12 t11 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr13 t13 t12 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr14 t14 t13 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr15 t15 t14 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr16 t16 t15 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr17 t17 t16 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr18 t18 t17 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr19 t19 t18 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr20 t20 t19 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr21 t21 t20 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr22 t22 t21 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr23 t23 t22 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr24 t24 t23 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr25 t25 t24 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr26 t26 t25 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr27 t27 t26 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr28 t28 t27 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr29 t29 t28 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr30 t30 t29 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr31 t31 t30 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all
xr32 vrefp t31 vss rppd w=2.0u l=0.69u  ; 125 ohm, 4 kohm in all

* latch clock, p2 under cal1 or cal3, p1 under cal2
* One complex gate gives ckb = not((cal1 or cal3) and p2 or cal2 and p1).
xcka ckb cal1 cs1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; small logic load
xckb ckb cal3 cs1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; small logic load
xckc cs1 p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; small logic load
xckd ckb cal2 cs2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; small logic load
xcke cs2 p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; small logic load
xckf cu1 cal1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic load
xckg cu2 cal3 cu1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic load
xckh cu2 p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic load
xcki ckb cal2 cu2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic load
xckj ckb p1 cu2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; small logic load
xckon ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; drives four transmission gates
xckop ck ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u  ; drives four transmission gates

* level bit 0, master-slave flip-flop with weak keepers
xtm0n ma0 ckb lvl0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; master samples while ck is low
xtm0p ma0 ck lvl0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; master samples while ck is low
xim0n mb0 ma0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; master output
xim0p mb0 ma0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u  ; master output
xkm0n ma0 mb0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  ; long-channel keeper, weaker than the gate
xkm0p ma0 mb0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  ; long-channel keeper, weaker than the gate
xts0n sa0 ck mb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; slave follows while ck is high
xts0p sa0 ckb mb0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; slave follows while ck is high
xis0n q0 sa0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; slave output
xis0p q0 sa0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u  ; slave output
xks0n sa0 q0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  ; long-channel keeper, weaker than the gate
xks0p sa0 q0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  ; long-channel keeper, weaker than the gate

* level bit 1, master-slave flip-flop with weak keepers
xtm1n ma1 ckb lvl1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; master samples while ck is low
xtm1p ma1 ck lvl1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; master samples while ck is low
xim1n mb1 ma1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; master output
xim1p mb1 ma1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u  ; master output
xkm1n ma1 mb1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  ; long-channel keeper, weaker than the gate
xkm1p ma1 mb1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  ; long-channel keeper, weaker than the gate
xts1n sa1 ck mb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; slave follows while ck is high
xts1p sa1 ckb mb1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; slave follows while ck is high
xis1n q1 sa1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; slave output
xis1p q1 sa1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u  ; slave output
xks1n sa1 q1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  ; long-channel keeper, weaker than the gate
xks1p sa1 q1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u  ; long-channel keeper, weaker than the gate

* one-hot decode, sa is the inverted bit
xd0na en0 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; one enable at a time
xd0nb en0 q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; one enable at a time
xd0pa d0m q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; one enable at a time
xd0pb en0 q0 d0m vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; one enable at a time
xd1na en1 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; one enable at a time
xd1nb en1 sa0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; one enable at a time
xd1pa d1m q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; one enable at a time
xd1pb en1 sa0 d1m vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; one enable at a time
xd2na en2 sa1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; one enable at a time
xd2nb en2 q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; one enable at a time
xd2pa d2m sa1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; one enable at a time
xd2pb en2 q0 d2m vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; one enable at a time
xd3na en3 sa1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; one enable at a time
xd3nb en3 sa0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; one enable at a time
xd3pa d3m sa1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; one enable at a time
xd3pb en3 sa0 d3m vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; one enable at a time

* enable complements for the PMOS switches
xi0n en0b en0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi0p en0b en0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xi1n en1b en1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi1p en1b en1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xi2n en2b en2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi2p en2b en2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xi3n en3b en3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xi3p en3b en3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* level switches, taps (k, 32 - k) for k = 20, 24, 28, 32
* PMOS on the upper taps (0.65 to 0.8 V) and NMOS on the lower ones (0.4 to
* 0.55 V), each conducting at least 0.36 mS at ss_cold.
* The pair next to mid-rail is twice as wide. At ss_cold it carries the whole
* sampling capacitor of the assisting stage 2 (0.75 pF a side), which it left
* 6 mV short of the level at the end of amplification with 20 and 30 um.
xsp0 vlp en0b t20 vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=11.6p ad=11.6p ps=40.58u pd=40.58u
xsn0 vln en0 t12 vss sg13_lv_nmos w=60u l=0.13u ng=6 as=17.4p ad=17.4p ps=60.58u pd=60.58u
xsp1 vlp en1b t24 vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=5.8p ad=5.8p ps=20.58u pd=20.58u
xsn1 vln en1 t8 vss sg13_lv_nmos w=30u l=0.13u ng=3 as=8.7p ad=8.7p ps=30.58u pd=30.58u
xsp2 vlp en2b t28 vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=5.8p ad=5.8p ps=20.58u pd=20.58u
xsn2 vln en2 t4 vss sg13_lv_nmos w=30u l=0.13u ng=3 as=8.7p ad=8.7p ps=30.58u pd=30.58u
xsp3 vlp en3b vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=5.8p ad=5.8p ps=20.58u pd=20.58u
xsn3 vln en3 vrefn vss sg13_lv_nmos w=30u l=0.13u ng=3 as=8.7p ad=8.7p ps=30.58u pd=30.58u

* wiring
xcw1 vlp vss cparasitic c=20f
xcw2 vln vss cparasitic c=20f
xcw3 ck vss cparasitic c=3f
xcw4 ckb vss cparasitic c=3f
.ends ladder
