* Front telescopic OTA
.subckt ota_front inp inn outp outn cmc vtail vcn vcp vdd vss

* input pair, tail-less, so vtail is not used
xm1 xp inp vss vss sg13_lv_nmos w=60u l=0.6u ng=4 as=14.40p ad=14.40p ps=60.5u pd=60.5u  $ 156 uA a side at tt, gm about 2.5 mS
xm2 xn inn vss vss sg13_lv_nmos w=60u l=0.6u ng=4 as=14.40p ad=14.40p ps=60.5u pd=60.5u  $ matches xm1

* NMOS cascodes
xm3 outn vcn xp vss sg13_lv_nmos w=192u l=0.6u ng=16 as=46.08p ad=46.08p ps=192.5u pd=192.5u  $ 32x bias replica
xm4 outp vcn xn vss sg13_lv_nmos w=192u l=0.6u ng=16 as=46.08p ad=46.08p ps=192.5u pd=192.5u  $ matches xm3

* PMOS cascodes
xm5 outn vcp yn vdd sg13_lv_pmos w=192u l=0.4u ng=16 as=46.08p ad=46.08p ps=192.5u pd=192.5u  $ weak inversion, small Vsd at 1.08 V
xm6 outp vcp yp vdd sg13_lv_pmos w=192u l=0.4u ng=16 as=46.08p ad=46.08p ps=192.5u pd=192.5u  $ matches xm5

* PMOS loads, gates are the common-mode control
xm7 yn cmc vdd vdd sg13_lv_pmos w=256u l=0.6u ng=16 as=61.44p ad=61.44p ps=256.5u pd=256.5u  $ 32x bias replica
xm8 yp cmc vdd vdd sg13_lv_pmos w=256u l=0.6u ng=16 as=61.44p ad=61.44p ps=256.5u pd=256.5u  $ matches xm7

* wire loads
xcw1 outp vss cparasitic c=10f
xcw2 outn vss cparasitic c=10f
xcw3 inp vss cparasitic c=5f
xcw4 inn vss cparasitic c=5f
xcw5 cmc vss cparasitic c=5f
.ends ota_front
