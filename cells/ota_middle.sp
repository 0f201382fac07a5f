* Middle telescopic OTA
.subckt ota_middle inp inn outp outn cmc vbp vcn vcp vdd vss

* input pair, tail-less
xm1 xp inp vss vss sg13_lv_nmos w=25u l=0.3u ng=5 as=6p ad=6p ps=25.5u pd=25.5u  $ 62.5 uA a side at tt, 5 fingers of the vcmi replica
xm2 xn inn vss vss sg13_lv_nmos w=25u l=0.3u ng=5 as=6p ad=6p ps=25.5u pd=25.5u

* NMOS cascodes
xm3 outn vcn xp vss sg13_lv_nmos w=80u l=0.6u ng=5 as=19.2p ad=19.2p ps=80.5u pd=80.5u
xm4 outp vcn xn vss sg13_lv_nmos w=80u l=0.6u ng=5 as=19.2p ad=19.2p ps=80.5u pd=80.5u

* PMOS cascodes
xm5 outn vcp yn vdd sg13_lv_pmos w=160u l=0.4u ng=10 as=38.4p ad=38.4p ps=160.5u pd=160.5u  $ weak inversion, small Vsd at 1.08 V
xm6 outp vcp yp vdd sg13_lv_pmos w=160u l=0.4u ng=10 as=38.4p ad=38.4p ps=160.5u pd=160.5u

* PMOS loads on the replica bias
xm7 yn vbp vdd vdd sg13_lv_pmos w=63u l=0.6u ng=3 as=15.12p ad=15.12p ps=63.5u pd=63.5u
xm8 yp vbp vdd vdd sg13_lv_pmos w=63u l=0.6u ng=3 as=15.12p ad=15.12p ps=63.5u pd=63.5u

* PMOS loads on the common-mode control
xm9 yn cmc vdd vdd sg13_lv_pmos w=42u l=0.6u ng=2 as=10.08p ad=10.08p ps=42.5u pd=42.5u
xm10 yp cmc vdd vdd sg13_lv_pmos w=42u l=0.6u ng=2 as=10.08p ad=10.08p ps=42.5u pd=42.5u

* wire loads
xcw1 outp vss cparasitic c=7f
xcw2 outn vss cparasitic c=7f
xcw3 inp vss cparasitic c=3f
xcw4 inn vss cparasitic c=3f
xcw5 cmc vss cparasitic c=3f
.ends ota_middle
