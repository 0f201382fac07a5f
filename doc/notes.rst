Design notes
============

Each entry is a failure met while the converter was designed, with its cause
and the fix adopted. Every figure is from a schematic simulation (transistors
with estimated wire loads): either the block bench named in the entry, run at
the corner given, or the sign-off run of this landing.

Whole-converter operating point
-------------------------------

Failure
   The transient operating point of the whole converter, with every supply at
   its final value, failed in ngspice ("timestep too small", then "The
   operating point could not be simulated successfully"), after more than two
   minutes of gmin and source stepping.

Cause
   Thousands of floating switched-capacitor and bootstrap nodes, latches and
   the SC CMFB have no unique DC solution with the clocks frozen.

Fix
   The converter testbench ramps the supply, references and bias together
   from zero in 4 ns. The operating point at zero is found at once, and the
   first three conversions are discarded while the circuit settles.

Simulation time of the whole converter
--------------------------------------

Failure
   A 300 ns run of the whole converter at tt (with a behavioural stand-in for
   the ladder) took 398 s of one core, about 66 s a 50 ns conversion, against
   a floor of 20 s in the plan. ngspice reported 12,056 iterations at 33 ms
   each, 3,226 timepoints, 579 of them rejected.

Cause
   About 2,500 MOS devices, well over the 2,000 of the plan: 21 bootstrap
   drivers of 10 MOS in every MDAC and 110 MOS in every stage decoder.

Fix
   None yet. The ``convert`` bench was cut to 42 periods (12 normal
   conversions and 14 in calibration), and runs with reltol = 1e-3, which
   keeps node errors near 0.6 mV, well inside its 24 LSB row. Slimmer
   decoders and bootstrap drivers are the next step.

Bias still settling when the clock starts
-----------------------------------------

Failure
   In a whole-converter run at tt that started the clock 5 ns after the
   supply ramp, every stage residue stayed within a few mV of zero, so stages
   2 to 6 decided on noise. At 150 ns, vbp was still falling from 0.85 V,
   vcp from 0.76 V, and vcn sat at 0.2 V with the NMOS cascodes off.

Cause
   The bias branches carry 5 uA each and load six OTAs, so the bias nodes
   settle over microseconds after power-up.

Fix
   The converter testbench holds the clock low for 2 us after the supply ramp,
   as a system would before it starts converting. The held part costs few time
   steps because nothing switches.

Bootstrap drivers on bias nodes
-------------------------------

Failure
   With the CMFB reset switch and the top-plate reset switches bootstrapped,
   vbp fell from 0.76 V to 0.52 V in a stage-1 run at tt.

Cause
   Each switch_bootstrap driver charges its boost capacitor bottom plate from
   its vin pin at every turn-on, about 0.3 pF times vin. A bias node with a few
   microamperes cannot supply that charge every period.

Fix
   The top-plate reset switches to vcmi are driven directly by pse (vcmi is at
   most 0.40 V, where a 10/0.13 um NMOS measured 471 ohm at ss_cold), and vcmi
   is decoupled with 3 pF. The CMFB switch to vbp takes its gate from the
   driver of the output reset switches, so no driver draws from vbp.

Common-mode feedback without loop gain
--------------------------------------

Failure
   The ``settle`` bench gave 0.513 % at tt and 9.53 % at ss_hot against the
   0.1 % row, with the output common mode at 0.82 to 0.84 V in amplification.

Cause
   The CMFB output took its DC from vbp through a 20 kohm resistor, and one
   75 fF sense capacitor a side was swamped by about 2 pF of PMOS load gates,
   so the common-mode loop gain never reached unity.

Fix
   A switched-capacitor CMFB: the sense capacitors are three units a side and
   are reset to vcm - vbp during sampling, while the outputs sit on vcm. In
   the sign-off run of this landing, ``settle`` gave 0.039 % at tt, but still
   0.357 % at ss_hot and 0.101 % at ss_cold, so the row stays open.

Flash thresholds pulled toward zero
-----------------------------------

Failure
   On a plain rppd ladder, the ``flash`` bench at tt found thresholds off by
   more than 12 mV toward zero for abs(j) >= 2, against a few mV.

Cause
   At each strobe, the fifteen comparators draw charge from their taps and
   from the shared input. A bare tap dipped by over 100 mV.

Fix
   Each tap carries 1 pF of MIM inside flash4. The remaining error comes from
   the input kick through the source impedance and stays open. Referred to the
   converter input, 20 mV at the flash is about 0.4 LSB.

Latch keepers too strong
------------------------

Failure
   The ladder's level latch never updated, and the decoder's pn master latch
   froze.

Cause
   Keepers of minimum length overpowered the transmission gates and the
   series PMOS that write the latch.

Fix
   Keepers of 1 um (ladder) and 1.5 um (decoder) length.

Clock gap spread over corners
-----------------------------

Failure
   Gate delays spread about 2.4 times between ff_cold and ss_hot, nearly the
   whole 1 to 2.5 ns window of the non-overlap gap.

Cause
   A gap set by inverter delays alone scales with the device corner.

Fix
   An rppd and cap_cmim RC in the non-overlap feedback sets the gap (1.03 ns
   at ff_cold, 2.11 ns at ss_hot in the ``clock`` bench). The early lead of
   p1e and p2e still reaches 0.57 ns at both slow corners, above 0.5 ns, and
   stays open.

Bootstrap driver above VDD
--------------------------

Failure
   The ``bootstrap`` bench found up to 1.24 V at tt, 1.20 V at ss_cold (held
   1.145 V against a 1.08 V supply) and 1.35 V at ff_cold across a gate.

Cause
   Edge coupling from the enable into inner nodes, a bottom plate that dips
   below ground at turn-on, and at ss_cold a gate that lags the falling bottom
   plate at turn-off with vin at 0.8 V.

Fix
   None yet. The driver stays in the design and the overstress is listed in
   ``signoff/pending``.

Kit and simulator traps
-----------------------

* A global ``.param`` named ``wp`` or ``lp`` breaks the kit's MOS subcircuits
  ("Undefined parameter [l]"). Sizes are written as numbers.
* A stage with its bootstrap drivers has no operating point (gmin and source
  stepping fail). ``.option rshunt=1e10`` lets the stage benches start.
* An rppd segment of 125 ohm needs w = 2 um and l = 0.69 um, because each
  contact head adds about 35 ohm um over w.
* The step argument of ``tran`` caps the time step: 20 ps made a 100 ns stage
  run take minutes. The converter benches give a separate maximum step.

Start-up reading past the end of the run
----------------------------------------

Failure
   In the first whole sign-off run, the ``startup`` bench gave no figure at
   ss_cold and ss_hot ("sample time outside the record").

Cause
   The settled point was read 22 ns into the first amplification after
   2.97 us. At the slow corners p2 rises later, so that point fell beyond the
   3 us run.

Fix
   The settled point is read after 2.47 us. Computed from the same runs'
   waveforms, the row then holds at every corner, with a common-mode error
   of at most 0.003 mV and a residue error of at most 0.43 % (ss_hot).

Mismatch sample lost in the supply ramp
---------------------------------------

Failure
   In the first whole sign-off run, the third fixed-seed mismatch sample of
   ``convert`` stopped at 2.1 ns with "Timestep too small", trouble with node
   vrefp.

Cause
   Not found yet. It happens inside the 4 ns ramp of supply and references,
   while every junction and bootstrap node moves at once.

Fix
   None yet. A slower ramp is the first thing to try. The row stands in
   ``signoff/pending``.

Ramp runs at the tighter tolerance
----------------------------------

Failure
   Each of the four parts of the ``ramp`` bench took well over 40 minutes of
   CPU for 24 clocked periods in the first whole sign-off run, longer than the
   42 periods of ``convert``.

Cause
   The ramp decks were written with reltol = 1e-4, where ``convert`` uses
   1e-3.

Fix
   The ramp decks use reltol = 1e-3 like ``convert``.

Conversion errors in bands of the input
---------------------------------------

Failure
   ``convert`` missed its 24 LSB row at every corner (116.6 LSB at tt, 245 LSB
   at ss_cold), and ``ramp`` at tt (104.8 LSB). On the ramp, 19 of 64 steps
   were off by more than 24 LSB, in four bands of the input: -380 to -332 mV,
   -175 to -127 mV, +30 to +78 mV and +223 to +259 mV. Every calibration sample
   of ``convert`` stayed within 1.5 LSB at every corner.

Cause
   Not found yet, because the stage residues were not probed in those runs.
   The bands repeat with the stage-1 and stage-2 decision regions, which
   points at residues that a stage cannot deliver in part of its range. The
   output common mode in amplification sits 35 to 60 mV below vcm in the
   stage benches (0.565 V in ``startup`` at tt), and the tail-less input pairs
   turn a common-mode error into a current error that the next stage inherits.

Fix
   Not made yet. The next run probes every stage's residue and common mode in
   the whole converter at the failing inputs.

Start-up figure read as a missing unit
--------------------------------------

Failure
   After the reading time was fixed, ``signoff sim`` at ss_hot refused the
   start-up figure of 0.003 mV as one that "seems not to be printed in mV".

Cause
   The output common mode settles to within microvolts between the two
   readings, so the true figure is a few thousandths of a millivolt.

Fix
   The ``startup`` bench declares ``cm_error_mv`` with ``as_printed``. The
   row is then met at ss_hot (0.003 mV).

Common-mode feedback that did not integrate
-------------------------------------------

Failure
   In the first cut, the output common mode sank from stage to stage (0.556 V
   in stage 1 to 0.448 V in stage 6 at tt, 0.10 to 0.25 V in stage 2 at
   ss_cold), and the first conversions after the clock started were off by up
   to 117 LSB.

Cause
   The CMFB node was reset to vbp in every sampling phase, so the loop was a
   proportional divider whose set point was "load gate at vbp". A plain
   switched-capacitor CMFB would still settle near vcm plus the difference
   between the load-gate voltage that the OTA needs and vbp, and every stage
   passes twice its input common-mode error on through Cs/Cf.

Fix
   vbp now comes from a replica half-OTA servoed to vcm in ``bias``. About half
   of each OTA load takes vbp, the rest takes cmc, which an error amplifier in
   each MDAC integrates from the sensed output common mode. The sense node is
   reset to vcm while the outputs are, so the amplifier sees no error while
   sampling and cmc holds its value between amplification phases.

Replica off by the finger width
-------------------------------

Failure
   With the input replica drawn as one 2 um finger and the OTA inputs as
   10 um fingers, ota_front ran 330 uA a side instead of 200 uA (own two-stage
   bench, tt).

Cause
   The kit's devices carry narrow-width effects, so equal current density needs
   equal finger width, not only equal W/L.

Fix
   Every OTA and both replicas use one finger width per device (input 5 um,
   cascodes 16 um, loads 21 um). The front OTA then carries 205 uA a side at tt.

Common-mode loop ringing from period to period
----------------------------------------------

Failure
   In the own two-stage bench (stage 1, stage 2, stage 3 as load, clock
   generator, bias), the output common mode of stages 1 to 3 alternated in sign
   from one period to the next, by up to 300 mV in stage 3, and a 5 uA error
   amplifier in weak inversion needed ten periods to leave a rail.

Cause
   Three things together. The error amplifier removed more than the whole
   error each period (loop gain a period near 1.7). Its weak-inversion input
   limited its output to about 30 mV a period on 2.5 pF of gates. And the top
   plates of one phase group dumped their charge into vcmi (3 pF) at every
   reset, which moved vcmi by 10 mV and the next group's sampled common mode
   with it, coupling the two groups.

Fix
   A source-degenerated error amplifier (about 50 uS in stages 1 and 2, 16 uS
   in stage 3, 9 uS in stages 4 to 6, linear over the whole error range),
   20 pF on vcmi, 10 pF on vbp, and a filtered vcm for the servo input. The
   end-of-amplification common mode of stages 1 to 3 then settles within 10 mV
   of vcm in five periods at tt, ss_hot and ff_cold.

Sense node offset from refresh switches
---------------------------------------

Failure
   With two sets of 37 fF refresh capacitors charged to zero and switched
   across the sense capacitors, the sense node sat 3 to 15 mV away from the
   output common mode, and the error amplifier regulated that offset instead
   (own two-stage bench, ss_cold).

Cause
   About 0.5 fC of channel charge from each 1 um refresh switch lands on a
   37 fF capacitor at every phase edge.

Fix
   The refresh capacitors were replaced by one small NMOS that resets the sense
   node to vcm from the boosted gate of the output-reset switch, while the
   outputs themselves sit on vcm. What is left is a constant offset of about
   3 mV from that switch.

ota_back short of 53 dB
-----------------------

Failure
   With every OTA at the same current density as the bias replica, ota_back
   gives the same DC gain as ota_front: 50.2 dB at tt, 47.8 dB at ss_hot and
   51.5 dB at ss_cold (own DC sweep, outputs held at vcm by a behavioural
   servo in that private deck only), against the 53 dB that keeps stages 4 to
   6 within 0.8 % gain error.

Cause
   The gain of the telescopic stage is set by the intrinsic gain of its
   0.6 um and 0.4 um devices at the density that the replica fixes.

Attempts
   1. NMOS cascodes at 1.2 um and PMOS cascodes at 0.8 um, W scaled alike:
      51.2 dB at ss_hot, and about 1.2 pF of cascode gate at the input
      drains, a pole near 70 MHz.
   2. Cascodes at 1.8 um and 1.2 um: 52.7 dB at ss_hot, cascode pole near
      30 MHz.
   3. Cascodes at 2.4 um and 1.6 um: 53.6 dB at ss_hot, with about 4.6 pF at
      the input drains, a pole far below the stage's unity-gain frequency of
      about 80 MHz. Longer loads (1.2 um) lowered the gain and moved the
      control node 130 mV from vbp.

Fix
   None adopted. ota_back keeps the densities and lengths of the other OTAs,
   and the row stays in ``signoff/pending`` with its best figure. Gain
   boosting of the back stages is the remaining way.

Flash reading its input a step off
----------------------------------

Failure
   In the first ``convert`` run of this cut at tt, the flash read stage 6's
   output as near zero (F = 7 or 8) between -183 and +149 mV, so the backend
   could not see the assisted residues of the calibration samples.

Cause
   When the fifteen flash comparators strobe, the channel charge of their
   2 um2 inputs pulled stage 6's outputs down by 250 mV in common mode within
   0.5 ns, and each four-input comparator's threshold moves with its input
   common mode.

Fix
   Inputs of 1/0.2 um, which cut the drop to 80 mV, and 0.5 pF a side at the
   flash inputs, which hold it near 25 mV (own stage-6 and flash bench at tt,
   F now as ideal for -118 mV). In the converter at ss_hot and ss_cold the
   outer thresholds still err by up to a step, and the calibration checks of
   ``convert`` fail there.

   With ideal drive at tt, comparator 0 turns on at -430, -354 and -279 mV at
   input common modes of 0.55, 0.6 and 0.65 V. At the outer thresholds one
   input gate and one reference gate sit 175 mV below vcm, where an lv NMOS
   is nearly off, so the comparator compares one input with one tap and its
   threshold moves by 1.5 to 2 times the common-mode shift. No sizing of a
   four-input comparator removes that.

   The flash now decides between two floating gates a comparator. Each gate is
   reset to tap 24 while stage 6 is reset, then follows its input and a
   reference step of the ladder through equal 29 fF capacitors, so a threshold
   rests on a capacitor ratio and the common mode reaches both gates alike. It
   was reviewed first (``doc/design_review.rst``, cases 43 to 54). The gates
   carry only about 0.4 of the input, so the comparator's offset counts 2.5
   times at the input, and its inputs were made 2/0.2 um (about 15 mV sigma
   at the input). In ``signoff sim`` runs of ``convert`` with it, the
   calibration checks passed at tt, ss_hot, ss_cold and ff_cold, and the
   ``flash`` bench at those four corners kept every threshold within 6 mV of
   its value at input common modes of 0.55, 0.6 and 0.65 V.

Stage 6 held down by the flash inputs
-------------------------------------

Failure
   With the floating-gate flash and the 0.5 pF absorbers still on its
   inputs, stage 6's gain at the end of amplification was 1.75 at ss_hot
   (``signoff sim`` runs of ``convert``, schematic)
   (1.86 with the four-input flash, 1.94 at tt), and one calibration check of
   ``convert`` failed by 1.05 backend steps, with the flash reading stage 6
   correctly.

Cause
   The flash's input capacitors add about 255 fF a side during amplification
   to the absorbers' 500 fF, and ota_back does not settle that load in the
   phase at ss_hot.

Fix
   The absorbers were removed, since the strobe's kick now reaches both gates
   of a comparator alike. ``convert`` then met its row at all four corners
   with every calibration check passed (``signoff sim`` runs, and the
   clean-clone CI runs of commits a337643 and d1ae0f4, schematic).

Level bus short near mid-rail at ss_cold
----------------------------------------

Failure
   The first ``convert`` run at ss_cold that reached its end (``signoff sim``,
   schematic, with the floating-gate flash) failed two
   calibration checks: while stage 2 assisted the calibration of stage 1 at
   the lowest level (T = Vref/4), its residue was 11.8 mV off, with the sign of
   pn, so its sampling capacitor took about 6 mV less than the level.

Cause
   At that level the bus sits on taps 20 and 12 (0.65 and 0.55 V), where the
   plain PMOS and NMOS of the ladder's mux conduct least at ss_cold. The
   assisting stage 2 puts its whole sampling capacitor (0.75 pF a side) on the
   bus, which kicked vln 36 mV up, and the bus recovered with a time constant
   of about 4 ns.

Fix
   The mux pair of that level is twice as wide (40 and 60 um). ``convert`` at
   ss_cold then passed every calibration check.

Calibration checks in the mismatch samples
------------------------------------------

Failure
   In the three mismatch samples of ``convert`` at tt (clean-clone CI runs of
   commits a337643 and d1ae0f4, schematic), every normal code is
   within the row, but 9, 9 and 2 calibration checks fail: the backend reads
   the assisted residue 4 to 10 mV off, by nearly the same amount in every
   sample of one calibrated stage.

Cause
   Offsets of the uncalibrated later stages and of the flash. Read from the
   normal samples of the same runs, the outputs of stages 4 to 6 sit up to
   13 mV off 2 r - D Vref (up to 6.5 mV at their inputs), and those of
   stages 2 and 3 at most 3 mV. The calibration's offset term absorbs a
   constant offset, but the check allows one backend step.

Attempts
   1. The floating-gate flash, whose thresholds no longer move with stage 6's
      common mode: from 11, 7 and 2 failed checks to 9, 9 and 2.

Fix
   None yet. The row stands in ``signoff/pending``. The back stages' offset is
   larger than their input pair alone explains (about 1.8 mV sigma), and its
   source is not found.

Stage 4 without level switches
------------------------------

Failure
   With cal3 asserted, stage 4's residue was 0.08 times its input instead of
   twice the sum of its input and the level, so the stage-3 gain error read
   -4.3 %.

Cause
   The plan gave stages 4 to 6 no level switches, but stage 4 assists the
   calibration of stage 3 and must take the level bus.

Fix
   ``mdac_back`` has the level switches again (plain, 4 and 6 um), since the
   back stages share one design. Stage 3's gain error then read 1.39 % at tt.

Supply ramp and clock edges stopping the solver
-----------------------------------------------

Failure
   ``convert`` stopped with "timestep too small" at vrefp: at ss_cold after
   131 ns of a 200 ns ramp (and 189 ns of a 300 ns one), and at ff_cold at the
   clock edges at 2.3 and 2.5 us. gmin, itl4 = 100, reltol = 1e-4 and other
   rshunt values did not help; the failure times were the same to the
   picosecond.

Cause
   Not found. Just before the stop, nothing moved by more than a millivolt.
   The stop in the ramp comes when the supply passes about 0.7 V while the
   latches of the decoders come up.

Fix
   The converter benches ramp the supply in 4 ns, which passed at all four
   corners, and run without KLU, which passed the ff_cold clock edge where KLU
   stopped. Both cost nothing in accuracy. KLU's 7 to 9 % of CPU time is lost.

   In the clean-clone CI run of commit 2a91328 the ss_cold conversion still
   stopped at vrefp, 12 ns after the start. On that run's own deck cut to
   40 ns, the stop came at 11.9 ns with the default options, while KLU or
   trtol = 1 (instead of 7) passed. trtol = 1 cost 17 % more CPU over the 2 us
   clock hold at tt, so it was not adopted, and ``convert`` at ss_cold stays
   unmeasured. In a ``signoff sim`` run of commit f135752, the first
   mismatch sample at tt stopped the same way at the second clock edge
   (2.104 us, vrefp), while the same deck cut to 2.35 us passed. The cause is
   not found. In both CI runs of this landing all three samples ran to the
   end.

   The ss_cold deck of the clean-clone CI run of commit 33a9e8a, saved whole,
   stopped at 9.6 ns, with the bias still off (vtail at 13 mV) and the flash
   latches flipping while the ladder taps charged, after time steps of 0.7 to
   1.2 ns. KLU and trtol = 1 alone stopped there too. A maximum step of 0.5 ns,
   or an unconnected source with a corner every nanosecond (which forces a time
   point at each), passed. The converter benches now carry such a pacing
   source through the first 100 ns, and KLU again: over the supply ramp, the
   hold and ten periods KLU took 10 % less CPU time at ss_cold and 18 % less at
   tt than the default solver, and passed at all four corners, including the
   ff_cold clock edges where it stopped before. With both, ``convert`` ran to
   its end at all four corners, at 25.6 to 28.4 s of CPU time a conversion.

Device voltage above VDD at the clock edges
-------------------------------------------

Failure
   ``settle`` finds up to 1.266 V (tt), 1.161 V (ss_hot) and 1.375 V (ff_cold)
   between two terminals of a stage-1 driver device, 55 to 81 mV above the
   supply.

Cause
   The clock phases overshot both rails by about 60 mV at their edges, even
   with the clock generator alone on 150 fF a line, because each output's
   NMOS and 64 um PMOS shared one gate node: the device that should hold the
   line was being switched off while the other one's gate coupling pushed it.
   Once that was mended, about a dozen smaller mechanisms remain, each 20 to
   54 mV past a rail for tens of picoseconds: sin lifted above vdd while its
   two drivers boost, the enable inverters' outputs coupled through the gate
   to well capacitance of the 12 um bottom-plate PMOS, the switch gate dragged
   below ground at turn-on, and the bottom plate below ground.

Attempts
   1. Separate output gates in ``clock_generator``, each output device
      switched on fast and off slowly, with the lead resistor lengthened to
      keep the early lead at ff_cold. p1 now stays within -17 and +10 mV. The
      margin became -0.054 V (tt), -0.057 V (ss_hot), -0.049 V (ff_cold) and
      -0.060 V (ss_cold), now on the input-sampling driver's enable inverter.
      Adopted.
   2. Pull-ups on sin of 3 um instead of 1 um: the overshoot fell only from
      51 to 40 mV, and at ss_hot sin fell 6 ps before pa instead of 0.34 ns.
      Reverted.
   3. A 2 um enable inverter PMOS and a 1 um xmxn in ``switch_bootstrap``:
      about 1 mV gained, and the bootstrap bench's held margin at ff_cold went
      from 0.000 to -0.001 V. Reverted.

Fix
   Attempt 1 only. The row ``switch_stress`` judges the instantaneous peak
   and stays in ``signoff/pending`` with these figures.

Back stages settling 15 to 25 mV high
-------------------------------------

Failure
   In the converter, stages 4 and 5 settle 18 to 25 mV above vcm at the end of
   amplification (tt to ss_hot), against 20 mV, and up to 70 mV around the
   calibration hand-overs at ss_cold.

Cause
   Their output common mode dips by up to 100 mV in the first nanoseconds of
   each amplification and recovers with the differential settling, as the
   tail-less input pair draws more current while its differential input is
   large. The integrating CMFB drives the average of the phase to vcm, not
   its end. The reset switch of the sense node also left cms about 10 mV
   below the output common mode at ss_hot.

Attempts
   1. A hold node between the sense node and the error amplifier, tracking
      while amplifying and holding while sampling, with the amplifier's
      reference switched between the hold node and vcm, so that only the
      held end of amplification was integrated. In a private deck of stages 4
      to 6 with the flash (ss_hot), it settled 18 to 22 mV low from the
      switches' charge, and with twice the transconductance the common mode
      of stage 4 alternated by 120 mV from period to period.
   2. The same hold node with the reference on vcm, so the loop stayed
      continuous while amplifying and the held value counted through the
      sampling phase. In the private deck the end-of-amplification common mode
      of stages 4 and 5 moved from +16 to +25 mV to +8 to +13 mV at tt, +6 to
      +13 mV at ss_hot and 0 to +5 mV at ss_cold. In the whole converter at tt
      (``signoff sim ... convert``), the settled common mode of stages 4 and 5
      was within +4 mV, but the end of each amplification of stage 6 swung
      from -80 to +65 mV from sample to sample (stage 4 by about 7 mV, stage 5
      by about 20 mV), and the warm-up grew to 18 conversions. The held value
      corrects each period's error one period late, which amplifies the
      sample-to-sample part that each stage passes on doubled through its
      sampling capacitors.
   3. Only the sense node's reset switch made smaller (0.3 um instead of
      1 um), since in the private deck its charge left cms 10 mV below the
      output common mode at ss_hot with 1 um and 2 to 5 mV with 0.3 um.

Fix
   Attempt 3 is kept, attempts 1 and 2 were reverted. In the clean-clone CI
   run of commit 4ca734d the worst stage's common mode after warm-up was
   19.6 mV from vcm at tt and 20.2 mV at ff_cold, and 55 mV at ss_hot, all in
   stage 6, so the row ``output_cm`` stands in ``signoff/pending``. A
   common-mode correction that acts within the same amplification phase, or a
   stage input that does not pass its common-mode error on doubled, is what
   remains. The front and middle MDACs keep their 1 um sense reset switch,
   which was not changed or simulated smaller.

   With the floating-gate flash and the 0.5 pF absorbers removed, the
   ``signoff sim`` runs of ``convert`` gave 17.4 mV at tt and 17.8 mV at
   ff_cold, but 51.0 mV at ss_hot and 57.9 mV at ss_cold, each in stage 6 at
   sample 42. At the hand-over from stage 2 to stage 1 (sample 37, skipped
   by the checks), stage 2 put out a residue of +743 mV and drove stages 3 to
   6 into their rails. Stage 6's common mode then swung by +250 and -135 mV,
   and four samples later stage 2's own common mode still moved by about
   14 mV from one sample to the next, which stage 6 showed as a swing of
   74 mV.

Stage benches stopping at ss_cold
---------------------------------

Failure
   In the clean-clone CI run of commit 2a91328, ``settle`` stopped at ss_cold
   with "timestep too small" at ibias, 154 ns into the clock hold, and the
   ``loop`` bench's operating point failed at vrefp. Both passed at tt, ss_hot
   and ff_cold, and ``startup`` and ``convert`` passed at ss_cold.

Cause
   Not found. The same class of stop as in the converter's supply ramp, and
   the kit's rhigh resistors in ``bias`` warn that their voltage exceeds the
   model's vmax while the operating point is searched.

Fix
   The stage benches (``settle``, ``loop`` and ``swing``) now ramp the supply
   in 4 ns and set rshunt to 1e10, as the converter benches do. With that,
   ``signoff sim`` ran ``settle`` at ss_cold (0.00016 %, CMFB factor 0.218)
   and ``loop`` at ss_cold (89.5 deg differential, 75.8 deg common mode,
   the replica servo). ``settle`` at tt gave the same figures as with the
   200 ns ramp (0.00559 %).

Common-mode loop passing 180 degrees above unity
------------------------------------------------

Failure
   The ``loop`` bench warns that the whole output common-mode loop of each
   stage, broken at the outputs with cmc held, passes 180 degrees near 20 MHz
   where its gain is already below unity. Its phase margin alone (above
   45 deg at every corner) therefore does not show stability.

Cause
   Not analysed yet.

Fix
   None yet. No transient run was searched for a common-mode oscillation
   near 20 MHz.

OTA swing at 1.08 V and 85 C
----------------------------

Failure
   The ``swing`` bench gave 0.398 V a side at tt and 0.396 V at ff_cold
   (ota_back), and 0.404 V at ss_hot, at 1.08 V and 85 C, against 0.4 V.

Cause
   The top of the stack runs out first. As an output rises, its PMOS cascode
   leaves saturation while the NMOS cascode on the falling side still has
   60 mV of margin. At 85 C the cascode needs 0.158 V at 12.5 uA on a 16 um
   finger, and the loads already sit at the edge of saturation.

Fix
   Every PMOS cascode, in the OTAs and in the replicas in ``bias``, has twice
   its 16 um fingers, so it runs at half the density (0.144 V saturation
   voltage). The weak device that sets vcp is 2 um instead of 1.4 um, so the
   loads keep their margin. ``signoff sim ... swing`` on the working tree
   (before the back-stage CMFB hold was reverted) then gave 0.428 V (tt),
   0.426 V (ff_cold) and 0.434 V (ss_hot) at 1.08 V and 85 C, and 0.523 V or
   more at -40 C, and the clean-clone CI run of commit 4ca734d 0.437 V at
   worst, with the DC gain 0.3 to 0.6 dB higher. Settling at ss_hot
   went from 0.032 % to 0.048 %, and the unity-gain frequencies fell by 6 to
   10 %.

Wide fingers outside the model
------------------------------

Failure
   In a private DC deck, 42 um load fingers moved vbp by 100 mV, and 32 um
   cascode fingers changed how the vcp generator behaves with temperature.

Cause
   The kit's PSP model gives far less current per micrometre to PMOS fingers
   wider than about 21 um: at tt, 85 C and the same bias, one 42 um finger
   carries 4.3 uA against 38.2 uA for two 21 um fingers.

Fix
   Devices are widened only by adding fingers, and every finger keeps the
   widths of the replica (5, 16 and 21 um).

Stage-1 settling at ss_hot
--------------------------

Failure
   The ``settle`` bench carried stages 1 to 3 alone and let the solver take
   2 ns steps through the settling tail. At ss_hot it printed 0.0475 %, and
   the same deck held to 0.1 ns steps printed 0.0973 % (``signoff sim``,
   schematic). Rebuilt on the whole converter with 0.1 ns steps and an input
   that alternates between +0.392 V and -0.392 V, it gave 0.0222 % at tt,
   0.0998 % at ss_hot, 0.0332 % at ss_cold and 0.0125 % at ff_cold, so
   ss_hot met the 0.1 % row by a quarter of a percent of it. A constant
   +0.392 V input gave 0.054 % at ss_hot, with reltol 3e-4 and 1e-3 alike.

Cause
   The stage-1 loop crossed unity at 49.5 MHz at ss_hot (``loop``), a time
   constant of 3.2 ns against the 2.4 ns of the settling budget. The input
   pairs (80/0.6 um in ota_front) put 0.24 pF on each top plate, which held
   the feedback factor near 0.27, and ran at a gm/Id of 13 (own operating
   point deck at ss_hot). The
   shared bias lines were not the cause. With 10 pF on vcn and vcp, the
   ripple on vcn in an amplification phase fell from 20 mV to 2.5 mV, but the
   residue error at 22 ns only from 0.742 mV to 0.714 mV (own three-stage deck
   with 0.1 ns steps, ss_hot).

Attempts
   In the same three-stage deck at ss_hot, the residue error at 22 ns was
   0.742 mV as built, 0.366 mV with every ota_front device a quarter wider
   (a quarter more current), and 0.353, 0.211 and 0.165 mV with every OTA
   input pair and both replica input fingers 0.45, 0.35 and 0.3 um long. At
   0.3 um the loop crossed unity at 65.7 MHz and the ``swing`` bench's gains
   at 85 C were 47.2 dB (ota_front) and 47.0 dB (ota_back), against 48.2 dB
   and 46.4 dB at 0.6 um. In the whole converter the 0.3 um inputs alone left
   the CMFB slower (convergence factor 0.315 against 0.206 at ss_cold, 11
   periods of warm-up against 9). The stronger input pairs answer a change of
   load current with a smaller change of output common mode, so each period's
   correction is smaller.

Fix
   Every OTA input pair and the two replica input fingers are 0.3 um long, and
   the CMFB error amplifiers' source resistors are about a fifth smaller
   (21, 97 and 172 kohm) to restore the loop's pace. ``settle`` then gave
   0.0118 % at tt, 0.0274 % at ss_hot, 0.0184 % at ss_cold and 0.0100 % at
   ff_cold, with convergence factors of 0.202, 0.218, 0.238 and 0.164
   (``signoff sim``, schematic). The stage-1 loop crosses unity at 65.7 MHz
   at ss_hot (``loop``). In ``convert`` the codes stayed within 6.2, 8.1, 5.0
   and 5.4 LSB (tt, ss_hot, ss_cold, ff_cold) and the output common mode
   within 15.1 mV at tt and 17.0 mV at ff_cold, while ss_hot (51.0 mV) and
   ss_cold (64.8 mV, 57.9 mV before) still miss the project's 20 mV row after
   the hand-over. The input pairs' offset grows by about the square root of
   two. Halving the step to 0.05 ns moved the ss_hot figure from 0.0274 % to
   0.0273 % (0.0224 % against 0.0223 % for the positive input; ``signoff
   sim`` at ss_hot, schematic, 76 CPU-minutes against 26).

Start-up bench stopped at ss_cold
---------------------------------

Failure
   With the 0.3 um input pairs, the ``startup`` bench stopped at ss_cold with
   "timestep too small" at ibias, 0.69 us into its 1 us ramp, at the same
   picosecond with and without KLU and with rshunt at 1e9 (``signoff sim``,
   schematic).

Cause
   p1 was rising from a supply of 0.75 V while the solver took steps of 1 to
   1.7 ns. reltol = 1e-4 or trtol = 1 passed, at about twice the CPU time.

Fix
   The bench's maximum step is 1 ns, which passed in the same time as before
   (0.488 mV at ss_cold).

Start-up after a 10 ns supply ramp
----------------------------------

Failure
   A whole-converter deck of our own (outside CI, ``signoff sim`` on a
   private copy of the configuration, schematic), run once at ss_cold with
   a 10 ns supply ramp, the clock amplitude and the 10 uA bias current
   following the supply and a +0.12 V input, left stage 1's output common
   mode 21.0 mV off its settled value 1 us after the ramp, and stage 6's
   438 mV. The ``startup`` row (20 mV) is read on the bench's 1 us ramp,
   where it holds at every corner.

Cause
   vbp, from the replica servo in ``bias``, sags towards ground on its
   decoupling during the fast ramp and recovers only about 1 us later: it
   read 0.10 V 0.5 us after the ramp and 0.552 V at 1 us, against 0.535 V
   settled. The loads of every OTA follow vbp, so the output common modes
   wait for it.

Fix
   None adopted. The startup row names its 1 us ramp, and the README gives
   the 10 ns case beside the table. A faster vbp start (a start-up pull on
   vbp, or less decoupling on it) was not tried.

Crossed corners
---------------

Each block's shortest bench ran once at the crossings in
``benches/crossed.toml`` (``signoff sim benches/crossed.toml BENCH --corner
...``, outside sign-off), on the circuit of this landing: slow and cold at
1.32 V, fast and hot at 1.08 V, slow and cold with best-case passives, fast
and cold at 1.32 V with worst-case passives, and the two skewed processes hot
and cold at 1.08 V. The table compares each with the worst of the locked
corners.

.. list-table::
   :header-rows: 1
   :widths: 14 40 40

   * - Bench
     - Crossed corners
     - Locked corners
   * - ladder
     - taps within 0.93 mV of their ideal, level bus settled in 5.0 to 9.7 ns
       (12.7 ns at ss_hv_cold before the mid-rail pair was widened)
     - the same taps
   * - comparator
     - stage thresholds within 19.5 mV of +-Vref/4, decision at 1 mV in 0.29
       to 1.04 ns (ss_lv_cold_bcs slowest); the flash comparator, with its
       inputs now 2/0.2 um, decided its 1 mV input wrongly at every strobe at
       ss_hv_cold and ff_hv_cold_wcs (a systematic offset above 1 mV at its
       inputs, against about 6 mV sigma from mismatch)
     - decision at 1 mV in up to 1.07 ns (ss_cold)
   * - clock
     - early lead 0.23 to 0.35 ns, gap 1.31 to 1.90 ns, narrowest phase
       23.03 ns
     - lead 0.22 to 0.41 ns, gap 1.07 to 2.36 ns, narrowest 22.58 ns
       (clock bench at the four locked corners)
   * - decoder
     - no wrong enable, input switches open 0.43 ns or more after the
       decision
     - the same
   * - bootstrap
     - device voltage held for 100 ps up to 1 mV above the supply
       (ff_hv_cold_wcs, ss_hv_cold, ss_lv_cold_bcs, ff_lv_hot, sf_lv_hot),
       instantaneous peaks 44 to 65 mV above it
     - held 0 mV above, peaks 60 to 62 mV above
   * - flash
     - floating-gate flash: every threshold within 6 mV at input common modes
       of 0.55, 0.6 and 0.65 V, 13 to 63 wrong codes at test points 3 to
       12 mV from a threshold (ff_lv_hot most)
     - within 6 mV, 11 to 41 wrong codes (ff_cold most)
   * - swing
     - 0.456 V a side or more (fs_lv_hot lowest), ota_back gain 47.2 to
       53.1 dB
     - 0.457 V (ff_cold, 1.08 V, 85 C), ota_back 47.0 dB at ss_hot
   * - startup
     - within 0.049 mV at every crossing; before the bench had KLU and
       rshunt it stopped with "timestep too small" at ibias at ss_hv_cold
       and ss_lv_cold_bcs
     - within 0.488 mV at every corner

The ladder, comparator, flash and start-up benches were run again on the
circuit of the floating-gate flash (``signoff sim benches/crossed.toml flash
comparator ladder`` and ``startup`` at the crossings above), and the swing and
start-up benches once more with the 0.3 um input pairs and the start-up
bench's 1 ns step (``signoff sim benches/crossed.toml startup swing``). The
start-up bench runs at every crossing. What the crossings still miss is listed in
``signoff/pending``: the bootstrap bench's 1 mV above VDD at five crossings, and
the flash comparator's wrong 1 mV decisions at the two crossings at 1.32 V and
-40 C.
