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
