Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases by hand and reported only faults they could show. A second reading of the plan
added three cases (C1 to C3), and a review of the first cut added F1 to F5. Each row gives the
failing case, its severity, the fix taken in the design, and the test or run of this project that
covers it. "Pending" names the part that will
bring the covering run and stands as a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's MIM capacitance has an edge term that moves a small cell by +31 %/-25 % over
       corners. With cells of mixed sizes the coarse step fell to 47.9 mV against a 50 mV fine
       MSB at ss, and code 250 read 255.
     - Blocks the design
     - Every capacitor on X and Y is a whole number of one unit cell, so every ratio is a count.
       Switch, comparator and wire parasitics are compensated in whole units.
     - ``cdac`` bench at all four corners (own row ``cdac_ratio_error``); ``code_error`` at
       ss_cold, ss_hot and ff_hot.
   * - R2
     - A keep/clear trim search ends below the trip point, so the residual lies in [0, step).
       With a 3.5 mV step about 11 % of samples miss 3.1 mV.
     - Misses fine_offset_trimmed
     - While CAL is high the aux- gate sits half a tap off the mid-tap, so the kept code leaves
       a residual of at most half a step of either sign.
     - ``fine_trim`` over 30 samples at four corners (signed residuals in its log); the test
       ``trip-fails-trip_one_sided`` of the offset script.
   * - R3
     - With the aux- gate at the 0.8 V input common mode the aux pair carries only a quarter of
       the tail current, and its reach at ss_cold is about 25 mV, short of 40 mV.
     - Misses trim_range
     - Mid-tap raised to about 1.0 V, taps at about 8 mV pitch, aux pair sized for a reach of at
       least 50 mV at every corner.
     - ``trim_range`` at every corner; the ss_cold crossing at 1.62 V (pending).
   * - R4
     - Calibration entered with a live input: Y holds 0.75 V when CAL closes and every vote
       follows the input, so trim runs to an end code.
     - Product failure
     - SAMPLE and XFER stay low and CAL high from edge 7 of frame 0 to the end of frame 5, which
       gives Y at least 40 ns to settle.
     - ``convert`` holds +0.75 V through calibration; ``tests/ctrl_tb.sv`` checks the levels in
       every calibration frame.
   * - R5
     - LVT-less T-gates passing 0.8 V at ss_cold sit at threshold (10-50 kohm each), so the aux
       gate is unsettled when the trim bit is decided.
     - Misses fine_offset_trimmed at ss_cold
     - LVT T-gates in the tree, the matched chain and the CAL short, each at most 4 kohm at
       ss_cold; the raised mid-tap puts the tree in the range where both devices conduct.
     - ``fine_trim`` prints the aux-gate settling error at the first firing at every corner
       (own row ``aux_settling``).
   * - R6
     - A DAC bit set from a controller flip-flop and its clock tree leaves 0.6-1.0 ns of coarse
       settling at ss_cold, and S2 opening collides with the first fine firing.
     - Degrades margin, misses speed_25msps
     - Each DAC bit is set by the comparator decision directly, through a set-only latch that
       the controller selects a cycle ahead. The code is read from the same latches. XFER falls on
       the falling edge 6.5, and the controller outputs are bounded to 1.5 ns. The analog core
       takes its clock, CLK_ANALOG, from a leaf of the controller's tree, and the output budgets
       count from it (counted from CLK at the pin they could not fit: the pin-to-output delay
       spans about 0.8-3.0 ns over PVT).
     - ``convert`` at ss_cold; ``speed_25msps``; bench ``flow``, OpenSTA with the output delays
       counted from a generated clock on CLK_ANALOG.
   * - R7
     - 200 pF on VREF lets the MSB step dip the reference by 2.1 mV and the static error sum
       exceeds 9.4 mV.
     - Degrades margin
     - VREF is specified from at most 10 ohm with at least 1 nF at the pin, and every converter
       bench models that source.
     - ``convert``, whose end inputs are codes 3 and 252.
   * - R8
     - About 55 ungated flip-flops at 240 MHz take 0.6-0.8 mW of clock power.
     - Degrades power margin
     - Register groups are clock-gated (trim and search after calibration, output once a frame,
       coarse and fine captures).
     - ``power`` with OpenSTA on the routed controller; the controller's 0.45 mW budget is not
       met (``signoff/pending``, row ``controller_flow``).
   * - R9
     - The sampled runs alone would take 120-180 CPU-minutes and CI 35-41 minutes.
     - Degrades CI time
     - ``fine_trim`` is one ngspice run on fcmp alone with the search in ``.control``, trim-range
       end points only in unsampled runs, per-bench caps.
     - CI's per-bench times in the README.
   * - C1
     - With monotonic fine switching Y's common mode falls 47 mV over a conversion, the main
       pair's gm falls, and a 30 mV trim correction grows by 6-12 mV input-referred.
     - Misses code_error with mismatch
     - Fine weights 8, 4 and 2 are split in halves and switched like the coarse array; only the
       weight-1 unit switches monotonically, so Y's common mode falls about 3 mV.
     - ``fine_trim`` measures the trimmed offset at the input common mode and 10 mV below it
       (own row ``fine_offset_trimmed_low_cm``).
   * - C2
     - The select of the next bit rises on the edge that starts the comparator's precharge; a
       fast controller opens the next bit's latch while the previous decision is still shown,
       and +100 mV converts to 184 instead of 144.
     - Wrong codes
     - A bit latch can set only while its select is high and CLK is low, that is after the
       precharge.
     - ``convert`` with the controller's minimum output delay of 0.1 ns (own row
       ``code_error_fast_control``).
   * - C3
     - An input within microvolts of a coarse threshold leaves a decision unresolved, the bit
       unswitched, and the binary code off by half the bit's weight (64 or 192 for 128).
     - Wrong codes, rarely
     - One latch pair per bit serves both array sides and both outputs go to the controller. A
       bit with neither latch set counts half its weight in the merge.
     - ``tests/ctrl_tb.sv`` (merge with third states); the ``cdac`` bench shows the unswitched
       residue.
   * - F1
     - The dummy and hold counts were centred on the ``cdac`` bench with stand-in comparator
       loads and an unsigned gain figure. In the converter the gain sat about 0.4 % further
       outward and ff_hot read seven of ten codes one off.
     - Breaks code_error once extracted
     - The ``cdac`` bench now carries the real cmp_c on X and the (extracted) fcmp on Y, fires
       both as in a conversion, and prints the gain of the sampled end input against the coarse
       MSB step with its sign. The hold and dummy counts are centred on it.
     - Own row ``converter_gain`` (±0.4 %, which keeps the end codes within half an LSB) at every
       corner; ``code_error`` at every corner with the extracted fcmp.
   * - F2
     - X started each track at the previous sample, so after the +0.75 V calibration input the
       first -0.78 V input read code 3 as 4 at 300 MHz at both slow corners.
     - Misses speed_25msps at its end code
     - The coarse array is free once the residue is on Y, so it is reset and X starts tracking
       at edge 8 of the previous frame (six cycles of track). Only the charge shared with Y when
       XFER closes at edge 0 remains to settle in the last two cycles.
     - Own rows ``track_settling`` (every corner, 240 MHz) and ``track_settling_300mhz`` (slow
       corners) on a 1.6 V differential step; ``speed_25msps``; ``tests/ctrl_tb.sv`` checks
       SAMPLE and the two resets in every frame; the model's sampler tracks with the time
       constant and shares charge with Y as the arrays run measures them at each corner (bench
       ``model``).
   * - F3
     - A metastable decision can raise both comparator outputs and set both latches of a bit;
       the DAC then sits at half weight while the merge counted the whole weight.
     - Risk of sparkle codes
     - A lockout lets a bit's latch set only while the other latch of the bit is clear, and the
       merge counts both set as half weight, as the DAC does.
     - ``tests/ctrl_tb.sv`` (both-set merges); own rows ``coarse_both_high`` and
       ``fine_both_high`` (near-trip sweeps at ss_cold, 1 uV to 1 mV); own row ``set_lockout``
       (both outputs high at one bit, every corner).
   * - F4
     - Every converter run calibrated to trim code 16, because nothing in it had mismatch.
     - Risk to code_error in place
     - The converter runs with mismatch samples 1 and 2 at ff_hot, every device drawn, so the
       trim search meets the sample's own fine offset in place, with the floating Y, the CAL
       gate and the kickback history of a conversion.
     - Own row ``code_error_calibrated_mismatch``; each run prints the trim code found.
   * - F5
     - The model's agreement needs its own transistor run at every corner, and a fault aimed at
       the model reruns its row at every corner; with the extracted fcmp CI would reach 29-35
       minutes.
     - Erodes the CI aim
     - Two benches, model and agreement, so a fault aimed at the SNDR reruns the short one.
     - CI's per-bench times in the README; the model bench took 3.2 to 4.4 CPU-minutes a corner
       and the agreement bench 19 at tt (``signoff sim``, outside the CI run).
   * - F6
     - CAL_DONE leads TRIM_OUT's searched code by a cycle; a code searched at -20 C can fail
       3.1 mV at 85 C (ss).
     - Misleads integration
     - Pin tables and datasheet give the edge and ask for recalibration by TRIM_FORCE.
     - No run.
