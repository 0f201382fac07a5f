* Pipeline stages

.subckt stage_front vinp vinn voutp voutn qh ql vrefp vrefn vcm vcmi vlp vln t12 t20
+ vbp vtail vcn vcp ps psb pse pseb pa pab strobe cs ca pn pnprev pnq vdd vss
xmdac vinp vinn voutp voutn voutp voutn cm cm vrefp vrefn vcm vcmi vlp vln vbp vtail vcn vcp
+ ps psb pse pseb pa pab sin ahi alo amid alvp alvn bmid blvp blvn vdd vss mdac_front
xhigh vinp vinn t20 t12 strobe qh qhb vdd vss comparator_stage
xlow vinp vinn t12 t20 strobe ql qlb vdd vss comparator_stage
xdec qh ql cs ca pn pnprev pnq ps pa sin ahi alo amid alvp alvn bmid blvp blvn vdd vss stage_decoder
.ends

.subckt stage_middle vinp vinn voutp voutn qh ql vrefp vrefn vcm vcmi vlp vln t12 t20
+ vbp vtail vcn vcp ps psb pse pseb pa pab strobe cs ca pn pnprev pnq vdd vss
xmdac vinp vinn voutp voutn voutp voutn cm cm vrefp vrefn vcm vcmi vlp vln vbp vtail vcn vcp
+ ps psb pse pseb pa pab sin ahi alo amid alvp alvn bmid blvp blvn vdd vss mdac_middle
xhigh vinp vinn t20 t12 strobe qh qhb vdd vss comparator_stage
xlow vinp vinn t12 t20 strobe ql qlb vdd vss comparator_stage
xdec qh ql cs ca pn pnprev pnq ps pa sin ahi alo amid alvp alvn bmid blvp blvn vdd vss stage_decoder
.ends

.subckt stage_back vinp vinn voutp voutn qh ql vrefp vrefn vcm vcmi vlp vln t12 t20
+ vbp vtail vcn vcp ps psb pse pseb pa pab strobe cs ca pn pnprev pnq vdd vss
xmdac vinp vinn voutp voutn voutp voutn cm cm vrefp vrefn vcm vcmi vlp vln vbp vtail vcn vcp
+ ps psb pse pseb pa pab sin ahi alo amid alvp alvn bmid blvp blvn vdd vss mdac_back
xhigh vinp vinn t20 t12 strobe qh qhb vdd vss comparator_stage
xlow vinp vinn t12 t20 strobe ql qlb vdd vss comparator_stage
xdec qh ql cs ca pn pnprev pnq ps pa sin ahi alo amid alvp alvn bmid blvp blvn vdd vss stage_decoder
.ends
