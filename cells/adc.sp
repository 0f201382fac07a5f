* Converter top level

.subckt adc vinp vinn vrefp vrefn vcm ibias clk cal1 cal2 cal3 lvl0 lvl1 pn
+ qh1 ql1 qh2 ql2 qh3 ql3 qh4 ql4 qh5 ql5 qh6 ql6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 vdd vss

* clocks, bias and references
xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s2 vdd vss clock_generator
xbias ibias vtail vcn vcp vbp vcmi vcm vdd vss bias
xladder vrefp vrefn t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 vlp vln lvl0 lvl1 cal1 cal2 cal3 p1 p1b p2 p2b vdd vss ladder

* reference decoupling
xdecp vrefp vss cap_cmim w=116u l=116u  $ 20 pF against DAC kicks
xdecn vrefn vss cap_cmim w=116u l=116u  $ 20 pF
xdecm vcm vss cap_cmim w=116u l=116u  $ 20 pF

* wire loads
xwr1p r1p vss cparasitic c=5f  $ stage-to-stage run
xwr1n r1n vss cparasitic c=5f
xwr2p r2p vss cparasitic c=5f
xwr2n r2n vss cparasitic c=5f
xwr3p r3p vss cparasitic c=5f
xwr3n r3n vss cparasitic c=5f
xwr4p r4p vss cparasitic c=5f
xwr4n r4n vss cparasitic c=5f
xwr5p r5p vss cparasitic c=5f
xwr5n r5n vss cparasitic c=5f
xwr6p r6p vss cparasitic c=8f  $ fans out to 15 flash comparators
xwr6n r6n vss cparasitic c=8f
xwp1 p1 vss cparasitic c=40f  $ phase lines span all six stages
xwp2 p2 vss cparasitic c=40f
xws1 s1 vss cparasitic c=30f
xws2 s2 vss cparasitic c=20f
xwlp vlp vss cparasitic c=20f  $ level bus to four stages
xwln vln vss cparasitic c=20f

* six stages
xstage1 vinp vinn r1p r1n qh1 ql1 vrefp vrefn vcm vcmi vlp vln t12 t20 vbp vtail vcn vcp
+ p1 p1b p1e p1eb p2 p2b s1 cal1 vss pn vss pnq1 vdd vss stage_front
xstage2 r1p r1n r2p r2n qh2 ql2 vrefp vrefn vcm vcmi vlp vln t12 t20 vbp vtail vcn vcp
+ p2 p2b p2e p2eb p1 p1b s2 cal2 cal1 pn pnq1 pnq2 vdd vss stage_front
xstage3 r2p r2n r3p r3n qh3 ql3 vrefp vrefn vcm vcmi vlp vln t12 t20 vbp vtail vcn vcp
+ p1 p1b p1e p1eb p2 p2b s1 cal3 cal2 pn pnq2 pnq3 vdd vss stage_middle
xstage4 r3p r3n r4p r4n qh4 ql4 vrefp vrefn vcm vcmi vlp vln t12 t20 vbp vtail vcn vcp
+ p2 p2b p2e p2eb p1 p1b s2 vss cal3 pn pnq3 pnq4 vdd vss stage_back
xstage5 r4p r4n r5p r5n qh5 ql5 vrefp vrefn vcm vcmi vlp vln t12 t20 vbp vtail vcn vcp
+ p1 p1b p1e p1eb p2 p2b s1 vss vss pn vss pnq5 vdd vss stage_back
xstage6 r5p r5n r6p r6n qh6 ql6 vrefp vrefn vcm vcmi vlp vln t12 t20 vbp vtail vcn vcp
+ p2 p2b p2e p2eb p1 p1b s2 vss vss pn vss pnq6 vdd vss stage_back

* backend flash
xflash r6p r6n t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 s1 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 vdd vss flash4
.ends
