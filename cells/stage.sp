* Pipeline stages

.subckt stage_front vinp vinn voutp voutn qh ql vrefp vrefn vcm vcmi vlp vln t12 t20
+ vbp vtail vcn vcp ps psb pse pseb pa pab strobe cs ca pn pnprev pnq vdd vss
xmdac vinp vinn voutp voutn voutp voutn cm cm vrefp vrefn vcm vcmi vlp vln vbp vtail vcn vcp
+ ps psb pse pseb pa pab sin ahi ahib alo alob amid alvp alvpb alvn alvnb bmid blvp blvpb blvn blvnb vdd vss mdac_front
xhigh vinp vinn t20 t12 strobe qh qhb vdd vss comparator_stage
xlow vinp vinn t12 t20 strobe ql qlb vdd vss comparator_stage
xdec qh ql cs ca pn pnprev pnq ps pa sin ahi ahib alo alob amid alvp alvpb alvn alvnb
+ bmid blvp blvpb blvn blvnb vdd vss stage_decoder
.ends

.subckt stage_middle vinp vinn voutp voutn qh ql vrefp vrefn vcm vcmi vlp vln t12 t20
+ vbp vtail vcn vcp ps psb pse pseb pa pab strobe cs ca pn pnprev pnq vdd vss
xmdac vinp vinn voutp voutn voutp voutn cm cm vrefp vrefn vcm vcmi vlp vln vbp vtail vcn vcp
+ ps psb pse pseb pa pab sin ahi ahib alo alob amid alvp alvpb alvn alvnb bmid blvp blvpb blvn blvnb vdd vss mdac_middle
xhigh vinp vinn t20 t12 strobe qh qhb vdd vss comparator_stage
xlow vinp vinn t12 t20 strobe ql qlb vdd vss comparator_stage
xdec qh ql cs ca pn pnprev pnq ps pa sin ahi ahib alo alob amid alvp alvpb alvn alvnb
+ bmid blvp blvpb blvn blvnb vdd vss stage_decoder
.ends

* Stage 4 takes the level bus while it assists the calibration of stage 3.
.subckt stage_back vinp vinn voutp voutn qh ql vrefp vrefn vcm vcmi vlp vln t12 t20
+ vbp vtail vcn vcp ps psb pse pseb pa pab strobe cs ca pn pnprev pnq vdd vss
xmdac vinp vinn voutp voutn voutp voutn cm cm vrefp vrefn vcm vcmi vlp vln vbp vtail vcn vcp
+ ps psb pse pseb pa pab sin ahi ahib alo alob amid alvp alvpb alvn alvnb bmid blvp blvpb blvn blvnb vdd vss mdac_back
xhigh vinp vinn t20 t12 strobe qh qhb vdd vss comparator_stage
xlow vinp vinn t12 t20 strobe ql qlb vdd vss comparator_stage
xdec qh ql cs ca pn pnprev pnq ps pa sin ahi ahib alo alob amid alvp alvpb alvn alvnb
+ bmid blvp blvpb blvn blvnb vdd vss stage_decoder
.ends
