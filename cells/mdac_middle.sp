* Middle MDAC, stage 3
.subckt mdac_middle vinp vinn otap otan cfp cfn cmo cmc vrefp vrefn vcm vcmi vlp vln
+ vbp vtail vcn vcp ps psb pse pseb pa pab sin ahi ahib alo alob amid alvp alvpb alvn alvnb bmid blvp blvpb blvn blvnb vdd vss

* amplifier, tp holds the vinp charge and drives the inverting input
xota tn tp otap otan cmc vbp vcn vcp vdd vss ota_middle

* sampling capacitors, 3 units of 75 fF a half, top plate on PLUS
xcap1 tp bap cap_cmim w=7.02u l=7.02u
xcap2 tp bap cap_cmim w=7.02u l=7.02u
xcap3 tp bap cap_cmim w=7.02u l=7.02u
xcbp1 tp bbp cap_cmim w=7.02u l=7.02u
xcbp2 tp bbp cap_cmim w=7.02u l=7.02u
xcbp3 tp bbp cap_cmim w=7.02u l=7.02u
xcan1 tn ban cap_cmim w=7.02u l=7.02u
xcan2 tn ban cap_cmim w=7.02u l=7.02u
xcan3 tn ban cap_cmim w=7.02u l=7.02u
xcbn1 tn bbn cap_cmim w=7.02u l=7.02u
xcbn2 tn bbn cap_cmim w=7.02u l=7.02u
xcbn3 tn bbn cap_cmim w=7.02u l=7.02u

* feedback capacitors, Cf = Cs/2
xcfp1 tp cfp cap_cmim w=7.02u l=7.02u
xcfp2 tp cfp cap_cmim w=7.02u l=7.02u
xcfp3 tp cfp cap_cmim w=7.02u l=7.02u
xcfn1 tn cfn cap_cmim w=7.02u l=7.02u
xcfn2 tn cfn cap_cmim w=7.02u l=7.02u
xcfn3 tn cfn cap_cmim w=7.02u l=7.02u

* input sampling, one driver a side
xbsp vinp gsp sin vdd vss switch_bootstrap
xbsn vinn gsn sin vdd vss switch_bootstrap
xmsap bap gsp vinp vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u
xmsbp bbp gsp vinp vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u
xmsan ban gsn vinn vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u
xmsbn bbn gsn vinn vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u

* top plates to vcmi on the early phase, 0.3 ns with the whole top plate at ss_cold
xmtp tp pse vcmi vss sg13_lv_nmos w=12u l=0.13u ng=2 as=3.48p ad=3.48p ps=12.58u pd=12.58u
xmtn tn pse vcmi vss sg13_lv_nmos w=12u l=0.13u ng=2 as=3.48p ad=3.48p ps=12.58u pd=12.58u
* Half-size dummies on pseb take back the channel charge that the reset
* switches leave on the top plates, because that charge lifts the output
* common mode by the top-plate to Cf ratio.
xmdp tp pseb tp vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u
xmdn tn pseb tn vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u

* outputs to vcm
xbps vcm gps ps vdd vss switch_bootstrap
xmop otap gps vcm vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u
xmon otan gps vcm vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u

* half a, references on plain switches
xmahp bap ahib vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u
xmahn ban ahi vrefn vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u
xmalp bap alo vrefn vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u
xmaln ban alob vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u
xbam vcm gam amid vdd vss switch_bootstrap
xmamp bap gam vcm vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u
xmamn ban gam vcm vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u

* half a, level bus, NMOS on vln and PMOS on vlp for 1 ns with the half at ss_cold
xmavpp bap alvpb vlp vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=12.58u pd=12.58u
xmavpn ban alvp vln vss sg13_lv_nmos w=18u l=0.13u ng=2 as=5.22p ad=5.22p ps=18.58u pd=18.58u
xmavnp bap alvn vln vss sg13_lv_nmos w=18u l=0.13u ng=2 as=5.22p ad=5.22p ps=18.58u pd=18.58u
xmavnn ban alvnb vlp vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=12.58u pd=12.58u

* half b
xbbm vcm gbm bmid vdd vss switch_bootstrap
xmbmp bbp gbm vcm vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u
xmbmn bbn gbm vcm vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=6.58u pd=6.58u
xmbvpp bbp blvpb vlp vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=12.58u pd=12.58u
xmbvpn bbn blvp vln vss sg13_lv_nmos w=18u l=0.13u ng=2 as=5.22p ad=5.22p ps=18.58u pd=18.58u
xmbvnp bbp blvn vln vss sg13_lv_nmos w=18u l=0.13u ng=2 as=5.22p ad=5.22p ps=18.58u pd=18.58u
xmbvnn bbn blvnb vlp vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=12.58u pd=12.58u

* common-mode sense, one unit a side
* cms is reset to vcm through the output reset driver while the outputs
* themselves are reset to vcm, so the sense capacitors hold exactly zero and cms
* follows the output common mode while amplifying. Refresh capacitors charged
* to zero would do the same with an offset of their switches' charge.
xccp otap cms cap_cmim w=7.02u l=7.02u
xccn otan cms cap_cmim w=7.02u l=7.02u
xmcs cms gps vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=1.58u pd=1.58u  $ leaves about 3 mV on cms

* error amplifier, cms against vcm, integrates onto the load gates
* It sees no error while the outputs are reset, so cmc holds its value from one
* amplification phase to the next. The source resistor sets its transconductance
* near 18 uS, scaled from stage 1's to the control gates of this stage, and keeps
* it linear over the whole error range.
xe1 ed cms es1 vss sg13_lv_nmos w=8u l=1u ng=1 as=1.92p ad=1.92p ps=8.5u pd=8.5u  $ weak inversion, 1.4 mV sigma offset, gate small against Cc
xe2 cmo vcm es2 vss sg13_lv_nmos w=8u l=1u ng=1 as=1.92p ad=1.92p ps=8.5u pd=8.5u
xer es1 es2 vss rhigh w=0.5u l=30u  $ about 97 kohm
xe3 ed ed vdd vdd sg13_lv_pmos w=16.8u l=1.2u ng=1 as=4.03p ad=4.03p ps=17.3u pd=17.3u  $ load density, rests near vbp
xe4 cmo ed vdd vdd sg13_lv_pmos w=16.8u l=1.2u ng=1 as=4.03p ad=4.03p ps=17.3u pd=17.3u
xe5 es1 vtail vss vss sg13_lv_nmos w=4u l=4u ng=1 as=0.96p ad=0.96p ps=4.5u pd=4.5u  $ 5 uA a side, large for matching
xe6 es2 vtail vss vss sg13_lv_nmos w=4u l=4u ng=1 as=0.96p ad=0.96p ps=4.5u pd=4.5u

* wire loads
xcw1 tp vss cparasitic c=12f
xcw2 tn vss cparasitic c=12f
xcw3 bap vss cparasitic c=15f
xcw4 bbp vss cparasitic c=15f
xcw5 ban vss cparasitic c=15f
xcw6 bbn vss cparasitic c=15f
xcw7 otap vss cparasitic c=15f
xcw8 otan vss cparasitic c=15f
xcw9 cms vss cparasitic c=3f
.ends mdac_middle
