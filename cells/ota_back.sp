* Back telescopic OTA
.subckt ota_back inp inn outp outn cmc vtail vcn vcp vdd vss

* input pair, tail-less, so vtail is not used
xm1 xp inp vss vss sg13_lv_nmos w=13.5u l=0.6u ng=2 as=3.24p ad=3.24p ps=14u pd=14u  $ 26 uA a side at tt, narrow fingers
xm2 xn inn vss vss sg13_lv_nmos w=13.5u l=0.6u ng=2 as=3.24p ad=3.24p ps=14u pd=14u  $ matches xm1

* NMOS cascodes
xm3 outn vcn xp vss sg13_lv_nmos w=43.2u l=0.6u ng=4 as=10.37p ad=10.37p ps=43.7u pd=43.7u  $ 7.2x bias replica
xm4 outp vcn xn vss sg13_lv_nmos w=43.2u l=0.6u ng=4 as=10.37p ad=10.37p ps=43.7u pd=43.7u  $ matches xm3

* PMOS cascodes
xm5 outn vcp yn vdd sg13_lv_pmos w=43.2u l=0.4u ng=4 as=10.37p ad=10.37p ps=43.7u pd=43.7u  $ weak inversion, small Vsd at 1.08 V
xm6 outp vcp yp vdd sg13_lv_pmos w=43.2u l=0.4u ng=4 as=10.37p ad=10.37p ps=43.7u pd=43.7u  $ matches xm5

* PMOS loads, gates are the common-mode control
xm7 yn cmc vdd vdd sg13_lv_pmos w=57.6u l=0.6u ng=4 as=13.82p ad=13.82p ps=58.1u pd=58.1u  $ 7.2x bias replica
xm8 yp cmc vdd vdd sg13_lv_pmos w=57.6u l=0.6u ng=4 as=13.82p ad=13.82p ps=58.1u pd=58.1u  $ matches xm7

* wire loads
xcw1 outp vss cparasitic c=3f
xcw2 outn vss cparasitic c=3f
xcw3 inp vss cparasitic c=2f
xcw4 inn vss cparasitic c=2f
xcw5 cmc vss cparasitic c=2f
.ends ota_back
