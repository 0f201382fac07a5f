* OTA bias generator
.subckt bias ibias vtail vcn vcp vbp vcmi vcm vdd vss

* reference diode and NMOS sinks
xm1 ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.5u pd=2.5u  $ 10 uA, long L for matching
xm2 vpm ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.24p ad=0.24p ps=1.5u pd=1.5u  $ 5 uA into the PMOS mirror
xm3 vcp ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.24p ad=0.24p ps=1.5u pd=1.5u  $ 5 uA into the vcp stack
xm4 stail ibias vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.2p ad=1.2p ps=5.5u pd=5.5u  $ 25 uA, servo tail

* PMOS mirror
xm5 vpm vpm vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=0.96p ad=0.96p ps=4.5u pd=4.5u
xm6 vcmi vpm vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.4p ad=2.4p ps=10.5u pd=10.5u  $ 12.5 uA into the input replica
xm7 vcn vpm vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=0.96p ad=0.96p ps=4.5u pd=4.5u  $ 5 uA into the vcn stack
xm8 vtail vpm vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=1.92p ad=1.92p ps=8.5u pd=8.5u  $ 10 uA into the tail diode

* tail gate of the CMFB amplifiers, 10 uA for 2 um
xm9 vtail vtail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=2.5u pd=2.5u

* input common mode, one finger of the OTA input devices
xm10 vcmi vcn inx vss sg13_lv_nmos w=16u l=0.6u ng=1 as=3.84p ad=3.84p ps=16.5u pd=16.5u  $ one cascode finger
xm11 inx vcmi vss vss sg13_lv_nmos w=5u l=0.3u ng=1 as=1.2p ad=1.2p ps=5.5u pd=5.5u  $ one input finger at 12.5 uA

* NMOS cascode gate
xm12 vcn vcn vcny vss sg13_lv_nmos w=6u l=0.6u ng=1 as=1.44p ad=1.44p ps=6.5u pd=6.5u  $ cascode replica
xm13 vcny vcn vss vss sg13_lv_nmos w=1u l=0.8u ng=1 as=0.24p ad=0.24p ps=1.5u pd=1.5u  $ weak device, sets input Vds near 0.2 V

* PMOS cascode gate
xm14 vcpy vcp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.48p ad=0.48p ps=2.5u pd=2.5u  $ weak device, sets load Vsd near 0.13 V at 85 C
xm15 vcp vcp vcpy vdd sg13_lv_pmos w=12u l=0.4u ng=2 as=2.88p ad=2.88p ps=12.5u pd=12.5u  $ cascode replica

* replica half-OTA, one input finger with its share of each OTA device
xr1 rx vcmi vss vss sg13_lv_nmos w=5u l=0.3u ng=1 as=1.2p ad=1.2p ps=5.5u pd=5.5u
xr2 rep vcn rx vss sg13_lv_nmos w=16u l=0.6u ng=1 as=3.84p ad=3.84p ps=16.5u pd=16.5u
xr3 rep vcp ry vdd sg13_lv_pmos w=32u l=0.4u ng=2 as=7.68p ad=7.68p ps=32.5u pd=32.5u
xr4 ry vbp vdd vdd sg13_lv_pmos w=21u l=0.6u ng=1 as=5.04p ad=5.04p ps=21.5u pd=21.5u
* The resistor makes rep the fast node of the servo loop. It carries no current once rep sits at vcm.
xrr rep vcm vss rhigh w=0.5u l=11u  $ about 36 kohm

* vcm filtered for the servo input, because every switch to vcm kicks it at each phase edge
xrf vcm vcmf vss rhigh w=0.5u l=30u  $ about 90 kohm
xcf vcmf vss cap_cmim w=26u l=26u  $ 1 pF, 90 ns

* servo amplifier, rep against vcm, drives vbp
xa1 sa rep stail vss sg13_lv_nmos w=16u l=0.5u ng=1 as=3.84p ad=3.84p ps=16.5u pd=16.5u  $ weak inversion for gm
xa2 vbp vcmf stail vss sg13_lv_nmos w=16u l=0.5u ng=1 as=3.84p ad=3.84p ps=16.5u pd=16.5u
xa3 say sa vdd vdd sg13_lv_pmos w=21u l=0.6u ng=1 as=5.04p ad=5.04p ps=21.5u pd=21.5u  $ one load finger
xa4 sa vcp say vdd sg13_lv_pmos w=32u l=0.4u ng=2 as=7.68p ad=7.68p ps=32.5u pd=32.5u  $ two cascode fingers
* A load finger and two cascode fingers, diode-connected, give vbp for the 12.5 uA
* of one input finger, so the servo corrects only what the replica adds.
xa5 vby vbp vdd vdd sg13_lv_pmos w=21u l=0.6u ng=1 as=5.04p ad=5.04p ps=21.5u pd=21.5u
xa6 vbp vcp vby vdd sg13_lv_pmos w=32u l=0.4u ng=2 as=7.68p ad=7.68p ps=32.5u pd=32.5u

* decoupling
xc1 vcmi vss cap_cmim w=116u l=116u  $ 20 pF, because each top-plate reset dumps a few fC on vcmi
xc2 vtail vss cap_cmim w=20u l=20u  $ 0.6 pF against tail kicks of six amplifiers
xc3 vbp vss cap_cmim w=80u l=80u  $ 10 pF, because a few mV on vbp move every output common mode

* wire loads
xcw1 vcmi vss cparasitic c=10f
xcw2 vcn vss cparasitic c=5f
xcw3 vcp vss cparasitic c=5f
xcw4 vbp vss cparasitic c=20f
xcw5 vtail vss cparasitic c=5f
xcw6 rep vss cparasitic c=5f
.ends bias
