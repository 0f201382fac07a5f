MDAC and bias servo loop margins, written by benches/make_loop.py
.include cells/stage.sp
.include cells/flash4.sp
.param per=50n edge=100p ramp=4n hold=1u

* Every MDAC is held in amplification with decision 0, loaded by the next
* stage's MDAC and comparators while they sample, or by the flash. Its loops are
* opened at its own ports, the differential and output common-mode loops between
* otap/otan and cfp/cfn and the CMFB loop between cmo and cmc. A transient run
* with the clock running settles bias and CMFB first. Nodes that have no DC path
* in amplification are then held through 1k ohm for the operating point, by
* resistors that every AC run sees as 1e12 ohm: the boost nodes of the drivers
* that are on at their values at the end of that run, and the top plates and the
* CMFB sense node at their offsets from the Cf plates at that time. The CMFB
* amplifier then puts cmc at its settled value from the run, and the deck prints
* how far it lands from it. The bias servo is opened by current injection at vbp
* and at the replica output, and its margin counts with the common-mode loops.
* Sources carry a DC value for the operating point of the AC runs and a ramp or
* clock for the transient.

* ramp supply, bias current and references for the transient run
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vrp rp 0 dc 0.8 pwl(0 0 {ramp} 0.8)
vrn rn 0 dc 0.4 pwl(0 0 {ramp} 0.4)
vcmref cmr 0 dc 0.6 pwl(0 0 {ramp} 0.6)
rrp rp vrefp 10
rrn rn vrefn 10
rcm cmr vcm 10
xdrp vrefp 0 cap_cmim w=116u l=116u
xdrn vrefn 0 cap_cmim w=116u l=116u
xdcm vcm 0 cap_cmim w=116u l=116u

* load one bias generator as in the converter (stages 1, 3 and 4 with their loads)
* and a second one with stages 2 and 6
iref_main vdd ibias_main dc 10u pwl(0 0 {ramp} 10u)
xbias_main ibias_main vtail_main vcn_main vcp_main vbp_main vcmi_main vcm vdd 0 bias
iref_spare vdd ibias_spare dc 10u pwl(0 0 {ramp} 10u)
xbias_spare ibias_spare vtail_spare vcn_spare vcp_spare vbp_spare vcmi_spare vcm vdd 0 bias
ibias_a 0 vbp_main dc 0 ac 0
ibias_b 0 xbias_main.rep dc 0 ac 0

* take thresholds, flash taps and level bus from the ladder, normal mode
xladder vrefp vrefn t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 vlp vln
+ 0 0 0 0 0 p1 p1b p2 p2b vdd 0 ladder

* hold the clock low for the operating point, so that p2 holds every MDAC in amplification
vclk clkr 0 dc 0 pulse(0 {vdd} {ramp+hold} {edge} {edge} {per/2-edge} {per})
rclk clkr clk 50
xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s2 vdd 0 clock_generator
xwp1 p1 0 cparasitic c=40f
xwp2 p2 0 cparasitic c=40f

* amplify with stage 1's mdac_front at decision 0
rinp_stage1 vcm in_stage1p 25
rinn_stage1 vcm in_stage1n 25
xdut_stage1 in_stage1p in_stage1n op_stage1 on_stage1 fp_stage1 fn_stage1 cmo_stage1 cmc_stage1 vrefp vrefn vcm vcmi_main vlp vln vbp_main vtail_main vcn_main vcp_main
+ p1 p1b p1e p1eb p2 p2b p1 0 vdd 0 vdd p2 0 vdd 0 vdd p2 0 vdd 0 vdd vdd 0 mdac_front
vdp_stage1 fp_stage1 op_stage1 dc 0 ac 0
vdn_stage1 fn_stage1 on_stage1 dc 0 ac 0
idp_stage1 0 fp_stage1 dc 0 ac 0
idn_stage1 0 fn_stage1 dc 0 ac 0
vcl_stage1 cmc_stage1 cmo_stage1 dc 0 ac 0
icl_stage1 0 cmc_stage1 dc 0 ac 0
xwp_stage1 op_stage1 0 cparasitic c=5f
xwn_stage1 on_stage1 0 cparasitic c=5f
xload_stage1 op_stage1 on_stage1 lop_stage1 lon_stage1 lop_stage1 lon_stage1 lcm_stage1 lcm_stage1 vrefp vrefn vcm vcmi_main vlp vln vbp_main vtail_main vcn_main vcp_main
+ p2 p2b p2e p2eb p1 p1b p2 0 vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd 0 vdd vdd 0 mdac_front
xhigh_stage1 op_stage1 on_stage1 t20 t12 s2 lqh_stage1 lqhb_stage1 vdd 0 comparator_stage
xlow_stage1 op_stage1 on_stage1 t12 t20 s2 lql_stage1 lqlb_stage1 vdd 0 comparator_stage

* amplify with stage 2's mdac_front at decision 0
rinp_stage2 vcm in_stage2p 25
rinn_stage2 vcm in_stage2n 25
xdut_stage2 in_stage2p in_stage2n op_stage2 on_stage2 fp_stage2 fn_stage2 cmo_stage2 cmc_stage2 vrefp vrefn vcm vcmi_spare vlp vln vbp_spare vtail_spare vcn_spare vcp_spare
+ p1 p1b p1e p1eb p2 p2b p1 0 vdd 0 vdd p2 0 vdd 0 vdd p2 0 vdd 0 vdd vdd 0 mdac_front
vdp_stage2 fp_stage2 op_stage2 dc 0 ac 0
vdn_stage2 fn_stage2 on_stage2 dc 0 ac 0
idp_stage2 0 fp_stage2 dc 0 ac 0
idn_stage2 0 fn_stage2 dc 0 ac 0
vcl_stage2 cmc_stage2 cmo_stage2 dc 0 ac 0
icl_stage2 0 cmc_stage2 dc 0 ac 0
xwp_stage2 op_stage2 0 cparasitic c=5f
xwn_stage2 on_stage2 0 cparasitic c=5f
xload_stage2 op_stage2 on_stage2 lop_stage2 lon_stage2 lop_stage2 lon_stage2 lcm_stage2 lcm_stage2 vrefp vrefn vcm vcmi_spare vlp vln vbp_spare vtail_spare vcn_spare vcp_spare
+ p2 p2b p2e p2eb p1 p1b p2 0 vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd 0 vdd vdd 0 mdac_middle
xhigh_stage2 op_stage2 on_stage2 t20 t12 s2 lqh_stage2 lqhb_stage2 vdd 0 comparator_stage
xlow_stage2 op_stage2 on_stage2 t12 t20 s2 lql_stage2 lqlb_stage2 vdd 0 comparator_stage

* amplify with stage 3's mdac_middle at decision 0
rinp_stage3 vcm in_stage3p 25
rinn_stage3 vcm in_stage3n 25
xdut_stage3 in_stage3p in_stage3n op_stage3 on_stage3 fp_stage3 fn_stage3 cmo_stage3 cmc_stage3 vrefp vrefn vcm vcmi_main vlp vln vbp_main vtail_main vcn_main vcp_main
+ p1 p1b p1e p1eb p2 p2b p1 0 vdd 0 vdd p2 0 vdd 0 vdd p2 0 vdd 0 vdd vdd 0 mdac_middle
vdp_stage3 fp_stage3 op_stage3 dc 0 ac 0
vdn_stage3 fn_stage3 on_stage3 dc 0 ac 0
idp_stage3 0 fp_stage3 dc 0 ac 0
idn_stage3 0 fn_stage3 dc 0 ac 0
vcl_stage3 cmc_stage3 cmo_stage3 dc 0 ac 0
icl_stage3 0 cmc_stage3 dc 0 ac 0
xwp_stage3 op_stage3 0 cparasitic c=5f
xwn_stage3 on_stage3 0 cparasitic c=5f
xload_stage3 op_stage3 on_stage3 lop_stage3 lon_stage3 lop_stage3 lon_stage3 lcm_stage3 lcm_stage3 vrefp vrefn vcm vcmi_main vlp vln vbp_main vtail_main vcn_main vcp_main
+ p2 p2b p2e p2eb p1 p1b p2 0 vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd 0 vdd vdd 0 mdac_back
xhigh_stage3 op_stage3 on_stage3 t20 t12 s2 lqh_stage3 lqhb_stage3 vdd 0 comparator_stage
xlow_stage3 op_stage3 on_stage3 t12 t20 s2 lql_stage3 lqlb_stage3 vdd 0 comparator_stage

* amplify with stage 4's mdac_back at decision 0
rinp_stage4 vcm in_stage4p 25
rinn_stage4 vcm in_stage4n 25
xdut_stage4 in_stage4p in_stage4n op_stage4 on_stage4 fp_stage4 fn_stage4 cmo_stage4 cmc_stage4 vrefp vrefn vcm vcmi_main vlp vln vbp_main vtail_main vcn_main vcp_main
+ p1 p1b p1e p1eb p2 p2b p1 0 vdd 0 vdd p2 0 vdd 0 vdd p2 0 vdd 0 vdd vdd 0 mdac_back
vdp_stage4 fp_stage4 op_stage4 dc 0 ac 0
vdn_stage4 fn_stage4 on_stage4 dc 0 ac 0
idp_stage4 0 fp_stage4 dc 0 ac 0
idn_stage4 0 fn_stage4 dc 0 ac 0
vcl_stage4 cmc_stage4 cmo_stage4 dc 0 ac 0
icl_stage4 0 cmc_stage4 dc 0 ac 0
xwp_stage4 op_stage4 0 cparasitic c=5f
xwn_stage4 on_stage4 0 cparasitic c=5f
xload_stage4 op_stage4 on_stage4 lop_stage4 lon_stage4 lop_stage4 lon_stage4 lcm_stage4 lcm_stage4 vrefp vrefn vcm vcmi_main vlp vln vbp_main vtail_main vcn_main vcp_main
+ p2 p2b p2e p2eb p1 p1b p2 0 vdd 0 vdd 0 0 vdd 0 vdd 0 0 vdd 0 vdd vdd 0 mdac_back
xhigh_stage4 op_stage4 on_stage4 t20 t12 s2 lqh_stage4 lqhb_stage4 vdd 0 comparator_stage
xlow_stage4 op_stage4 on_stage4 t12 t20 s2 lql_stage4 lqlb_stage4 vdd 0 comparator_stage

* amplify with stage 6's mdac_back at decision 0
rinp_stage6 vcm in_stage6p 25
rinn_stage6 vcm in_stage6n 25
xdut_stage6 in_stage6p in_stage6n op_stage6 on_stage6 fp_stage6 fn_stage6 cmo_stage6 cmc_stage6 vrefp vrefn vcm vcmi_spare vlp vln vbp_spare vtail_spare vcn_spare vcp_spare
+ p1 p1b p1e p1eb p2 p2b p1 0 vdd 0 vdd p2 0 vdd 0 vdd p2 0 vdd 0 vdd vdd 0 mdac_back
vdp_stage6 fp_stage6 op_stage6 dc 0 ac 0
vdn_stage6 fn_stage6 on_stage6 dc 0 ac 0
idp_stage6 0 fp_stage6 dc 0 ac 0
idn_stage6 0 fn_stage6 dc 0 ac 0
vcl_stage6 cmc_stage6 cmo_stage6 dc 0 ac 0
icl_stage6 0 cmc_stage6 dc 0 ac 0
xwp_stage6 op_stage6 0 cparasitic c=5f
xwn_stage6 on_stage6 0 cparasitic c=5f
xload_stage6 op_stage6 on_stage6 t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 s2 f0_stage6 f1_stage6 f2_stage6 f3_stage6 f4_stage6 f5_stage6 f6_stage6 f7_stage6 f8_stage6 f9_stage6 f10_stage6 f11_stage6 f12_stage6 f13_stage6 f14_stage6 vdd 0 flash4

* hold floating nodes, set after the transient run
rh1 xdut_stage1.tp h1a 1e12 ac=1e12
eh1_0 h1a h1_0 fp_stage1 0 1
vh1 h1_0 0 dc 0
rh2 xdut_stage1.tn h2a 1e12 ac=1e12
eh2_0 h2a h2_0 fn_stage1 0 1
vh2 h2_0 0 dc 0
rh3 xdut_stage1.cms h3a 1e12 ac=1e12
eh3_0 h3a h3_0 fp_stage1 0 0.5
eh3_1 h3_0 h3_1 fn_stage1 0 0.5
vh3 h3_1 0 dc 0
rh4 xdut_stage1.xbam.ct h4a 1e12 ac=1e12
vh4 h4a 0 dc 0
rh5 xdut_stage1.xbam.x h5a 1e12 ac=1e12
vh5 h5a 0 dc 0
rh6 xdut_stage1.xbbm.ct h6a 1e12 ac=1e12
vh6 h6a 0 dc 0
rh7 xdut_stage1.xbbm.x h7a 1e12 ac=1e12
vh7 h7a 0 dc 0
rh8 xload_stage1.xbsp.ct h8a 1e12 ac=1e12
vh8 h8a 0 dc 0
rh9 xload_stage1.xbsp.x h9a 1e12 ac=1e12
vh9 h9a 0 dc 0
rh10 xload_stage1.xbsn.ct h10a 1e12 ac=1e12
vh10 h10a 0 dc 0
rh11 xload_stage1.xbsn.x h11a 1e12 ac=1e12
vh11 h11a 0 dc 0
rh12 xload_stage1.xbps.ct h12a 1e12 ac=1e12
vh12 h12a 0 dc 0
rh13 xload_stage1.xbps.x h13a 1e12 ac=1e12
vh13 h13a 0 dc 0
rh14 xdut_stage2.tp h14a 1e12 ac=1e12
eh14_0 h14a h14_0 fp_stage2 0 1
vh14 h14_0 0 dc 0
rh15 xdut_stage2.tn h15a 1e12 ac=1e12
eh15_0 h15a h15_0 fn_stage2 0 1
vh15 h15_0 0 dc 0
rh16 xdut_stage2.cms h16a 1e12 ac=1e12
eh16_0 h16a h16_0 fp_stage2 0 0.5
eh16_1 h16_0 h16_1 fn_stage2 0 0.5
vh16 h16_1 0 dc 0
rh17 xdut_stage2.xbam.ct h17a 1e12 ac=1e12
vh17 h17a 0 dc 0
rh18 xdut_stage2.xbam.x h18a 1e12 ac=1e12
vh18 h18a 0 dc 0
rh19 xdut_stage2.xbbm.ct h19a 1e12 ac=1e12
vh19 h19a 0 dc 0
rh20 xdut_stage2.xbbm.x h20a 1e12 ac=1e12
vh20 h20a 0 dc 0
rh21 xload_stage2.xbsp.ct h21a 1e12 ac=1e12
vh21 h21a 0 dc 0
rh22 xload_stage2.xbsp.x h22a 1e12 ac=1e12
vh22 h22a 0 dc 0
rh23 xload_stage2.xbsn.ct h23a 1e12 ac=1e12
vh23 h23a 0 dc 0
rh24 xload_stage2.xbsn.x h24a 1e12 ac=1e12
vh24 h24a 0 dc 0
rh25 xload_stage2.xbps.ct h25a 1e12 ac=1e12
vh25 h25a 0 dc 0
rh26 xload_stage2.xbps.x h26a 1e12 ac=1e12
vh26 h26a 0 dc 0
rh27 xdut_stage3.tp h27a 1e12 ac=1e12
eh27_0 h27a h27_0 fp_stage3 0 1
vh27 h27_0 0 dc 0
rh28 xdut_stage3.tn h28a 1e12 ac=1e12
eh28_0 h28a h28_0 fn_stage3 0 1
vh28 h28_0 0 dc 0
rh29 xdut_stage3.cms h29a 1e12 ac=1e12
eh29_0 h29a h29_0 fp_stage3 0 0.5
eh29_1 h29_0 h29_1 fn_stage3 0 0.5
vh29 h29_1 0 dc 0
rh30 xdut_stage3.xbam.ct h30a 1e12 ac=1e12
vh30 h30a 0 dc 0
rh31 xdut_stage3.xbam.x h31a 1e12 ac=1e12
vh31 h31a 0 dc 0
rh32 xdut_stage3.xbbm.ct h32a 1e12 ac=1e12
vh32 h32a 0 dc 0
rh33 xdut_stage3.xbbm.x h33a 1e12 ac=1e12
vh33 h33a 0 dc 0
rh34 xload_stage3.xbsp.ct h34a 1e12 ac=1e12
vh34 h34a 0 dc 0
rh35 xload_stage3.xbsp.x h35a 1e12 ac=1e12
vh35 h35a 0 dc 0
rh36 xload_stage3.xbsn.ct h36a 1e12 ac=1e12
vh36 h36a 0 dc 0
rh37 xload_stage3.xbsn.x h37a 1e12 ac=1e12
vh37 h37a 0 dc 0
rh38 xload_stage3.xbps.ct h38a 1e12 ac=1e12
vh38 h38a 0 dc 0
rh39 xload_stage3.xbps.x h39a 1e12 ac=1e12
vh39 h39a 0 dc 0
rh40 xdut_stage4.tp h40a 1e12 ac=1e12
eh40_0 h40a h40_0 fp_stage4 0 1
vh40 h40_0 0 dc 0
rh41 xdut_stage4.tn h41a 1e12 ac=1e12
eh41_0 h41a h41_0 fn_stage4 0 1
vh41 h41_0 0 dc 0
rh42 xdut_stage4.cms h42a 1e12 ac=1e12
eh42_0 h42a h42_0 fp_stage4 0 0.5
eh42_1 h42_0 h42_1 fn_stage4 0 0.5
vh42 h42_1 0 dc 0
rh43 xdut_stage4.xbam.ct h43a 1e12 ac=1e12
vh43 h43a 0 dc 0
rh44 xdut_stage4.xbam.x h44a 1e12 ac=1e12
vh44 h44a 0 dc 0
rh45 xdut_stage4.xbbm.ct h45a 1e12 ac=1e12
vh45 h45a 0 dc 0
rh46 xdut_stage4.xbbm.x h46a 1e12 ac=1e12
vh46 h46a 0 dc 0
rh47 xload_stage4.xbsp.ct h47a 1e12 ac=1e12
vh47 h47a 0 dc 0
rh48 xload_stage4.xbsp.x h48a 1e12 ac=1e12
vh48 h48a 0 dc 0
rh49 xload_stage4.xbsn.ct h49a 1e12 ac=1e12
vh49 h49a 0 dc 0
rh50 xload_stage4.xbsn.x h50a 1e12 ac=1e12
vh50 h50a 0 dc 0
rh51 xload_stage4.xbps.ct h51a 1e12 ac=1e12
vh51 h51a 0 dc 0
rh52 xload_stage4.xbps.x h52a 1e12 ac=1e12
vh52 h52a 0 dc 0
rh53 xdut_stage6.tp h53a 1e12 ac=1e12
eh53_0 h53a h53_0 fp_stage6 0 1
vh53 h53_0 0 dc 0
rh54 xdut_stage6.tn h54a 1e12 ac=1e12
eh54_0 h54a h54_0 fn_stage6 0 1
vh54 h54_0 0 dc 0
rh55 xdut_stage6.cms h55a 1e12 ac=1e12
eh55_0 h55a h55_0 fp_stage6 0 0.5
eh55_1 h55_0 h55_1 fn_stage6 0 0.5
vh55 h55_1 0 dc 0
rh56 xdut_stage6.xbam.ct h56a 1e12 ac=1e12
vh56 h56a 0 dc 0
rh57 xdut_stage6.xbam.x h57a 1e12 ac=1e12
vh57 h57a 0 dc 0
rh58 xdut_stage6.xbbm.ct h58a 1e12 ac=1e12
vh58 h58a 0 dc 0
rh59 xdut_stage6.xbbm.x h59a 1e12 ac=1e12
vh59 h59a 0 dc 0

.option method=gear reltol=1e-3
* Ramps of 20 ns and longer stop with "timestep too small" at ss_cold while the
* logic comes up, so the supply ramps in 4 ns, and 100 Gohm from every node to
* ground gives floating switch and latch nodes a path while it is off.
.option rshunt=1e10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut_stage1.tp) v(xdut_stage1.tn) v(xdut_stage1.cms) v(xdut_stage1.xbam.ct)
+ v(xdut_stage1.xbam.x) v(xdut_stage1.xbbm.ct) v(xdut_stage1.xbbm.x) v(xload_stage1.xbsp.ct)
+ v(xload_stage1.xbsp.x) v(xload_stage1.xbsn.ct) v(xload_stage1.xbsn.x) v(xload_stage1.xbps.ct)
+ v(xload_stage1.xbps.x) v(xdut_stage2.tp) v(xdut_stage2.tn) v(xdut_stage2.cms) v(xdut_stage2.xbam.ct)
+ v(xdut_stage2.xbam.x) v(xdut_stage2.xbbm.ct) v(xdut_stage2.xbbm.x) v(xload_stage2.xbsp.ct)
+ v(xload_stage2.xbsp.x) v(xload_stage2.xbsn.ct) v(xload_stage2.xbsn.x) v(xload_stage2.xbps.ct)
+ v(xload_stage2.xbps.x) v(xdut_stage3.tp) v(xdut_stage3.tn) v(xdut_stage3.cms) v(xdut_stage3.xbam.ct)
+ v(xdut_stage3.xbam.x) v(xdut_stage3.xbbm.ct) v(xdut_stage3.xbbm.x) v(xload_stage3.xbsp.ct)
+ v(xload_stage3.xbsp.x) v(xload_stage3.xbsn.ct) v(xload_stage3.xbsn.x) v(xload_stage3.xbps.ct)
+ v(xload_stage3.xbps.x) v(xdut_stage4.tp) v(xdut_stage4.tn) v(xdut_stage4.cms) v(xdut_stage4.xbam.ct)
+ v(xdut_stage4.xbam.x) v(xdut_stage4.xbbm.ct) v(xdut_stage4.xbbm.x) v(xload_stage4.xbsp.ct)
+ v(xload_stage4.xbsp.x) v(xload_stage4.xbsn.ct) v(xload_stage4.xbsn.x) v(xload_stage4.xbps.ct)
+ v(xload_stage4.xbps.x) v(xdut_stage6.tp) v(xdut_stage6.tn) v(xdut_stage6.cms) v(xdut_stage6.xbam.ct)
+ v(xdut_stage6.xbam.x) v(xdut_stage6.xbbm.ct) v(xdut_stage6.xbbm.x) v(vbp_main) v(xbias_main.rep)
+ v(op_stage1) v(on_stage1) v(fp_stage1) v(fn_stage1) v(cmo_stage1) v(cmc_stage1) i(vdp_stage1)
+ i(vdn_stage1) i(vcl_stage1) v(op_stage2) v(on_stage2) v(fp_stage2) v(fn_stage2) v(cmo_stage2)
+ v(cmc_stage2) i(vdp_stage2) i(vdn_stage2) i(vcl_stage2) v(op_stage3) v(on_stage3) v(fp_stage3)
+ v(fn_stage3) v(cmo_stage3) v(cmc_stage3) i(vdp_stage3) i(vdn_stage3) i(vcl_stage3) v(op_stage4)
+ v(on_stage4) v(fp_stage4) v(fn_stage4) v(cmo_stage4) v(cmc_stage4) i(vdp_stage4) i(vdn_stage4)
+ i(vcl_stage4) v(op_stage6) v(on_stage6) v(fp_stage6) v(fn_stage6) v(cmo_stage6) v(cmc_stage6)
+ i(vdp_stage6) i(vdn_stage6) i(vcl_stage6)

* settle bias, CMFB and drivers with the clock running, and stop late in an amplification
tran 0.5n 2.0u 0 2n uic

* hold every floating node at its offset at the end of the run
let hold = v(xdut_stage1.tp)
let hold = hold - v(fp_stage1) / 1
let value = hold[length(hold) - 1]
alter vh1 dc = $&value
alter rh1 = 1k
let hold = v(xdut_stage1.tn)
let hold = hold - v(fn_stage1) / 1
let value = hold[length(hold) - 1]
alter vh2 dc = $&value
alter rh2 = 1k
let hold = v(xdut_stage1.cms)
let hold = hold - v(fp_stage1) / 2
let hold = hold - v(fn_stage1) / 2
let value = hold[length(hold) - 1]
alter vh3 dc = $&value
alter rh3 = 1k
let hold = v(xdut_stage1.xbam.ct)
let value = hold[length(hold) - 1]
alter vh4 dc = $&value
alter rh4 = 1k
let hold = v(xdut_stage1.xbam.x)
let value = hold[length(hold) - 1]
alter vh5 dc = $&value
alter rh5 = 1k
let hold = v(xdut_stage1.xbbm.ct)
let value = hold[length(hold) - 1]
alter vh6 dc = $&value
alter rh6 = 1k
let hold = v(xdut_stage1.xbbm.x)
let value = hold[length(hold) - 1]
alter vh7 dc = $&value
alter rh7 = 1k
let hold = v(xload_stage1.xbsp.ct)
let value = hold[length(hold) - 1]
alter vh8 dc = $&value
alter rh8 = 1k
let hold = v(xload_stage1.xbsp.x)
let value = hold[length(hold) - 1]
alter vh9 dc = $&value
alter rh9 = 1k
let hold = v(xload_stage1.xbsn.ct)
let value = hold[length(hold) - 1]
alter vh10 dc = $&value
alter rh10 = 1k
let hold = v(xload_stage1.xbsn.x)
let value = hold[length(hold) - 1]
alter vh11 dc = $&value
alter rh11 = 1k
let hold = v(xload_stage1.xbps.ct)
let value = hold[length(hold) - 1]
alter vh12 dc = $&value
alter rh12 = 1k
let hold = v(xload_stage1.xbps.x)
let value = hold[length(hold) - 1]
alter vh13 dc = $&value
alter rh13 = 1k
let hold = v(xdut_stage2.tp)
let hold = hold - v(fp_stage2) / 1
let value = hold[length(hold) - 1]
alter vh14 dc = $&value
alter rh14 = 1k
let hold = v(xdut_stage2.tn)
let hold = hold - v(fn_stage2) / 1
let value = hold[length(hold) - 1]
alter vh15 dc = $&value
alter rh15 = 1k
let hold = v(xdut_stage2.cms)
let hold = hold - v(fp_stage2) / 2
let hold = hold - v(fn_stage2) / 2
let value = hold[length(hold) - 1]
alter vh16 dc = $&value
alter rh16 = 1k
let hold = v(xdut_stage2.xbam.ct)
let value = hold[length(hold) - 1]
alter vh17 dc = $&value
alter rh17 = 1k
let hold = v(xdut_stage2.xbam.x)
let value = hold[length(hold) - 1]
alter vh18 dc = $&value
alter rh18 = 1k
let hold = v(xdut_stage2.xbbm.ct)
let value = hold[length(hold) - 1]
alter vh19 dc = $&value
alter rh19 = 1k
let hold = v(xdut_stage2.xbbm.x)
let value = hold[length(hold) - 1]
alter vh20 dc = $&value
alter rh20 = 1k
let hold = v(xload_stage2.xbsp.ct)
let value = hold[length(hold) - 1]
alter vh21 dc = $&value
alter rh21 = 1k
let hold = v(xload_stage2.xbsp.x)
let value = hold[length(hold) - 1]
alter vh22 dc = $&value
alter rh22 = 1k
let hold = v(xload_stage2.xbsn.ct)
let value = hold[length(hold) - 1]
alter vh23 dc = $&value
alter rh23 = 1k
let hold = v(xload_stage2.xbsn.x)
let value = hold[length(hold) - 1]
alter vh24 dc = $&value
alter rh24 = 1k
let hold = v(xload_stage2.xbps.ct)
let value = hold[length(hold) - 1]
alter vh25 dc = $&value
alter rh25 = 1k
let hold = v(xload_stage2.xbps.x)
let value = hold[length(hold) - 1]
alter vh26 dc = $&value
alter rh26 = 1k
let hold = v(xdut_stage3.tp)
let hold = hold - v(fp_stage3) / 1
let value = hold[length(hold) - 1]
alter vh27 dc = $&value
alter rh27 = 1k
let hold = v(xdut_stage3.tn)
let hold = hold - v(fn_stage3) / 1
let value = hold[length(hold) - 1]
alter vh28 dc = $&value
alter rh28 = 1k
let hold = v(xdut_stage3.cms)
let hold = hold - v(fp_stage3) / 2
let hold = hold - v(fn_stage3) / 2
let value = hold[length(hold) - 1]
alter vh29 dc = $&value
alter rh29 = 1k
let hold = v(xdut_stage3.xbam.ct)
let value = hold[length(hold) - 1]
alter vh30 dc = $&value
alter rh30 = 1k
let hold = v(xdut_stage3.xbam.x)
let value = hold[length(hold) - 1]
alter vh31 dc = $&value
alter rh31 = 1k
let hold = v(xdut_stage3.xbbm.ct)
let value = hold[length(hold) - 1]
alter vh32 dc = $&value
alter rh32 = 1k
let hold = v(xdut_stage3.xbbm.x)
let value = hold[length(hold) - 1]
alter vh33 dc = $&value
alter rh33 = 1k
let hold = v(xload_stage3.xbsp.ct)
let value = hold[length(hold) - 1]
alter vh34 dc = $&value
alter rh34 = 1k
let hold = v(xload_stage3.xbsp.x)
let value = hold[length(hold) - 1]
alter vh35 dc = $&value
alter rh35 = 1k
let hold = v(xload_stage3.xbsn.ct)
let value = hold[length(hold) - 1]
alter vh36 dc = $&value
alter rh36 = 1k
let hold = v(xload_stage3.xbsn.x)
let value = hold[length(hold) - 1]
alter vh37 dc = $&value
alter rh37 = 1k
let hold = v(xload_stage3.xbps.ct)
let value = hold[length(hold) - 1]
alter vh38 dc = $&value
alter rh38 = 1k
let hold = v(xload_stage3.xbps.x)
let value = hold[length(hold) - 1]
alter vh39 dc = $&value
alter rh39 = 1k
let hold = v(xdut_stage4.tp)
let hold = hold - v(fp_stage4) / 1
let value = hold[length(hold) - 1]
alter vh40 dc = $&value
alter rh40 = 1k
let hold = v(xdut_stage4.tn)
let hold = hold - v(fn_stage4) / 1
let value = hold[length(hold) - 1]
alter vh41 dc = $&value
alter rh41 = 1k
let hold = v(xdut_stage4.cms)
let hold = hold - v(fp_stage4) / 2
let hold = hold - v(fn_stage4) / 2
let value = hold[length(hold) - 1]
alter vh42 dc = $&value
alter rh42 = 1k
let hold = v(xdut_stage4.xbam.ct)
let value = hold[length(hold) - 1]
alter vh43 dc = $&value
alter rh43 = 1k
let hold = v(xdut_stage4.xbam.x)
let value = hold[length(hold) - 1]
alter vh44 dc = $&value
alter rh44 = 1k
let hold = v(xdut_stage4.xbbm.ct)
let value = hold[length(hold) - 1]
alter vh45 dc = $&value
alter rh45 = 1k
let hold = v(xdut_stage4.xbbm.x)
let value = hold[length(hold) - 1]
alter vh46 dc = $&value
alter rh46 = 1k
let hold = v(xload_stage4.xbsp.ct)
let value = hold[length(hold) - 1]
alter vh47 dc = $&value
alter rh47 = 1k
let hold = v(xload_stage4.xbsp.x)
let value = hold[length(hold) - 1]
alter vh48 dc = $&value
alter rh48 = 1k
let hold = v(xload_stage4.xbsn.ct)
let value = hold[length(hold) - 1]
alter vh49 dc = $&value
alter rh49 = 1k
let hold = v(xload_stage4.xbsn.x)
let value = hold[length(hold) - 1]
alter vh50 dc = $&value
alter rh50 = 1k
let hold = v(xload_stage4.xbps.ct)
let value = hold[length(hold) - 1]
alter vh51 dc = $&value
alter rh51 = 1k
let hold = v(xload_stage4.xbps.x)
let value = hold[length(hold) - 1]
alter vh52 dc = $&value
alter rh52 = 1k
let hold = v(xdut_stage6.tp)
let hold = hold - v(fp_stage6) / 1
let value = hold[length(hold) - 1]
alter vh53 dc = $&value
alter rh53 = 1k
let hold = v(xdut_stage6.tn)
let hold = hold - v(fn_stage6) / 1
let value = hold[length(hold) - 1]
alter vh54 dc = $&value
alter rh54 = 1k
let hold = v(xdut_stage6.cms)
let hold = hold - v(fp_stage6) / 2
let hold = hold - v(fn_stage6) / 2
let value = hold[length(hold) - 1]
alter vh55 dc = $&value
alter rh55 = 1k
let hold = v(xdut_stage6.xbam.ct)
let value = hold[length(hold) - 1]
alter vh56 dc = $&value
alter rh56 = 1k
let hold = v(xdut_stage6.xbam.x)
let value = hold[length(hold) - 1]
alter vh57 dc = $&value
alter rh57 = 1k
let hold = v(xdut_stage6.xbbm.ct)
let value = hold[length(hold) - 1]
alter vh58 dc = $&value
alter rh58 = 1k
let hold = v(xdut_stage6.xbbm.x)
let value = hold[length(hold) - 1]
alter vh59 dc = $&value
alter rh59 = 1k
let settled = v(cmc_stage1)
let value = settled[length(settled) - 1]
set cmc_stage1 = "$&value"
let settled = v(cmc_stage2)
let value = settled[length(settled) - 1]
set cmc_stage2 = "$&value"
let settled = v(cmc_stage3)
let value = settled[length(settled) - 1]
set cmc_stage3 = "$&value"
let settled = v(cmc_stage4)
let value = settled[length(settled) - 1]
set cmc_stage4 = "$&value"
let settled = v(cmc_stage6)
let value = settled[length(settled) - 1]
set cmc_stage6 = "$&value"

* operating point with the clock stopped in amplification, at a finer tolerance
option reltol=1e-4
op
let shift = 1000 * (v(cmc_stage1) - $cmc_stage1)
echo "cmc_shift_stage1_mv = $&shift"
let shift = 1000 * (v(cmc_stage2) - $cmc_stage2)
echo "cmc_shift_stage2_mv = $&shift"
let shift = 1000 * (v(cmc_stage3) - $cmc_stage3)
echo "cmc_shift_stage3_mv = $&shift"
let shift = 1000 * (v(cmc_stage4) - $cmc_stage4)
echo "cmc_shift_stage4_mv = $&shift"
let shift = 1000 * (v(cmc_stage6) - $cmc_stage6)
echo "cmc_shift_stage6_mv = $&shift"

* differential loops, voltage and then current injection
alter @vdp_stage1[acmag] = 1
alter @vdn_stage1[acmag] = 1
alter @vdp_stage2[acmag] = 1
alter @vdn_stage2[acmag] = 1
alter @vdp_stage3[acmag] = 1
alter @vdn_stage3[acmag] = 1
alter @vdp_stage4[acmag] = 1
alter @vdn_stage4[acmag] = 1
alter @vdp_stage6[acmag] = 1
alter @vdn_stage6[acmag] = 1
alter @vdn_stage1[acphase] = 180
alter @vdn_stage2[acphase] = 180
alter @vdn_stage3[acphase] = 180
alter @vdn_stage4[acphase] = 180
alter @vdn_stage6[acphase] = 180
ac dec 30 1k 10g
wrdata loop_dm_v.dat v(op_stage1) v(on_stage1) v(fp_stage1) v(fn_stage1) v(op_stage2) v(on_stage2)
+ v(fp_stage2) v(fn_stage2) v(op_stage3) v(on_stage3) v(fp_stage3) v(fn_stage3) v(op_stage4)
+ v(on_stage4) v(fp_stage4) v(fn_stage4) v(op_stage6) v(on_stage6) v(fp_stage6) v(fn_stage6)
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
alter @vdn_stage1[acphase] = 0
alter @vdn_stage2[acphase] = 0
alter @vdn_stage3[acphase] = 0
alter @vdn_stage4[acphase] = 0
alter @vdn_stage6[acphase] = 0
alter @idp_stage1[acmag] = 1
alter @idn_stage1[acmag] = 1
alter @idp_stage2[acmag] = 1
alter @idn_stage2[acmag] = 1
alter @idp_stage3[acmag] = 1
alter @idn_stage3[acmag] = 1
alter @idp_stage4[acmag] = 1
alter @idn_stage4[acmag] = 1
alter @idp_stage6[acmag] = 1
alter @idn_stage6[acmag] = 1
alter @idn_stage1[acphase] = 180
alter @idn_stage2[acphase] = 180
alter @idn_stage3[acphase] = 180
alter @idn_stage4[acphase] = 180
alter @idn_stage6[acphase] = 180
ac dec 30 1k 10g
wrdata loop_dm_i.dat i(vdp_stage1) i(vdn_stage1) i(vdp_stage2) i(vdn_stage2) i(vdp_stage3)
+ i(vdn_stage3) i(vdp_stage4) i(vdn_stage4) i(vdp_stage6) i(vdn_stage6)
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
alter @idn_stage1[acphase] = 0
alter @idn_stage2[acphase] = 0
alter @idn_stage3[acphase] = 0
alter @idn_stage4[acphase] = 0
alter @idn_stage6[acphase] = 0

* stage 1 and stage 2: output common-mode loop and CMFB loop
alter @vdp_stage1[acmag] = 1
alter @vdn_stage1[acmag] = 1
alter @vdp_stage2[acmag] = 1
alter @vdn_stage2[acmag] = 1
ac dec 30 1k 10g
wrdata loop_cm_v_stage1.dat v(op_stage1) v(on_stage1) v(fp_stage1) v(fn_stage1)
wrdata loop_cm_v_stage2.dat v(op_stage2) v(on_stage2) v(fp_stage2) v(fn_stage2)
alter @vdp_stage1[acmag] = 0
alter @vdn_stage1[acmag] = 0
alter @vdp_stage2[acmag] = 0
alter @vdn_stage2[acmag] = 0
alter @idp_stage1[acmag] = 1
alter @idn_stage1[acmag] = 1
alter @idp_stage2[acmag] = 1
alter @idn_stage2[acmag] = 1
ac dec 30 1k 10g
wrdata loop_cm_i_stage1.dat i(vdp_stage1) i(vdn_stage1)
wrdata loop_cm_i_stage2.dat i(vdp_stage2) i(vdn_stage2)
alter @idp_stage1[acmag] = 0
alter @idn_stage1[acmag] = 0
alter @idp_stage2[acmag] = 0
alter @idn_stage2[acmag] = 0
alter @vcl_stage1[acmag] = 1
alter @vcl_stage2[acmag] = 1
ac dec 30 1k 10g
wrdata loop_cmfb_v_stage1.dat v(cmo_stage1) v(cmc_stage1)
wrdata loop_cmfb_v_stage2.dat v(cmo_stage2) v(cmc_stage2)
alter @vcl_stage1[acmag] = 0
alter @vcl_stage2[acmag] = 0
alter @icl_stage1[acmag] = 1
alter @icl_stage2[acmag] = 1
ac dec 30 1k 10g
wrdata loop_cmfb_i_stage1.dat i(vcl_stage1)
wrdata loop_cmfb_i_stage2.dat i(vcl_stage2)
alter @icl_stage1[acmag] = 0
alter @icl_stage2[acmag] = 0

* stage 3 and stage 6: output common-mode loop and CMFB loop
alter @vdp_stage3[acmag] = 1
alter @vdn_stage3[acmag] = 1
alter @vdp_stage6[acmag] = 1
alter @vdn_stage6[acmag] = 1
ac dec 30 1k 10g
wrdata loop_cm_v_stage3.dat v(op_stage3) v(on_stage3) v(fp_stage3) v(fn_stage3)
wrdata loop_cm_v_stage6.dat v(op_stage6) v(on_stage6) v(fp_stage6) v(fn_stage6)
alter @vdp_stage3[acmag] = 0
alter @vdn_stage3[acmag] = 0
alter @vdp_stage6[acmag] = 0
alter @vdn_stage6[acmag] = 0
alter @idp_stage3[acmag] = 1
alter @idn_stage3[acmag] = 1
alter @idp_stage6[acmag] = 1
alter @idn_stage6[acmag] = 1
ac dec 30 1k 10g
wrdata loop_cm_i_stage3.dat i(vdp_stage3) i(vdn_stage3)
wrdata loop_cm_i_stage6.dat i(vdp_stage6) i(vdn_stage6)
alter @idp_stage3[acmag] = 0
alter @idn_stage3[acmag] = 0
alter @idp_stage6[acmag] = 0
alter @idn_stage6[acmag] = 0
alter @vcl_stage3[acmag] = 1
alter @vcl_stage6[acmag] = 1
ac dec 30 1k 10g
wrdata loop_cmfb_v_stage3.dat v(cmo_stage3) v(cmc_stage3)
wrdata loop_cmfb_v_stage6.dat v(cmo_stage6) v(cmc_stage6)
alter @vcl_stage3[acmag] = 0
alter @vcl_stage6[acmag] = 0
alter @icl_stage3[acmag] = 1
alter @icl_stage6[acmag] = 1
ac dec 30 1k 10g
wrdata loop_cmfb_i_stage3.dat i(vcl_stage3)
wrdata loop_cmfb_i_stage6.dat i(vcl_stage6)
alter @icl_stage3[acmag] = 0
alter @icl_stage6[acmag] = 0

* stage 4: output common-mode loop and CMFB loop
alter @vdp_stage4[acmag] = 1
alter @vdn_stage4[acmag] = 1
ac dec 30 1k 10g
wrdata loop_cm_v_stage4.dat v(op_stage4) v(on_stage4) v(fp_stage4) v(fn_stage4)
alter @vdp_stage4[acmag] = 0
alter @vdn_stage4[acmag] = 0
alter @idp_stage4[acmag] = 1
alter @idn_stage4[acmag] = 1
ac dec 30 1k 10g
wrdata loop_cm_i_stage4.dat i(vdp_stage4) i(vdn_stage4)
alter @idp_stage4[acmag] = 0
alter @idn_stage4[acmag] = 0
alter @vcl_stage4[acmag] = 1
ac dec 30 1k 10g
wrdata loop_cmfb_v_stage4.dat v(cmo_stage4) v(cmc_stage4)
alter @vcl_stage4[acmag] = 0
alter @icl_stage4[acmag] = 1
ac dec 30 1k 10g
wrdata loop_cmfb_i_stage4.dat i(vcl_stage4)
alter @icl_stage4[acmag] = 0

* bias servo, current into its output and then into its fast node
alter @ibias_a[acmag] = 1
ac dec 30 1k 10g
wrdata loop_bias_a.dat v(vbp_main) v(xbias_main.rep)
alter @ibias_a[acmag] = 0
alter @ibias_b[acmag] = 1
ac dec 30 1k 10g
wrdata loop_bias_b.dat v(vbp_main) v(xbias_main.rep)
.endc
.end
