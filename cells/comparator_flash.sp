* StrongARM comparator with SR latch, flash sizes

.subckt comparator_flash inp inn refp refn clk q qb vdd vss

* clocked tail
xm0 tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 200 uA peak into four inputs

* input pairs
* The flash ties both pairs to one floating gate a side, which carries about 0.4
* of the input, so the offset counts 2.5 times at the input. At 0.4 um2 a
* device the pair offset is about 6 mV sigma at the gates, 15 mV at the input.
xm1 da inp tail vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 da refn tail vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xm1
xm3 db inn tail vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xm1
xm4 db refp tail vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xm1

* regenerative latch
xm5 outa outb da vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ longer for matching, gain of the inputs divides its offset
xm6 outb outa db vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xm5
xm7 outa outb vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ restores the losing side to vdd
xm8 outb outa vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xm7

* reset while clk is low
xm9 outa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge in well under 1 ns
xm10 outb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xm9

* set-reset latch
* The latch state loads outa and outb unequally, which leaves a hysteresis of a few mV.
xm11 q outa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets q against xm13 well inside 0.5 ns
xm12 qb outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets qb against xm14, matches xm11
xm13 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds q low, weaker than xm11
xm14 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds qb low, weaker than xm12
xm15 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeps q high between decisions
xm16 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeps qb high while q is low, matches xm15

* wire loads
xcw1 outa vss cparasitic c=1f
xcw2 outb vss cparasitic c=1f
xcw3 q vss cparasitic c=1f
xcw4 qb vss cparasitic c=1f
xcw5 tail vss cparasitic c=0.5f

.ends comparator_flash
