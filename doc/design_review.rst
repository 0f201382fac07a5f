Design review
=============

The plan of the converter was reviewed by reading, against the specification,
before design work began (cases 1 to 14). Cases 15 to 17 were found in the
first sign-off runs of the first transistor cut. The first cut was then read
and simulated in reduced benches, the plan was changed, and the changed
sections were reviewed again by reading (cases 18 to 29, from "Design review
of the architecture", section "Second round: the first transistor cut and the
changed plan"). The common-mode feedback as built departs from that plan in
its sense network (see below), and that change was reviewed once more by
reading and hand calculation, by a reviewer with no part in it (cases 30 to
36). Two later changes were reviewed the same way before design work: a held
common-mode sense, which was tried and reverted (cases 37 to 42), and the
floating-gate flash, which is in the design (cases 43 to 54).

The table keeps each failing case, its severity (S serious, M minor), the fix
adopted in the plan, and the test or run that covers it in this project. Where
that test or run is not built yet, the table says so, and the row or part
stands in ``signoff/pending``. The block benches (bootstrap, clock, ladder,
comparator, decoder and flash) run only when you type ``make blocks``, so a
case that rests on one of them is marked "not covered in CI".

.. list-table::
   :header-rows: 1
   :widths: 4 4 30 26 36

   * - No.
     - Sev.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - S
     - Rounding the calibrated output to 10 bits adds a second quantization
       error, so a perfect calibration with 230 uV of noise reaches only 55.8 dB.
     - The output word keeps two bits below the LSB and is floored once.
     - ``tests/test_correction.py`` (an ideal pipeline with alpha1 = 2 % in
       stages 1 to 3 gives at least 57 dB on the 12-bit word and at least
       1.5 dB more than rounded to 10 bits). Rows ``sndr`` and ``sfdr`` wait
       for the model (not built yet).
   * - 2
     - S
     - Without an offset term, a 3 mV stage offset turns into LMS gradient noise
       and a fit error of 1.1 to 8.7 LSB.
     - The LMS carries an offset term c0 that the correction does not use.
     - Not built yet: the model and its LMS unit test, rows
       ``cal_fit_mismatch`` and ``sndr_mismatch``.
   * - 3
     - S
     - Level errors are attenuated by the local slope error, and levels up to
       15/16 Vref force the fit to extrapolate to the 0.5 Vref residue.
     - The top level is the ladder ends (T = Vref). The OTA slope loss stays
       within 8 % at +-Vref.
     - The ``convert`` bench runs every level in calibration on transistors
       and checks the level bus against lvl in each sample, the top level
       included. Row ``cal_fit`` waits for the model (not built yet).
   * - 4
     - S
     - Uncalibrated codes step by 256 alpha1 at each stage-1 threshold, so a
       small threshold difference breaks the 2 LSB model agreement.
     - The coefficient registers reset to the typical alphas, generated from
       the tt block simulations.
     - Not built yet. The reset coefficients are zero until the model gives
       the typical alphas. Row ``model_agreement`` is pending. The ``convert``
       bench prints the gain error of stages 1 to 3 at each corner
       (``cal1_gain_error_pct`` to ``cal3_gain_error_pct``) and writes each
       calibration sample to ``calibration.csv`` for the model.
   * - 5
     - S
     - The OTA noise lines were too low, so the total exceeded 230 uV at 85 C.
     - Cs = 0.75 pF a side in stages 1 and 2, 3 units a half in stage 3, OTA
       noise budgeted at gamma.nf = 1.3.
     - The capacitor sizes are in ``mdac_front`` and ``mdac_middle``. Row
       ``noise`` waits for the model (not built yet).
   * - 6
     - S
     - The benches did not fit CI's time.
     - Costs are counted per corner and sample, and the ramp splits into runs
       side by side. CI aims at 30 minutes on 8 cores.
     - ``benches/ramp.py`` runs the 64 steps as two parts side by side, each
       with its own lead-in. ``convert`` and ``ramp`` print the CPU time of
       one conversion (``conversion_cpu_s``) from ngspice's own statistics,
       and the README records it with the CI wall time.
   * - 7
     - S
     - Mid-rail switches do not conduct at ss_cold.
     - First every switch at 0.4 to 0.8 V was bootstrapped. Case 22 replaces
       this fix.
     - Rows ``settling``, ``convert`` and ``startup`` at ss_cold. The
       ``bootstrap`` bench prints the on-conductance at ss_cold (not covered
       in CI).
   * - 8
     - S
     - The OTA swing is tightest at 1.08 V and 85 C, not at -40 C.
     - The swing row holds at 1.08 V at -40 and 85 C, and the stack is sized
       at ss_hot.
     - Row ``ota_swing`` (``swing`` bench at 1.08 V, -40 and 85 C).
   * - 9
     - M
     - The LMS update as first written diverged.
     - alpha(k) -= mu(k) e r^k.
     - Not built yet (model LMS test, RTL bench).
   * - 10
     - M
     - Uncalibrated, 512 x(1) is a half-integer, so rounding modes disagree.
     - floor(2048 x(1)) + 2048, once.
     - ``tests/test_correction.py`` (known codes, ideal pipeline within half
       an LSB). The RTL bench is not built yet.
   * - 11
     - M
     - With stage 1's top-plate parasitic, 52 dB gives 0.82 % gain error in
       stages 4 to 6.
     - ota_back has at least 53 dB.
     - The ``swing`` bench prints each OTA's peak gain. Rows ``sndr`` and
       ``sfdr`` wait for the model.
   * - 12
     - M
     - A 1 ns gap at ff_cold grows to about 2.3 ns at ss.
     - Gap of 1 ns at least at ff_cold and 2.5 ns at most at ss_hot, phases
       of 22.5 ns at least.
     - The ``settle`` bench uses the clock generator's own phases (row
       ``settling``). The ``clock`` bench prints phase and gap widths at
       every corner (not covered in CI).
   * - 13
     - M
     - At each hand-over, the last LMS updates can see the next stage's level.
     - Four idle periods with no update at each hand-over.
     - Not built yet (RTL sequence checks, row ``cal_time``). The ``convert``
       bench discards every sample in which a calibration control changes
       while its calibrated or assisting stage works, or in the period
       before.
   * - 14
     - M
     - The level bus settles in about 4 ns, not well under a nanosecond.
     - The text was corrected.
     - The ``convert`` bench reads the level bus at the end of both the
       calibrated and the assisting stage's amplification. The ``ladder``
       bench prints the level settling time (not covered in CI).
   * - 15
     - S
     - No bench ran the calibration path on transistors. When ``convert``
       first did, every calibration sample gave y - r within 0.5 LSB, but
       stages whose thresholds had moved to about +-200 mV could not see the
       assisted residue of about 2 alpha1 T. The figure could not tell a
       working calibration path from a blind backend, and the level and sign
       of each sample were read but never checked.
     - ``convert`` runs cal3, cal2 and cal1 in turn, with lvl and pn launched
       on the logic's clock edges and changed every sample, and checks every
       sample: the level bus against lvl within 1/128 of full scale, the
       calibrated stage's residue against -pn T, the assisted residue against
       twice the sum of the assisting stage's input and pn T, and the
       backend's reconstruction against the assisted residue within one
       backend step. The gain error of each calibrated stage is
       fitted from its assisted residues, with both signs of every stage.
     - Row ``convert`` at every corner, where a failed check fails the bench.
       ``tests/test_convert_post.py`` has known answers for stages 1 and 3 in
       both signs, and fails a swapped sign, a wrong level, an assisting
       stage that does not cancel the level or floats, and a blind backend.
   * - 16
     - S
     - Loop stability was shown for stage 1 only, while stage 2 drives a
       lighter load with less margin and two OTA designs were never analysed.
     - ``loop`` runs each MDAC design with its own next-stage load, for both
       loops, and reports the worst margins.
     - Rows ``phase_margin`` and ``cm_phase_margin``.
   * - 17
     - S
     - The start-up row passed with a dead OTA, because the output resets keep
       the outputs at vcm.
     - The start-up figure fails unless stage 1 gives the right residue for
       its known input.
     - Row ``startup``, and ``tests/test_stage_benches.py``, where a stage
       whose outputs only sit at their reset level fails.
   * - 18
     - S
     - The CMFB reset its control node to vbp in every sampling phase, so it
       was a proportional divider. The output common mode sank stage by stage
       (0.556 to 0.448 V at tt, 0.10 to 0.25 V in stage 2 at ss_cold).
     - An integrating two-phase SC CMFB that is never reset, with vbp from a
       replica half-OTA servoed to vcm.
     - Rows ``convert`` and ``settling`` at every corner. ``settle`` and
       ``convert`` print the worst output common-mode error against vcm at
       the end of amplification (``cm_error_mv``), ``convert`` over all six
       stages.
   * - 19
     - S
     - After the 2 us clock hold, the first conversions were off by up to
       117 LSB at tt. The ramp's four "bands" were the first five
       conversions of its four parts.
     - Benches discard conversions until every stage's output common mode is
       within 20 mV of its settled value, and print the count.
     - ``convert`` and every ``ramp`` part place their inputs after a lead-in
       of 12 conversions, measure the warm-up (``warmup_conversions``) and
       fail when it is longer than the lead-in. Rows ``convert`` and
       ``ramp``. ``tests/test_convert_post.py`` checks the count against a
       known decay, with the slowest stage in either order.
   * - 20
     - S
     - A four-input StrongARM's threshold scales with the input common mode:
       +133 mV at 0.555 V (stage 2), about +200 mV at 0.49 V (stage 3), which
       uses up the redundancy.
     - Thresholds within 50 mV of +-Vref/4 at every corner, at each stage's
       real common mode.
     - Row ``convert`` at every corner, with every stage's output common mode
       in ``cm_error_mv``. The ``comparator`` bench prints the thresholds at
       0.58, 0.60 and 0.62 V of input common mode at ss_cold (not covered in
       CI).
   * - 21
     - S
     - Stage 1 settled with tau = 3.9 ns at ss_hot (0.357 %). The CMFB cut
       the load current by 23 % and the positive output sat past the
       cascode's saturation edge.
     - Fix the common mode first, cut the CMFB capacitors, then add about
       25 % current within the power budget.
     - Row ``settling`` at ss_hot.
   * - 22
     - S
     - Bootstrapping every switch at 0.4 to 0.8 V took 17 drivers an MDAC,
       two thirds of the converter's devices, while a plain NMOS conducts
       2.1 mS at 0.4 V and a PMOS 1.6 mS at 0.8 V at ss_cold.
     - Only the input, vcm and output-reset switches are bootstrapped (at
       most five drivers an MDAC). vrefn and vln take plain NMOS, vrefp and
       vlp plain PMOS.
     - ``benches/device_count.py`` against 2,000 MOS, and
       ``conversion_cpu_s`` from ``convert``. Rows ``settling`` and
       ``convert`` at ss_cold.
   * - 23
     - S
     - The bootstrap driver grounded its boost plate while the gate was still
       at vin + vdd, so 1.35 V stood across a gate at ff_cold.
     - Disconnect from vin, take the bottom plate to vss with the gate still
       on the top plate, then discharge the gate through a series NMOS.
     - ``settle`` prints the stress margin of stage 1's drivers and switches
       at every corner (``stress_margin_v``). The ``bootstrap`` bench prints
       it at ff_cold (not covered in CI).
   * - 24
     - S
     - ``swing`` drove the OTAs from ideal sources and held their common mode
       with a gain-20 behavioural servo. At the real ss_hot common mode the
       room was about 0.29 Vpp a side against the 0.4 V row.
     - Swing is measured on each OTA inside its MDAC with its own CMFB, on a
       residue staircase.
     - Row ``ota_swing``.
   * - 25
     - S
     - A plain SC CMFB settles at vcm + d, where d is the load-gate voltage
       that the OTA needs minus vbp (28 mV in the first cut gives +34 mV in
       stage 1 and +58 mV in stage 2).
     - vbp from a replica half-OTA servoed to vcm, so the SC CMFB corrects
       only mismatch.
     - ``cm_error_mv`` from ``settle`` and ``convert``. ``loop`` prints the
       replica servo's margin and ``startup`` starts it from zero.
   * - 26
     - S
     - With 2 pF of load gates on cmc and refresh capacitors of Cc/4, the
       CMFB converges by 0.92 a period, so a 50 mV start leaves 28 mV after
       1 us against the 20 mV start-up row.
     - An error amplifier between the SC node and the load gates, or larger
       refresh capacitors driving a fraction of each load, for 0.7 a period
       or less at every corner.
     - Row ``startup``. ``settle`` prints the convergence factor from a
       known kick of stage 1's control node.
   * - 27
     - S
     - The stage's own input switches open 0.3 to 0.6 ns after the strobe and
       inject about 20 fC a side into the previous stage's output while the
       comparator may still be deciding at ss_cold.
     - Decisions land at least 0.3 ns before that disturbance at ss_cold,
       through a later edge of the input switches.
     - Row ``convert`` at ss_cold. The ``comparator`` bench prints the
       decision time at ss_cold and the ``decoder`` bench the delay of the
       input switches' edge (not covered in CI).
   * - 28
     - M
     - The CMFB loop broken at cmc alone has a DC gain of about 0.31, because
       the path through the top plates dominates the common-mode loop.
     - The common-mode stability row is taken on the whole output
       common-mode loop, broken at the outputs. A loop that never reaches
       unity where it must is a failure, not a skip.
     - Row ``cm_phase_margin``. The loop broken at cmc alone is printed.
   * - 29
     - M
     - A 10 um top-plate reset switch at 0.46 V with the whole 1.34 pF top
       plate gives 1.5 ns, and at 9 MHz about -54 dBc of third harmonic from
       the skew between comparators and MDAC.
     - The top-plate reset is sized for the whole top plate, 40 um or more
       in stages 1 and 2. Changed after case 33: 20 um with a 10 um dummy,
       0.3 ns with the whole top plate at ss_cold.
     - Stretch row ``sndr_9mhz``, which waits for the model (not built yet).
   * - 55
     - S
     - The stage-1 loop crossed unity at 49.5 MHz at ss_hot (3.2 ns, budget
       2.4 ns), and 2 ns solver steps hid the tail.
     - 0.3 um input pairs, and ``settle`` simulates the whole converter at
       0.1 ns.
     - Row ``settling``.
   * - 56
     - M
     - The README named no ramp for the start-up row, which fails at ss_cold
       after a 10 ns supply ramp, and counted the CMFB loop in
       cm_phase_margin.
     - Both now say what they cover.
     - Rows ``startup`` and ``cm_phase_margin``.


Review of the common-mode feedback as built
-------------------------------------------

The plan allowed an error amplifier between the switched-capacitor node and the
load gates. As built, about half of each OTA load takes vbp from the replica
servo and the rest takes cmc. Two sense capacitors of one unit tie the outputs
to a sense node that is reset to vcm while the outputs are reset, in place of
refresh capacitors. A source-degenerated error amplifier compares the sense
node with vcm and integrates onto cmc. The reviewer worked the cases below
through that description and the plan, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 4 30 26 36

   * - No.
     - Sev.
     - Failing case
     - Fix
     - Covered by
   * - 30
     - S
     - The error amplifier integrates its own offset through the sampling
       phase too, so the output common-mode error is about 2.8 times its
       offset. With 3.5 mV sigma, one stage in three mismatch samples passes
       20 mV about one time in two. The same current rails cmc over a long
       clock hold.
     - The input pair was made 8/1 um with 4/4 um tails and a PMOS mirror of
       16.8/1.2 um, about 1.4 mV sigma. Gating the amplifier's output to the
       amplification phase was not adopted, because its switch would kick
       cmc at every phase edge.
     - ``cm_error_mv`` from ``convert`` at every corner; the warm-up count
       after the 2 us hold. The mismatch samples of ``convert`` judge the
       codes, not the common mode.
   * - 31
     - S
     - A quarter of the load on cmc gives too little authority against the
       replica's single-finger mismatch (about 6 % sigma of load current) and
       the incoming common-mode error.
     - Half of each load in ota_front, two fifths in ota_middle and two
       thirds in ota_back take cmc. The loop gain a period does not change,
       because cmc's capacitance is those same gates.
     - ``convert`` and ``convert_mismatch`` at every corner.
   * - 32
     - S
     - The loop gain a period was not derived for any stage or corner, and
       the two-stage runs rang at ss_cold.
     - The ringing came from top-plate charge dumped into a 3 pF vcmi, which
       coupled the two phase groups. vcmi has 20 pF, and the amplifiers are
       degenerated to about 50, 16 and 9 uS in the front, middle and back
       stages.
     - ``settle`` prints the factor a period from a known kick of stage 1's
       control node (``cmfb_factor``); ``convert`` prints the warm-up count.
   * - 33
     - S
     - The half-size dummy of a 40 um top-plate reset adds about 60 fF to each
       top plate, so tau at ss_hot grows by 5 % and settling fails.
     - 20 um reset switches with 10 um dummies on the complement of their own
       early phase.
     - Row ``settling`` at ss_hot.
   * - 34
     - M
     - A 4/1 um pair with its gates at 0.6 V sits in moderate inversion at
       ss_cold, with its tails at the edge of saturation.
     - The pair is 8/1 um, and the servo pair in ``bias`` 16/0.5 um. Resetting
       the sense node to a level near 0.8 V was not adopted.
     - ``convert`` and ``settle`` at ss_cold.
   * - 35
     - M
     - The 36 kohm from rep to the filtered copy of vcm drags the servo's
       own reference at power-up and adds the filter resistance to its
       offset.
     - The 36 kohm returns to vcm, and only the servo's reference input is
       filtered.
     - Row ``startup``.
   * - 36
     - M
     - The power budget leaves out the error amplifiers, the replica and the
       servo (about 0.15 mW).
     - Counted in ``analog_power`` at tt.
     - Row ``analog_power``.


Review of the held common-mode sense
------------------------------------

In the converter, the output common mode of stages 4 to 6 dips by up to
100 mV in the first nanoseconds of amplification, and the integrating CMFB
set the average of the phase to vcm, so its end sat 15 to 25 mV high. The
change put to review added a hold node ch between the sense node and the error
amplifier, tracking during amplification and holding during sampling, and
switched the amplifier's reference input between ch (amplification) and vcm
(sampling), so that only the held end of amplification would be integrated.
A reviewer with no part in it worked the cases below through the
specification and that change, by hand and with one ngspice deck of the switch
network at ss, 1.08 V, -40 and 85 C.

.. list-table::
   :header-rows: 1
   :widths: 4 4 30 26 36

   * - No.
     - Sev.
     - Failing case
     - Fix
     - Covered by
   * - 37
     - S
     - The switches' charge on cms, ch and the reference node is not
       balanced, so the end of amplification is regulated to -16 mV at ss,
       1.08 V, and about -20 mV at 1.32 V.
     - A 1/0.13 um dummy on cms and a dummy on ch. In a private three-stage
       bench (stages 4 to 6 and the flash, ss_hot) the sampled-only loop with these dummies still settled at -18 to
       -22 mV, because the reference input was pulled towards vcm through the
       hold switch while the complementary phases crossed. The reference
       switching was then dropped (reference on vcm, ch held through
       sampling), which in the whole converter let stage 6's common mode
       swing by 80 mV from sample to sample (case 39). Both were reverted.
       Only the sense reset switch was made smaller.
     - ``cm_error_mv`` from ``convert`` at every corner.
   * - 38
     - S
     - With the reference switched, the error amplifier's offset reaches the
       output 3.17 times (2.27 before), 18.6 mV at 3 sigma in stages 4 to 6.
     - Not needed once the reference stays on vcm: the amplifier integrates
       its offset through both phases, as before the change.
     - ``cm_error_mv`` from ``convert``. The mismatch samples of ``convert``
       judge the codes, not the common mode.
   * - 39
     - M
     - As a sampled loop with the hold, the correction acts one period late,
       the factor a period cannot fall below 0.48, and the loop rings above a
       loop gain of about 1.2 and is unstable above 2.5. A private run with
       twice the transconductance alternated the common mode of stage 4 by
       +-120 mV from period to period.
     - A variant that kept the continuous integration and added the held
       value during sampling still corrected one period late: in the
       converter at tt it amplified the sample-to-sample common-mode error
       that each stage passes on, to -80 to +65 mV in stage 6. The hold was
       reverted, and the plain integrating CMFB stays.
     - ``convert`` prints the warm-up count; ``loop`` judges the whole
       output common-mode loop of every stage.
   * - 40
     - M
     - With the reference switched, the reference node floats 16.5 mV off
       vcm through the non-overlap gap, so the error moves with the gap.
     - Not applicable once the reference stays on vcm.
     - None needed.
   * - 41
     - M
     - With the clock stopped in amplification, the loop drifts with the
       amplifier's offset, and recovery takes about ten periods.
     - Not applicable once the hold was reverted: the plain integrating
       CMFB keeps regulating while the stage amplifies. The converter benches
       hold the clock 2 us and measure the warm-up count.
     - ``convert`` warm-up count.
   * - 42
     - M
     - If the hold switch opens after the next stage's input switches, ch
       captures their kick one for one.
     - Not applicable once the hold was reverted. In the private bench ch
       moved by about 4 mV at the edge.
     - None needed.

The hold was not kept (cases 37 and 39), so the design has none of these
switches. The reviewer found no failure in the tracking time of ch at ss, -40 C,
1.08 V (tau about 1.9 ns), in 60 ps of skew between a switch and its dummy, in
start-up from either rail, in the mismatch of the new switches, or in the
device count.

Review of the floating-gate flash
---------------------------------

The four-input flash comparators moved their outer thresholds by 1.5 to 2
times any shift of stage 6's output common mode, which varies from sample to
sample by 10 to 25 mV and by up to 55 mV after a calibration hand-over at
ss_hot. The change put to review gives each comparator two floating gates.
Each gate is reset to tap 24 while stage 6 is reset, then follows its input
through one 29 fF capacitor and a reference step of the ladder through an
equal one, so a threshold rests on a capacitor ratio and the common mode
reaches both gates alike. Both pairs of the four-input comparator sit on the
gates. A reviewer with no part in it worked the cases below through the
specification and the changed plan, by hand and with two ngspice decks (the
switches' conductance at each corner, and the reset and step charge on the
whole ladder at tt, ss_cold and ff_cold).

.. list-table::
   :header-rows: 1
   :widths: 4 4 30 26 36

   * - No.
     - Sev.
     - Failing case
     - Fix
     - Covered by
   * - 43
     - S
     - The gates carry only 0.42 of the input, so the comparator's offset
       counts 2.4 times at the input: 20.8 mV sigma with 1/0.2 um inputs,
       against 17.4 mV for the four-input comparator at full input. Neither
       keeps a row of 15 thresholds within 25 mV at 3 sigma.
     - The input devices are 2/0.2 um, about 15 mV sigma at the input. A
       preamplifier, or larger devices with larger gate capacitors, would be
       needed for 25 mV at 3 sigma, and both load stage 6 further.
     - ``convert`` mismatch samples (calibration checks). The flash offset
       stands in ``signoff/pending``.
   * - 44
     - M
     - The end of the gate reset (s1 falling) and the reference step (rw
       falling) are not tied to stage 6's reset. The clock bench at ss_cold
       puts the fall of s1 2.3 ns after p2 falls and 28 ps before p1 crosses
       mid-rail, so the gates are let go as stage 6 starts to amplify.
     - None adopted. Whatever stage 6 has moved by then enters every
       threshold as a gain error of the flash.
     - ``convert`` calibration checks (backend against the assisted residue)
       at every corner.
   * - 45
     - M
     - The comment claimed that the comparators are back in reset before the
       gates are reset, but the reset enable comes one gate delay before the
       strobe ends.
     - The comment was corrected. The strobe lasts at least 0.85 ns, so
       every decision has latched by then.
     - None needed.
   * - 46
     - M
     - The reviewer counted at least 102 MOS for separate step and hold nodes
       a comparator, and warned that sharing a node between comparators j and
       -j lets the one that decides first disturb the other by about 4.7 mV at
       its input.
     - The flash keeps the shared nodes (72 MOS, 1,884 in the converter).
     - ``flash`` bench thresholds (not covered in CI).
   * - 47
     - none
     - Stage 6's common mode at the strobe and after a calibration hand-over,
       the original failure: a 55 mV shift moves a threshold by 0.4 mV at the
       input, against 80 to 110 mV before.
     - None needed.
     - ``convert`` at ss_hot, and the ``flash`` bench at three common modes
       (not covered in CI).
   * - 48
     - none
     - Capacitor ratio and gate parasitic mismatch: 0.13 to 0.89 mV and
       1.6 mV sigma at the input.
     - None needed.
     - None.
   * - 49
     - none
     - Reset level and switch conductance at every corner: the reset PMOS
       conducts 140 uS at ss_cold at 0.7 V, and the gates sit at 0.716 to
       0.720 V at the strobe.
     - None needed.
     - None.
   * - 50
     - none
     - Reset and step switch charge on the ladder, and leakage: tap 24 moves
       by 12 to 16 mV at the reset, after the gates are isolated, and
       thresholds by 0.2 mV or less.
     - None needed.
     - None.
   * - 51
     - none
     - Kickback onto the floating gates: about 24 mV of common mode at the
       gates, and about 10 fC into stage 6, against about 12 fC before. The
       reviewer advised keeping the 0.5 pF absorbers at the flash inputs.
     - The absorbers were removed after case 53. With the common mode
       rejected at the gates, the kick into stage 6 no longer moves the
       thresholds.
     - ``convert`` at every corner, and the ``flash`` bench (not covered in
       CI).
   * - 52
     - none
     - Memory from sample to sample on the gates: the reset leaves e^-40 of
       the previous sample.
     - None needed.
     - None.
   * - 53
     - not shown
     - Stage 6's settling with the added load (about 255 fF a side during
       amplification). Not shown by the reviewer. In ``convert`` at ss_hot
       with the new flash and the absorbers, stage 6's gain fell to 1.75
       (1.86 before), and one calibration check failed by 1.05 backend steps.
     - The absorbers were removed.
     - ``convert`` calibration checks at every corner.
   * - 54
     - none
     - Start-up from zero, the gates' range and the timing of the strobe and
       rw at ss_cold and ff_cold.
     - None needed.
     - None.
