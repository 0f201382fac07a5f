* Middle telescopic OTA
.subckt ota_middle inp inn outp outn cmc vtail vcn vcp vdd vss

* input pair, tail-less, so vtail is not used
xm1 xp inp vss vss sg13_lv_nmos w=27u l=0.6u ng=2 as=6.48p ad=6.48p ps=27.5u pd=27.5u  $ 67 uA a side at tt
xm2 xn inn vss vss sg13_lv_nmos w=27u l=0.6u ng=2 as=6.48p ad=6.48p ps=27.5u pd=27.5u  $ matches xm1

* NMOS cascodes
xm3 outn vcn xp vss sg13_lv_nmos w=86.4u l=0.6u ng=8 as=20.74p ad=20.74p ps=86.9u pd=86.9u  $ 14.4x bias replica
xm4 outp vcn xn vss sg13_lv_nmos w=86.4u l=0.6u ng=8 as=20.74p ad=20.74p ps=86.9u pd=86.9u  $ matches xm3

* PMOS cascodes
xm5 outn vcp yn vdd sg13_lv_pmos w=86.4u l=0.4u ng=8 as=20.74p ad=20.74p ps=86.9u pd=86.9u  $ weak inversion, small Vsd at 1.08 V
xm6 outp vcp yp vdd sg13_lv_pmos w=86.4u l=0.4u ng=8 as=20.74p ad=20.74p ps=86.9u pd=86.9u  $ matches xm5

* PMOS loads, gates are the common-mode control
xm7 yn cmc vdd vdd sg13_lv_pmos w=115.2u l=0.6u ng=8 as=27.65p ad=27.65p ps=115.7u pd=115.7u  $ 14.4x bias replica
xm8 yp cmc vdd vdd sg13_lv_pmos w=115.2u l=0.6u ng=8 as=27.65p ad=27.65p ps=115.7u pd=115.7u  $ matches xm7

* wire loads
xcw1 outp vss cparasitic c=7f
xcw2 outn vss cparasitic c=7f
xcw3 inp vss cparasitic c=3f
xcw4 inn vss cparasitic c=3f
xcw5 cmc vss cparasitic c=3f
.ends ota_middle
