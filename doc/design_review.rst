Design review
=============

The plan of the converter was reviewed by reading, against the specification,
before design work began. A second review of the same plan, also by reading, added
cases 15 to 17, which were then run on the circuits of the first cut. The table keeps each
failing case, its severity (S serious, M minor), the fix adopted in the plan, and
the test or run that covers it in this project. Where that test or run is not
built yet, the table says so, and the row or part stands in ``signoff/pending``.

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
     - The ladder cell selects the pair 32/0 for the top level, and the
       ``convert`` bench runs every level in calibration on transistors. Row
       ``cal_fit`` waits for the model (not built yet).
   * - 4
     - S
     - Uncalibrated codes step by 256 alpha1 at each stage-1 threshold, so a
       small threshold difference breaks the 2 LSB model agreement.
     - The coefficient registers reset to the typical alphas, generated from
       the tt block simulations.
     - Not built yet. The reset coefficients are zero until the model gives
       the typical alphas. Row ``model_agreement`` is pending.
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
     - Costs are counted per corner and sample, and the ramp splits into four
       runs side by side.
     - ``benches/ramp.py`` runs four parts in parallel. The CPU time of one
       conversion and the CI wall time are recorded in ``README.md``.
   * - 7
     - S
     - Mid-rail switches do not conduct at ss_cold.
     - Every switch at 0.4 to 0.8 V has a bootstrapped gate drive.
     - ``switch_bootstrap`` drives every such switch. Rows ``settling``,
       ``convert`` and ``startup`` run at ss_cold in CI. The ``bootstrap``
       bench prints the on-resistance.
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
     - The ``swing`` bench sweeps each OTA's gain. Rows ``sndr`` and ``sfdr``
       wait for the model.
   * - 12
     - M
     - A 1 ns gap at ff_cold grows to about 2.3 ns at ss.
     - Gap of 1 ns at least at ff_cold and 2.5 ns at most at ss_hot, phases
       of 22.5 ns at least.
     - The ``clock`` bench prints phase and gap widths. The ``settle`` bench
       uses the clock generator's own phases.
   * - 13
     - M
     - At each hand-over, the last LMS updates can see the next stage's level.
     - Four idle periods with no update at each hand-over.
     - Not built yet (RTL sequence checks, row ``cal_time``). The ``convert``
       bench discards every sample whose pipeline window spans a hand-over.
   * - 14
     - M
     - The level bus settles in about 4 ns, not well under a nanosecond.
     - The text was corrected.
     - The ``ladder`` bench prints the level settling time.
   * - 15
     - S
     - No bench ran the calibration path on transistors, so a level mux that
       latched on the wrong edge, or a wrong pn hand-over, passed every row.
     - ``convert`` runs cal3, cal2 and cal1 in turn, with lvl and pn launched
       on the logic's clock edges and changed every sample, and counts the
       error of the reconstructed y against r in ``max_error_lsb``.
     - Row ``convert`` at every corner. In the tt run of this landing every
       calibration sample gave y - r within 0.5 LSB, while the row missed on
       normal conversions near full scale (listed in ``signoff/pending``).
   * - 16
     - S
     - Loop stability was shown for stage 1 only, while stage 2 drives a
       lighter load with less margin and two OTA designs were never analysed.
     - ``loop`` runs every stage with its own next-stage load, for both loops,
       and reports the worst margins.
     - Rows ``phase_margin`` and ``cm_phase_margin``.
   * - 17
     - S
     - The start-up row passed with a dead OTA, because the output resets keep
       the outputs at vcm.
     - ``startup`` reads the output common mode 1 us and 1.5 us after the
       ramp, and reports a failing 999 mV unless stage 1 gives the right
       residue for a 0.3 V input at both points.
     - Row ``startup``, and ``tests/test_measure.py``, where a stage whose
       outputs only sit at their reset level fails.
