MDAC loop margins in amplification
* Each MDAC amplifies with decision 0, its loops opened at its own ports: the
* differential and output common-mode loops between otap/otan and cfp/cfn, the
* CMFB loop between cmo and cmc. Loop gain combines voltage and current injection.
* Nodes without a DC path in amplification are held through 1 Mohm, which is
* open well below the unity-gain frequencies: the top plates at the outputs
* shifted by vcmi - vcm, and the boost capacitor of every bootstrap driver that
* is on at vin + vdd. cmo, whose reset switch is off in amplification, is held
* at vbp in the same way.

* supplies and references
vdd vdd 0 {vdd}
vrp rp 0 0.8
vrn rn 0 0.4
vcmr cmr 0 0.6
vlpr lpr 0 0.7
vlnr lnr 0 0.5
rvrefp rp vrefp 10
rvrefn rn vrefn 10
rvcm cmr vcm 10
rvlp lpr vlp 10
rvln lnr vln 10
xdrp vrefp 0 cap_cmim w=115u l=115u
xdrn vrefn 0 cap_cmim w=115u l=115u
xdcm vcm 0 cap_cmim w=115u l=115u

* comparator thresholds
vt20 t20 0 0.65
vt12 t12 0 0.55

* flash taps, ladder values
vt2f f2 0 0.425
vt4f f4 0 0.45
vt6f f6 0 0.475
vt8f f8 0 0.5
vt10f f10 0 0.525
vt12f f12 0 0.55
vt14f f14 0 0.575
vt16f f16 0 0.6
vt18f f18 0 0.625
vt20f f20 0 0.65
vt22f f22 0 0.675
vt24f f24 0 0.7
vt26f f26 0 0.725
vt28f f28 0 0.75
vt30f f30 0 0.775

* stage 1: mdac_front driving mdac_front and two comparators
iref_stage1 vdd ib_stage1 10u
xbias_stage1 ib_stage1 vtail_stage1 vcn_stage1 vcp_stage1 vbp_stage1 vcmi_stage1 vdd 0 bias
xdut_stage1 in_stage1 in_stage1 op_stage1 on_stage1 fp_stage1 fn_stage1 cmo_stage1 cmc_stage1 vrefp vrefn vcm vcmi_stage1 vlp vln vbp_stage1 vtail_stage1 vcn_stage1 vcp_stage1
+ 0 vdd 0 vdd vdd 0 0 0 0 vdd 0 0 vdd 0 0 vdd 0 mdac_front
vin_stage1 in_stage1 0 0.6
vdp_stage1 fp_stage1 op_stage1 dc 0 ac 0
vdn_stage1 fn_stage1 on_stage1 dc 0 ac 0
idp_stage1 0 fp_stage1 dc 0 ac 0
idn_stage1 0 fn_stage1 dc 0 ac 0
vcl_stage1 cmc_stage1 cmo_stage1 dc 0 ac 0
icl_stage1 0 cmc_stage1 dc 0 ac 0
rcmo_stage1 cmo_stage1 vbp_stage1 1e6
etp_stage1 tpd_stage1 0 vol='v(op_stage1) - v(vcm) + v(vcmi_stage1)'
etn_stage1 tnd_stage1 0 vol='v(on_stage1) - v(vcm) + v(vcmi_stage1)'
rtp_stage1 xdut_stage1.tp tpd_stage1 1e6
rtn_stage1 xdut_stage1.tn tnd_stage1 1e6
exbam_stage1 hxbam_stage1 0 vol='v(vcm) + v(vdd)'
rxbam_stage1 xdut_stage1.xbam.ct hxbam_stage1 1e6
exbbm_stage1 hxbbm_stage1 0 vol='v(vcm) + v(vdd)'
rxbbm_stage1 xdut_stage1.xbbm.ct hxbbm_stage1 1e6
xload_stage1 op_stage1 on_stage1 lop_stage1 lon_stage1 lop_stage1 lon_stage1 lcm_stage1 lcm_stage1 vrefp vrefn vcm vcmi_stage1 vlp vln vbp_stage1 vtail_stage1 vcn_stage1 vcp_stage1
+ vdd 0 vdd 0 0 vdd vdd 0 0 0 0 0 0 0 0 vdd 0 mdac_front
exbsp_stage1 lxbsp_stage1 0 vol='v(op_stage1) + v(vdd)'
rlxbsp_stage1 xload_stage1.xbsp.ct lxbsp_stage1 1e6
exbsn_stage1 lxbsn_stage1 0 vol='v(on_stage1) + v(vdd)'
rlxbsn_stage1 xload_stage1.xbsn.ct lxbsn_stage1 1e6
exbps_stage1 lxbps_stage1 0 vol='v(vcm) + v(vdd)'
rlxbps_stage1 xload_stage1.xbps.ct lxbps_stage1 1e6
xch_stage1 op_stage1 on_stage1 t20 t12 0 qh_stage1 qhb_stage1 vdd 0 comparator_stage
xcl_stage1 op_stage1 on_stage1 t12 t20 0 ql_stage1 qlb_stage1 vdd 0 comparator_stage

* stage 2: mdac_front driving mdac_middle and two comparators
iref_stage2 vdd ib_stage2 10u
xbias_stage2 ib_stage2 vtail_stage2 vcn_stage2 vcp_stage2 vbp_stage2 vcmi_stage2 vdd 0 bias
xdut_stage2 in_stage2 in_stage2 op_stage2 on_stage2 fp_stage2 fn_stage2 cmo_stage2 cmc_stage2 vrefp vrefn vcm vcmi_stage2 vlp vln vbp_stage2 vtail_stage2 vcn_stage2 vcp_stage2
+ 0 vdd 0 vdd vdd 0 0 0 0 vdd 0 0 vdd 0 0 vdd 0 mdac_front
vin_stage2 in_stage2 0 0.6
vdp_stage2 fp_stage2 op_stage2 dc 0 ac 0
vdn_stage2 fn_stage2 on_stage2 dc 0 ac 0
idp_stage2 0 fp_stage2 dc 0 ac 0
idn_stage2 0 fn_stage2 dc 0 ac 0
vcl_stage2 cmc_stage2 cmo_stage2 dc 0 ac 0
icl_stage2 0 cmc_stage2 dc 0 ac 0
rcmo_stage2 cmo_stage2 vbp_stage2 1e6
etp_stage2 tpd_stage2 0 vol='v(op_stage2) - v(vcm) + v(vcmi_stage2)'
etn_stage2 tnd_stage2 0 vol='v(on_stage2) - v(vcm) + v(vcmi_stage2)'
rtp_stage2 xdut_stage2.tp tpd_stage2 1e6
rtn_stage2 xdut_stage2.tn tnd_stage2 1e6
exbam_stage2 hxbam_stage2 0 vol='v(vcm) + v(vdd)'
rxbam_stage2 xdut_stage2.xbam.ct hxbam_stage2 1e6
exbbm_stage2 hxbbm_stage2 0 vol='v(vcm) + v(vdd)'
rxbbm_stage2 xdut_stage2.xbbm.ct hxbbm_stage2 1e6
xload_stage2 op_stage2 on_stage2 lop_stage2 lon_stage2 lop_stage2 lon_stage2 lcm_stage2 lcm_stage2 vrefp vrefn vcm vcmi_stage2 vlp vln vbp_stage2 vtail_stage2 vcn_stage2 vcp_stage2
+ vdd 0 vdd 0 0 vdd vdd 0 0 0 0 0 0 0 0 vdd 0 mdac_middle
exbsp_stage2 lxbsp_stage2 0 vol='v(op_stage2) + v(vdd)'
rlxbsp_stage2 xload_stage2.xbsp.ct lxbsp_stage2 1e6
exbsn_stage2 lxbsn_stage2 0 vol='v(on_stage2) + v(vdd)'
rlxbsn_stage2 xload_stage2.xbsn.ct lxbsn_stage2 1e6
exbps_stage2 lxbps_stage2 0 vol='v(vcm) + v(vdd)'
rlxbps_stage2 xload_stage2.xbps.ct lxbps_stage2 1e6
xch_stage2 op_stage2 on_stage2 t20 t12 0 qh_stage2 qhb_stage2 vdd 0 comparator_stage
xcl_stage2 op_stage2 on_stage2 t12 t20 0 ql_stage2 qlb_stage2 vdd 0 comparator_stage

* stage 3: mdac_middle driving mdac_back and two comparators
iref_stage3 vdd ib_stage3 10u
xbias_stage3 ib_stage3 vtail_stage3 vcn_stage3 vcp_stage3 vbp_stage3 vcmi_stage3 vdd 0 bias
xdut_stage3 in_stage3 in_stage3 op_stage3 on_stage3 fp_stage3 fn_stage3 cmo_stage3 cmc_stage3 vrefp vrefn vcm vcmi_stage3 vlp vln vbp_stage3 vtail_stage3 vcn_stage3 vcp_stage3
+ 0 vdd 0 vdd vdd 0 0 0 0 vdd 0 0 vdd 0 0 vdd 0 mdac_middle
vin_stage3 in_stage3 0 0.6
vdp_stage3 fp_stage3 op_stage3 dc 0 ac 0
vdn_stage3 fn_stage3 on_stage3 dc 0 ac 0
idp_stage3 0 fp_stage3 dc 0 ac 0
idn_stage3 0 fn_stage3 dc 0 ac 0
vcl_stage3 cmc_stage3 cmo_stage3 dc 0 ac 0
icl_stage3 0 cmc_stage3 dc 0 ac 0
rcmo_stage3 cmo_stage3 vbp_stage3 1e6
etp_stage3 tpd_stage3 0 vol='v(op_stage3) - v(vcm) + v(vcmi_stage3)'
etn_stage3 tnd_stage3 0 vol='v(on_stage3) - v(vcm) + v(vcmi_stage3)'
rtp_stage3 xdut_stage3.tp tpd_stage3 1e6
rtn_stage3 xdut_stage3.tn tnd_stage3 1e6
exbam_stage3 hxbam_stage3 0 vol='v(vcm) + v(vdd)'
rxbam_stage3 xdut_stage3.xbam.ct hxbam_stage3 1e6
exbbm_stage3 hxbbm_stage3 0 vol='v(vcm) + v(vdd)'
rxbbm_stage3 xdut_stage3.xbbm.ct hxbbm_stage3 1e6
xload_stage3 op_stage3 on_stage3 lop_stage3 lon_stage3 lop_stage3 lon_stage3 lcm_stage3 lcm_stage3 vrefp vrefn vcm vcmi_stage3 vlp vln vbp_stage3 vtail_stage3 vcn_stage3 vcp_stage3
+ vdd 0 vdd 0 0 vdd vdd 0 0 0 0 0 0 0 0 vdd 0 mdac_back
exbsp_stage3 lxbsp_stage3 0 vol='v(op_stage3) + v(vdd)'
rlxbsp_stage3 xload_stage3.xbsp.ct lxbsp_stage3 1e6
exbsn_stage3 lxbsn_stage3 0 vol='v(on_stage3) + v(vdd)'
rlxbsn_stage3 xload_stage3.xbsn.ct lxbsn_stage3 1e6
exbps_stage3 lxbps_stage3 0 vol='v(vcm) + v(vdd)'
rlxbps_stage3 xload_stage3.xbps.ct lxbps_stage3 1e6
xch_stage3 op_stage3 on_stage3 t20 t12 0 qh_stage3 qhb_stage3 vdd 0 comparator_stage
xcl_stage3 op_stage3 on_stage3 t12 t20 0 ql_stage3 qlb_stage3 vdd 0 comparator_stage

* stages 4 and 5: mdac_back driving mdac_back and two comparators
iref_stage4 vdd ib_stage4 10u
xbias_stage4 ib_stage4 vtail_stage4 vcn_stage4 vcp_stage4 vbp_stage4 vcmi_stage4 vdd 0 bias
xdut_stage4 in_stage4 in_stage4 op_stage4 on_stage4 fp_stage4 fn_stage4 cmo_stage4 cmc_stage4 vrefp vrefn vcm vcmi_stage4 vlp vln vbp_stage4 vtail_stage4 vcn_stage4 vcp_stage4
+ 0 vdd 0 vdd vdd 0 0 0 0 vdd 0 0 vdd 0 0 vdd 0 mdac_back
vin_stage4 in_stage4 0 0.6
vdp_stage4 fp_stage4 op_stage4 dc 0 ac 0
vdn_stage4 fn_stage4 on_stage4 dc 0 ac 0
idp_stage4 0 fp_stage4 dc 0 ac 0
idn_stage4 0 fn_stage4 dc 0 ac 0
vcl_stage4 cmc_stage4 cmo_stage4 dc 0 ac 0
icl_stage4 0 cmc_stage4 dc 0 ac 0
rcmo_stage4 cmo_stage4 vbp_stage4 1e6
etp_stage4 tpd_stage4 0 vol='v(op_stage4) - v(vcm) + v(vcmi_stage4)'
etn_stage4 tnd_stage4 0 vol='v(on_stage4) - v(vcm) + v(vcmi_stage4)'
rtp_stage4 xdut_stage4.tp tpd_stage4 1e6
rtn_stage4 xdut_stage4.tn tnd_stage4 1e6
exbam_stage4 hxbam_stage4 0 vol='v(vcm) + v(vdd)'
rxbam_stage4 xdut_stage4.xbam.ct hxbam_stage4 1e6
exbbm_stage4 hxbbm_stage4 0 vol='v(vcm) + v(vdd)'
rxbbm_stage4 xdut_stage4.xbbm.ct hxbbm_stage4 1e6
xload_stage4 op_stage4 on_stage4 lop_stage4 lon_stage4 lop_stage4 lon_stage4 lcm_stage4 lcm_stage4 vrefp vrefn vcm vcmi_stage4 vlp vln vbp_stage4 vtail_stage4 vcn_stage4 vcp_stage4
+ vdd 0 vdd 0 0 vdd vdd 0 0 0 0 0 0 0 0 vdd 0 mdac_back
exbsp_stage4 lxbsp_stage4 0 vol='v(op_stage4) + v(vdd)'
rlxbsp_stage4 xload_stage4.xbsp.ct lxbsp_stage4 1e6
exbsn_stage4 lxbsn_stage4 0 vol='v(on_stage4) + v(vdd)'
rlxbsn_stage4 xload_stage4.xbsn.ct lxbsn_stage4 1e6
exbps_stage4 lxbps_stage4 0 vol='v(vcm) + v(vdd)'
rlxbps_stage4 xload_stage4.xbps.ct lxbps_stage4 1e6
xch_stage4 op_stage4 on_stage4 t20 t12 0 qh_stage4 qhb_stage4 vdd 0 comparator_stage
xcl_stage4 op_stage4 on_stage4 t12 t20 0 ql_stage4 qlb_stage4 vdd 0 comparator_stage

* stage 6, flash inputs as load: mdac_back driving 15 comparator_flash
iref_stage6 vdd ib_stage6 10u
xbias_stage6 ib_stage6 vtail_stage6 vcn_stage6 vcp_stage6 vbp_stage6 vcmi_stage6 vdd 0 bias
xdut_stage6 in_stage6 in_stage6 op_stage6 on_stage6 fp_stage6 fn_stage6 cmo_stage6 cmc_stage6 vrefp vrefn vcm vcmi_stage6 vlp vln vbp_stage6 vtail_stage6 vcn_stage6 vcp_stage6
+ 0 vdd 0 vdd vdd 0 0 0 0 vdd 0 0 vdd 0 0 vdd 0 mdac_back
vin_stage6 in_stage6 0 0.6
vdp_stage6 fp_stage6 op_stage6 dc 0 ac 0
vdn_stage6 fn_stage6 on_stage6 dc 0 ac 0
idp_stage6 0 fp_stage6 dc 0 ac 0
idn_stage6 0 fn_stage6 dc 0 ac 0
vcl_stage6 cmc_stage6 cmo_stage6 dc 0 ac 0
icl_stage6 0 cmc_stage6 dc 0 ac 0
rcmo_stage6 cmo_stage6 vbp_stage6 1e6
etp_stage6 tpd_stage6 0 vol='v(op_stage6) - v(vcm) + v(vcmi_stage6)'
etn_stage6 tnd_stage6 0 vol='v(on_stage6) - v(vcm) + v(vcmi_stage6)'
rtp_stage6 xdut_stage6.tp tpd_stage6 1e6
rtn_stage6 xdut_stage6.tn tnd_stage6 1e6
exbam_stage6 hxbam_stage6 0 vol='v(vcm) + v(vdd)'
rxbam_stage6 xdut_stage6.xbam.ct hxbam_stage6 1e6
exbbm_stage6 hxbbm_stage6 0 vol='v(vcm) + v(vdd)'
rxbbm_stage6 xdut_stage6.xbbm.ct hxbbm_stage6 1e6
xfl2_stage6 op_stage6 on_stage6 f2 f30 0 q2_stage6 qb2_stage6 vdd 0 comparator_flash
xfl4_stage6 op_stage6 on_stage6 f4 f28 0 q4_stage6 qb4_stage6 vdd 0 comparator_flash
xfl6_stage6 op_stage6 on_stage6 f6 f26 0 q6_stage6 qb6_stage6 vdd 0 comparator_flash
xfl8_stage6 op_stage6 on_stage6 f8 f24 0 q8_stage6 qb8_stage6 vdd 0 comparator_flash
xfl10_stage6 op_stage6 on_stage6 f10 f22 0 q10_stage6 qb10_stage6 vdd 0 comparator_flash
xfl12_stage6 op_stage6 on_stage6 f12 f20 0 q12_stage6 qb12_stage6 vdd 0 comparator_flash
xfl14_stage6 op_stage6 on_stage6 f14 f18 0 q14_stage6 qb14_stage6 vdd 0 comparator_flash
xfl16_stage6 op_stage6 on_stage6 f16 f16 0 q16_stage6 qb16_stage6 vdd 0 comparator_flash
xfl18_stage6 op_stage6 on_stage6 f18 f14 0 q18_stage6 qb18_stage6 vdd 0 comparator_flash
xfl20_stage6 op_stage6 on_stage6 f20 f12 0 q20_stage6 qb20_stage6 vdd 0 comparator_flash
xfl22_stage6 op_stage6 on_stage6 f22 f10 0 q22_stage6 qb22_stage6 vdd 0 comparator_flash
xfl24_stage6 op_stage6 on_stage6 f24 f8 0 q24_stage6 qb24_stage6 vdd 0 comparator_flash
xfl26_stage6 op_stage6 on_stage6 f26 f6 0 q26_stage6 qb26_stage6 vdd 0 comparator_flash
xfl28_stage6 op_stage6 on_stage6 f28 f4 0 q28_stage6 qb28_stage6 vdd 0 comparator_flash
xfl30_stage6 op_stage6 on_stage6 f30 f2 0 q30_stage6 qb30_stage6 vdd 0 comparator_flash

.option reltol=1e-4
.control
set num_threads=1
* reach the operating point by a supply ramp, the plain iteration fails at ff_cold
optran 1 1 1 1n 10u 100n

* differential loop, voltage injection
alter @vdp_stage1[acmag] = 1
alter @vdn_stage1[acmag] = 1
alter @vdn_stage1[acphase] = 180
alter @vdp_stage2[acmag] = 1
alter @vdn_stage2[acmag] = 1
alter @vdn_stage2[acphase] = 180
alter @vdp_stage3[acmag] = 1
alter @vdn_stage3[acmag] = 1
alter @vdn_stage3[acphase] = 180
alter @vdp_stage4[acmag] = 1
alter @vdn_stage4[acmag] = 1
alter @vdn_stage4[acphase] = 180
alter @vdp_stage6[acmag] = 1
alter @vdn_stage6[acmag] = 1
alter @vdn_stage6[acphase] = 180
ac dec 40 100k 10g
let tv_dm_stage1 = -(v(op_stage1) - v(on_stage1))/(v(fp_stage1) - v(fn_stage1))
let tv_dm_stage2 = -(v(op_stage2) - v(on_stage2))/(v(fp_stage2) - v(fn_stage2))
let tv_dm_stage3 = -(v(op_stage3) - v(on_stage3))/(v(fp_stage3) - v(fn_stage3))
let tv_dm_stage4 = -(v(op_stage4) - v(on_stage4))/(v(fp_stage4) - v(fn_stage4))
let tv_dm_stage6 = -(v(op_stage6) - v(on_stage6))/(v(fp_stage6) - v(fn_stage6))
alter @vdp_stage1[acmag] = 0
alter @vdn_stage1[acmag] = 0
alter @vdp_stage2[acmag] = 0
alter @vdn_stage2[acmag] = 0
alter @vdp_stage3[acmag] = 0
alter @vdn_stage3[acmag] = 0
alter @vdp_stage4[acmag] = 0
alter @vdn_stage4[acmag] = 0
alter @vdp_stage6[acmag] = 0
alter @vdn_stage6[acmag] = 0

* differential loop, current injection
alter @idp_stage1[acmag] = 1
alter @idn_stage1[acmag] = 1
alter @idn_stage1[acphase] = 180
alter @idp_stage2[acmag] = 1
alter @idn_stage2[acmag] = 1
alter @idn_stage2[acphase] = 180
alter @idp_stage3[acmag] = 1
alter @idn_stage3[acmag] = 1
alter @idn_stage3[acphase] = 180
alter @idp_stage4[acmag] = 1
alter @idn_stage4[acmag] = 1
alter @idn_stage4[acphase] = 180
alter @idp_stage6[acmag] = 1
alter @idn_stage6[acmag] = 1
alter @idn_stage6[acphase] = 180
ac dec 40 100k 10g
let id_stage1 = i(vdp_stage1) - i(vdn_stage1)
let ti_dm_stage1 = id_stage1/(2 - id_stage1)
let id_stage2 = i(vdp_stage2) - i(vdn_stage2)
let ti_dm_stage2 = id_stage2/(2 - id_stage2)
let id_stage3 = i(vdp_stage3) - i(vdn_stage3)
let ti_dm_stage3 = id_stage3/(2 - id_stage3)
let id_stage4 = i(vdp_stage4) - i(vdn_stage4)
let ti_dm_stage4 = id_stage4/(2 - id_stage4)
let id_stage6 = i(vdp_stage6) - i(vdn_stage6)
let ti_dm_stage6 = id_stage6/(2 - id_stage6)
alter @idp_stage1[acmag] = 0
alter @idn_stage1[acmag] = 0
alter @idp_stage2[acmag] = 0
alter @idn_stage2[acmag] = 0
alter @idp_stage3[acmag] = 0
alter @idn_stage3[acmag] = 0
alter @idp_stage4[acmag] = 0
alter @idn_stage4[acmag] = 0
alter @idp_stage6[acmag] = 0
alter @idn_stage6[acmag] = 0

* common-mode feedback loop, voltage injection
alter @vcl_stage1[acmag] = 1
alter @vcl_stage2[acmag] = 1
alter @vcl_stage3[acmag] = 1
alter @vcl_stage4[acmag] = 1
alter @vcl_stage6[acmag] = 1
ac dec 40 100k 10g
let tv_cm_stage1 = -v(cmo_stage1)/v(cmc_stage1)
let tv_cm_stage2 = -v(cmo_stage2)/v(cmc_stage2)
let tv_cm_stage3 = -v(cmo_stage3)/v(cmc_stage3)
let tv_cm_stage4 = -v(cmo_stage4)/v(cmc_stage4)
let tv_cm_stage6 = -v(cmo_stage6)/v(cmc_stage6)
alter @vcl_stage1[acmag] = 0
alter @vcl_stage2[acmag] = 0
alter @vcl_stage3[acmag] = 0
alter @vcl_stage4[acmag] = 0
alter @vcl_stage6[acmag] = 0

* common-mode feedback loop, current injection
alter @icl_stage1[acmag] = 1
alter @icl_stage2[acmag] = 1
alter @icl_stage3[acmag] = 1
alter @icl_stage4[acmag] = 1
alter @icl_stage6[acmag] = 1
ac dec 40 100k 10g
let ti_cm_stage1 = i(vcl_stage1)/(1 - i(vcl_stage1))
let ti_cm_stage2 = i(vcl_stage2)/(1 - i(vcl_stage2))
let ti_cm_stage3 = i(vcl_stage3)/(1 - i(vcl_stage3))
let ti_cm_stage4 = i(vcl_stage4)/(1 - i(vcl_stage4))
let ti_cm_stage6 = i(vcl_stage6)/(1 - i(vcl_stage6))
alter @icl_stage1[acmag] = 0
alter @icl_stage2[acmag] = 0
alter @icl_stage3[acmag] = 0
alter @icl_stage4[acmag] = 0
alter @icl_stage6[acmag] = 0

* output common-mode loop, voltage injection
alter @vdp_stage1[acmag] = 1
alter @vdn_stage1[acmag] = 1
alter @vdn_stage1[acphase] = 0
alter @vdp_stage2[acmag] = 1
alter @vdn_stage2[acmag] = 1
alter @vdn_stage2[acphase] = 0
alter @vdp_stage3[acmag] = 1
alter @vdn_stage3[acmag] = 1
alter @vdn_stage3[acphase] = 0
alter @vdp_stage4[acmag] = 1
alter @vdn_stage4[acmag] = 1
alter @vdn_stage4[acphase] = 0
alter @vdp_stage6[acmag] = 1
alter @vdn_stage6[acmag] = 1
alter @vdn_stage6[acphase] = 0
ac dec 40 100k 10g
let tv_co_stage1 = -(v(op_stage1) + v(on_stage1))/(v(fp_stage1) + v(fn_stage1))
let tv_co_stage2 = -(v(op_stage2) + v(on_stage2))/(v(fp_stage2) + v(fn_stage2))
let tv_co_stage3 = -(v(op_stage3) + v(on_stage3))/(v(fp_stage3) + v(fn_stage3))
let tv_co_stage4 = -(v(op_stage4) + v(on_stage4))/(v(fp_stage4) + v(fn_stage4))
let tv_co_stage6 = -(v(op_stage6) + v(on_stage6))/(v(fp_stage6) + v(fn_stage6))
alter @vdp_stage1[acmag] = 0
alter @vdn_stage1[acmag] = 0
alter @vdp_stage2[acmag] = 0
alter @vdn_stage2[acmag] = 0
alter @vdp_stage3[acmag] = 0
alter @vdn_stage3[acmag] = 0
alter @vdp_stage4[acmag] = 0
alter @vdn_stage4[acmag] = 0
alter @vdp_stage6[acmag] = 0
alter @vdn_stage6[acmag] = 0

* output common-mode loop, current injection
alter @idp_stage1[acmag] = 1
alter @idn_stage1[acmag] = 1
alter @idn_stage1[acphase] = 0
alter @idp_stage2[acmag] = 1
alter @idn_stage2[acmag] = 1
alter @idn_stage2[acphase] = 0
alter @idp_stage3[acmag] = 1
alter @idn_stage3[acmag] = 1
alter @idn_stage3[acphase] = 0
alter @idp_stage4[acmag] = 1
alter @idn_stage4[acmag] = 1
alter @idn_stage4[acphase] = 0
alter @idp_stage6[acmag] = 1
alter @idn_stage6[acmag] = 1
alter @idn_stage6[acphase] = 0
ac dec 40 100k 10g
let ic_stage1 = i(vdp_stage1) + i(vdn_stage1)
let ti_co_stage1 = ic_stage1/(2 - ic_stage1)
let ic_stage2 = i(vdp_stage2) + i(vdn_stage2)
let ti_co_stage2 = ic_stage2/(2 - ic_stage2)
let ic_stage3 = i(vdp_stage3) + i(vdn_stage3)
let ti_co_stage3 = ic_stage3/(2 - ic_stage3)
let ic_stage4 = i(vdp_stage4) + i(vdn_stage4)
let ti_co_stage4 = ic_stage4/(2 - ic_stage4)
let ic_stage6 = i(vdp_stage6) + i(vdn_stage6)
let ti_co_stage6 = ic_stage6/(2 - ic_stage6)
alter @idp_stage1[acmag] = 0
alter @idn_stage1[acmag] = 0
alter @idp_stage2[acmag] = 0
alter @idn_stage2[acmag] = 0
alter @idp_stage3[acmag] = 0
alter @idn_stage3[acmag] = 0
alter @idp_stage4[acmag] = 0
alter @idn_stage4[acmag] = 0
alter @idp_stage6[acmag] = 0
alter @idn_stage6[acmag] = 0

* combine both injections and write each loop gain for loop_post.py
set wr_singlescale
set wr_vecnames
let loop = (ac1.tv_dm_stage1*ac2.ti_dm_stage1 - 1)/(ac1.tv_dm_stage1 + ac2.ti_dm_stage1 + 2)
wrdata loop_dm_stage1.dat loop
let loop = (ac3.tv_cm_stage1*ac4.ti_cm_stage1 - 1)/(ac3.tv_cm_stage1 + ac4.ti_cm_stage1 + 2)
wrdata loop_cmfb_stage1.dat loop
let loop = (ac5.tv_co_stage1*ac6.ti_co_stage1 - 1)/(ac5.tv_co_stage1 + ac6.ti_co_stage1 + 2)
wrdata loop_cm_stage1.dat loop
let loop = (ac1.tv_dm_stage2*ac2.ti_dm_stage2 - 1)/(ac1.tv_dm_stage2 + ac2.ti_dm_stage2 + 2)
wrdata loop_dm_stage2.dat loop
let loop = (ac3.tv_cm_stage2*ac4.ti_cm_stage2 - 1)/(ac3.tv_cm_stage2 + ac4.ti_cm_stage2 + 2)
wrdata loop_cmfb_stage2.dat loop
let loop = (ac5.tv_co_stage2*ac6.ti_co_stage2 - 1)/(ac5.tv_co_stage2 + ac6.ti_co_stage2 + 2)
wrdata loop_cm_stage2.dat loop
let loop = (ac1.tv_dm_stage3*ac2.ti_dm_stage3 - 1)/(ac1.tv_dm_stage3 + ac2.ti_dm_stage3 + 2)
wrdata loop_dm_stage3.dat loop
let loop = (ac3.tv_cm_stage3*ac4.ti_cm_stage3 - 1)/(ac3.tv_cm_stage3 + ac4.ti_cm_stage3 + 2)
wrdata loop_cmfb_stage3.dat loop
let loop = (ac5.tv_co_stage3*ac6.ti_co_stage3 - 1)/(ac5.tv_co_stage3 + ac6.ti_co_stage3 + 2)
wrdata loop_cm_stage3.dat loop
let loop = (ac1.tv_dm_stage4*ac2.ti_dm_stage4 - 1)/(ac1.tv_dm_stage4 + ac2.ti_dm_stage4 + 2)
wrdata loop_dm_stage4.dat loop
let loop = (ac3.tv_cm_stage4*ac4.ti_cm_stage4 - 1)/(ac3.tv_cm_stage4 + ac4.ti_cm_stage4 + 2)
wrdata loop_cmfb_stage4.dat loop
let loop = (ac5.tv_co_stage4*ac6.ti_co_stage4 - 1)/(ac5.tv_co_stage4 + ac6.ti_co_stage4 + 2)
wrdata loop_cm_stage4.dat loop
let loop = (ac1.tv_dm_stage6*ac2.ti_dm_stage6 - 1)/(ac1.tv_dm_stage6 + ac2.ti_dm_stage6 + 2)
wrdata loop_dm_stage6.dat loop
let loop = (ac3.tv_cm_stage6*ac4.ti_cm_stage6 - 1)/(ac3.tv_cm_stage6 + ac4.ti_cm_stage6 + 2)
wrdata loop_cmfb_stage6.dat loop
let loop = (ac5.tv_co_stage6*ac6.ti_co_stage6 - 1)/(ac5.tv_co_stage6 + ac6.ti_co_stage6 + 2)
wrdata loop_cm_stage6.dat loop
.endc
.end
