* Back telescopic OTA
.subckt ota_back inp inn outp outn cmc vbp vcn vcp vdd vss

* input pair, tail-less
xm1 xp inp vss vss sg13_lv_nmos w=15u l=0.3u ng=3 as=3.6p ad=3.6p ps=15.5u pd=15.5u  $ 37.5 uA a side at tt, 3 fingers of the vcmi replica
xm2 xn inn vss vss sg13_lv_nmos w=15u l=0.3u ng=3 as=3.6p ad=3.6p ps=15.5u pd=15.5u

* NMOS cascodes
xm3 outn vcn xp vss sg13_lv_nmos w=48u l=0.6u ng=3 as=11.52p ad=11.52p ps=48.5u pd=48.5u
xm4 outp vcn xn vss sg13_lv_nmos w=48u l=0.6u ng=3 as=11.52p ad=11.52p ps=48.5u pd=48.5u

* PMOS cascodes
xm5 outn vcp yn vdd sg13_lv_pmos w=96u l=0.4u ng=6 as=23.04p ad=23.04p ps=96.5u pd=96.5u  $ weak inversion, small Vsd at 1.08 V
xm6 outp vcp yp vdd sg13_lv_pmos w=96u l=0.4u ng=6 as=23.04p ad=23.04p ps=96.5u pd=96.5u

* PMOS loads on the replica bias
xm7 yn vbp vdd vdd sg13_lv_pmos w=21u l=0.6u ng=1 as=5.04p ad=5.04p ps=21.5u pd=21.5u
xm8 yp vbp vdd vdd sg13_lv_pmos w=21u l=0.6u ng=1 as=5.04p ad=5.04p ps=21.5u pd=21.5u

* PMOS loads on the common-mode control
xm9 yn cmc vdd vdd sg13_lv_pmos w=42u l=0.6u ng=2 as=10.08p ad=10.08p ps=42.5u pd=42.5u
xm10 yp cmc vdd vdd sg13_lv_pmos w=42u l=0.6u ng=2 as=10.08p ad=10.08p ps=42.5u pd=42.5u

* wire loads
xcw1 outp vss cparasitic c=3f
xcw2 outn vss cparasitic c=3f
xcw3 inp vss cparasitic c=2f
xcw4 inn vss cparasitic c=2f
xcw5 cmc vss cparasitic c=2f
.ends ota_back
