* OTA bias generator
.subckt bias ibias vtail vcn vcp vbp vcmi vdd vss

* reference diode and sinks
xm1 ibias vtail vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.48p ad=0.48p ps=4.96u pd=4.96u  $ 10 uA, long L for matching
xm2 vbp vtail vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.24p ad=0.24p ps=2.48u pd=2.48u  $ 5 uA into the load replica
xm3 vcp vtail vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.24p ad=0.24p ps=2.48u pd=2.48u  $ 5 uA into the vcp stack
xr1 ibias vtail vss rppd w=0.5u l=2u  $ joins the reference diode to its gate net

* PMOS load replica, cascoded so its Vsd matches the OTA
xm4 loadx vbp vdd vdd sg13_lv_pmos w=8u l=0.6u ng=1 as=1.92p ad=1.92p ps=8.5u pd=8.5u  $ 1/32 of ota_front load
xm5 vbp vcp loadx vdd sg13_lv_pmos w=6u l=0.4u ng=1 as=1.44p ad=1.44p ps=6.5u pd=6.5u  $ 1/32 of ota_front cascode

* PMOS cascode gate
xm6 vcpy vcp vdd vdd sg13_lv_pmos w=1.4u l=0.5u ng=1 as=0.34p ad=0.34p ps=1.9u pd=1.9u  $ weak device, sets load Vsd near 0.15 V
xm7 vcp vcp vcpy vdd sg13_lv_pmos w=6u l=0.4u ng=1 as=1.44p ad=1.44p ps=6.5u pd=6.5u  $ cascode replica

* input common mode, replica of the input pair
xm8 vcmi vbp vdd vdd sg13_lv_pmos w=8u l=0.6u ng=1 as=1.92p ad=1.92p ps=8.5u pd=8.5u  $ 5 uA source
xm9 vcmi vcn inx vss sg13_lv_nmos w=6u l=0.6u ng=1 as=1.44p ad=1.44p ps=6.5u pd=6.5u  $ cascode replica
xm10 inx vcmi vss vss sg13_lv_nmos w=4.1u l=0.6u ng=1 as=0.98p ad=0.98p ps=4.6u pd=4.6u  $ sets 156 uA a side in ota_front at tt

* NMOS cascode gate
xm11 vcn vbp vdd vdd sg13_lv_pmos w=8u l=0.6u ng=1 as=1.92p ad=1.92p ps=8.5u pd=8.5u  $ 5 uA source
xm12 vcn vcn vcny vss sg13_lv_nmos w=6u l=0.6u ng=1 as=1.44p ad=1.44p ps=6.5u pd=6.5u  $ cascode replica
xm13 vcny vcn vss vss sg13_lv_nmos w=1u l=0.8u ng=1 as=0.24p ad=0.24p ps=1.5u pd=1.5u  $ weak device, sets input Vds near 0.2 V

* input common mode decoupling
xc1 vcmi vss cap_cmim w=45u l=45u  $ 3 pF against top-plate reset kicks

* wire loads
xcw1 vcmi vss cparasitic c=10f
xcw2 vcn vss cparasitic c=5f
xcw3 vcp vss cparasitic c=5f
xcw4 vbp vss cparasitic c=5f
xcw5 vtail vss cparasitic c=2f
.ends bias
