* Front telescopic OTA
.subckt ota_front inp inn outp outn cmc vbp vcn vcp vdd vss

* input pair, tail-less
xm1 xp inp vss vss sg13_lv_nmos w=80u l=0.3u ng=16 as=19.2p ad=19.2p ps=80.5u pd=80.5u  $ 200 uA a side at tt, 16 fingers of the vcmi replica, short for gm/Id and a light top plate
xm2 xn inn vss vss sg13_lv_nmos w=80u l=0.3u ng=16 as=19.2p ad=19.2p ps=80.5u pd=80.5u

* NMOS cascodes
xm3 outn vcn xp vss sg13_lv_nmos w=256u l=0.6u ng=16 as=61.44p ad=61.44p ps=256.5u pd=256.5u
xm4 outp vcn xn vss sg13_lv_nmos w=256u l=0.6u ng=16 as=61.44p ad=61.44p ps=256.5u pd=256.5u

* PMOS cascodes
xm5 outn vcp yn vdd sg13_lv_pmos w=512u l=0.4u ng=32 as=122.88p ad=122.88p ps=512.5u pd=512.5u  $ weak inversion, small Vsd at 1.08 V
xm6 outp vcp yp vdd sg13_lv_pmos w=512u l=0.4u ng=32 as=122.88p ad=122.88p ps=512.5u pd=512.5u

* PMOS loads on the replica bias
xm7 yn vbp vdd vdd sg13_lv_pmos w=168u l=0.6u ng=8 as=40.32p ad=40.32p ps=168.5u pd=168.5u
xm8 yp vbp vdd vdd sg13_lv_pmos w=168u l=0.6u ng=8 as=40.32p ad=40.32p ps=168.5u pd=168.5u

* PMOS loads on the common-mode control
xm9 yn cmc vdd vdd sg13_lv_pmos w=168u l=0.6u ng=8 as=40.32p ad=40.32p ps=168.5u pd=168.5u
xm10 yp cmc vdd vdd sg13_lv_pmos w=168u l=0.6u ng=8 as=40.32p ad=40.32p ps=168.5u pd=168.5u

* wire loads
xcw1 outp vss cparasitic c=10f
xcw2 outn vss cparasitic c=10f
xcw3 inp vss cparasitic c=5f
xcw4 inn vss cparasitic c=5f
xcw5 cmc vss cparasitic c=5f
.ends ota_front
