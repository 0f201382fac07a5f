* Back MDAC, stages 4 to 6
.subckt mdac_back vinp vinn otap otan cfp cfn cmo cmc vrefp vrefn vcm vcmi vlp vln
+ vbp vtail vcn vcp ps psb pse pseb pa pab sin ahi alo amid alvp alvn bmid blvp blvn vdd vss

* amplifier, tp holds the vinp charge and drives the inverting input
xota tn tp otap otan cmc vtail vcn vcp vdd vss ota_back

* sampling capacitors, 1 units a half, top plate on PLUS
xcap1 tp bap cap_cmim w=7.02u l=7.02u  $ unit 75 fF
xcbp1 tp bbp cap_cmim w=7.02u l=7.02u  $ unit 75 fF
xcan1 tn ban cap_cmim w=7.02u l=7.02u  $ unit 75 fF
xcbn1 tn bbn cap_cmim w=7.02u l=7.02u  $ unit 75 fF

* feedback capacitors, 1 units, gain of two
xcfp1 tp cfp cap_cmim w=7.02u l=7.02u  $ Cf = Cs/2
xcfn1 tn cfn cap_cmim w=7.02u l=7.02u  $ Cf = Cs/2

* input sampling, one driver a side
xbsp vinp gsp sin vdd vss switch_bootstrap
xbsn vinn gsn sin vdd vss switch_bootstrap
xmsap bap gsp vinp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ tau near 60 ps on half a
xmsbp bbp gsp vinp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ matches xmsap
xmsan ban gsn vinn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ matches xmsap
xmsbn bbn gsn vinn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ matches xmsap

* top plates to vcmi on the early phase
* These gates take pse itself, not a bootstrap driver, because a driver draws
* its boost charge from vin and would pull the high-impedance vcmi down.
xmtp tp pse vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ vcmi is at most 0.4 V, gate at vdd
xmtn tn pse vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ matches xmtp

* outputs to vcm
xbps vcm gps ps vdd vss switch_bootstrap
xmop otap gps vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ resets the load within the phase
xmon otan gps vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ matches xmop

* common-mode feedback, sense capacitors reset to vbp
* xmcm takes its gate from the output reset driver, because a driver of its own
* would draw its boost charge from vbp. gps reaches about vcm + 0.88 vdd, so Vgs
* stays below vdd while vbp is above 0.47 V.
* xckick lifts cmo by about 50 mV when pa rises, because ota_back needs cmc
* well above vbp to hold its outputs at vcm.
xmcm cmo gps vbp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ moves little charge once settled
xckick cmo pa cap_cmim w=4.9u l=4.9u  $ 36 fF
xccp1 otap cmo cap_cmim w=7.02u l=7.02u  $ 2 units a side, k near 0.4 against 0.45 pF of load gates
xccp2 otap cmo cap_cmim w=7.02u l=7.02u
xccn1 otan cmo cap_cmim w=7.02u l=7.02u
xccn2 otan cmo cap_cmim w=7.02u l=7.02u

* half a DAC
xbahp vrefp gahp ahi vdd vss switch_bootstrap
xbahn vrefn gahn ahi vdd vss switch_bootstrap
xmahp bap gahp vrefp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ bottom plate well under tau
xmahn ban gahn vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ same as xmahp
xbalp vrefn galp alo vdd vss switch_bootstrap
xbaln vrefp galn alo vdd vss switch_bootstrap
xmalp bap galp vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ same as xmahp
xmaln ban galn vrefp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ same as xmahp
xbavpp vlp gavpp alvp vdd vss switch_bootstrap
xbavpn vln gavpn alvp vdd vss switch_bootstrap
xmavpp bap gavpp vlp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ same as xmahp
xmavpn ban gavpn vln vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ same as xmahp
xbavnp vln gavnp alvn vdd vss switch_bootstrap
xbavnn vlp gavnn alvn vdd vss switch_bootstrap
xmavnp bap gavnp vln vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ same as xmahp
xmavnn ban gavnn vlp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ same as xmahp
xbam vcm gam amid vdd vss switch_bootstrap
xmamp bap gam vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ same as xmahp
xmamn ban gam vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ same as xmahp

* half b DAC
xbbvpp vlp gbvpp blvp vdd vss switch_bootstrap
xbbvpn vln gbvpn blvp vdd vss switch_bootstrap
xmbvpp bbp gbvpp vlp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ same as xmahp
xmbvpn bbn gbvpn vln vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ same as xmahp
xbbvnp vln gbvnp blvn vdd vss switch_bootstrap
xbbvnn vlp gbvnn blvn vdd vss switch_bootstrap
xmbvnp bbp gbvnp vln vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ same as xmahp
xmbvnn bbn gbvnn vlp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ same as xmahp
xbbm vcm gbm bmid vdd vss switch_bootstrap
xmbmp bbp gbm vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ same as xmahp
xmbmn bbn gbm vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u  $ same as xmahp

* wire loads
xcw1 tp vss cparasitic c=5f
xcw2 tn vss cparasitic c=5f
xcw3 bap vss cparasitic c=6f
xcw4 bbp vss cparasitic c=6f
xcw5 ban vss cparasitic c=6f
xcw6 bbn vss cparasitic c=6f
xcw7 otap vss cparasitic c=8f
xcw8 otan vss cparasitic c=8f
xcw9 cmo vss cparasitic c=2f
.ends mdac_back
