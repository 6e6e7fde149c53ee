Design review
=============

The plan was reviewed before design work began, and a second reading of the plan added two cases
later. Each row gives the failing case as it was found, its severity, what the design does about
it, and the bench or test that covers it. A row whose bench does not yet meet its limit is listed
in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8_lvt outer ladder switch at T17 with its well on vdd is nearly off at ss_cold,
       so tap 1 of ramp 2 lands 5 to 12 LSB high. The nMOS switch at T17 keeps only 0.1 V of
       overdrive.
     - serious
     - Each outer unit is the switch in series with a shortened res_high_po unit, the switch
       under 0.1 Ru at ss_cold at its worst tap. pMOS outer and sense switches sit in n-wells
       tied to their own coarse tap.
     - ``fine_taps`` bench, rows ``fine_tap_error``, ``fine_switch_ratio`` and
       ``fine_boundary_settle`` at every corner
   * - R2
     - Calibrating at a coarse tap puts the dither on the outer step, which differs between
       ramps, and leaves 0.625 LSB of residual offset.
     - serious
     - ``cal_ref`` delivers V(T) + 16 LSB + m/8 LSB at mid-segment, where both ramps cross on
       inner units.
     - ``cal_levels`` bench, row ``cal_level_error`` at every corner
   * - R3
     - At L = 416.5 ramp 1 first exceeds the input at n = 161, and 256 - 32 + 161 gives 385
       where the transfer function gives 384.
     - serious
     - The raw code is 256i - 33 + n, with n the level held during the clock before the
       sampling edge.
     - RTL testbench (L = k + 32.25, k + 32.5, k + 32.75 on every ramp), ``channel`` bench
   * - R4
     - Corrections of 0.49 and 0.51 estimated as 3/8 and 4/8 round to 0 and 1 and open the
       seam by 0.98 LSB.
     - serious
     - The corrected code keeps three fractional bits and is an output of its own. The
       offset, INL and DNL rows are judged on it.
     - not built yet (model and calibration logic)
   * - R5
     - Pairing ss with high poly and ff with low hides the widest switch-to-unit ratios.
     - serious
     - Five corners cross the transistors with the passives (tt, ss_cold, ss_hot, ff_cold,
       ff_hot).
     - every bench runs at the five corners of the configuration; the ff, 105 C, 1.62 V
       crossing was run once outside CI on the buffer, calibration reference, sampling and
       start-up benches, and not yet on the ladder, power and channel benches
   * - R6
     - Eight conversions a ramp leave 0.2 LSB rms in each offset estimate, and a fixed seed
       fails the calibrated row with a probability near 90 %.
     - serious
     - Each dither step is converted four times and summed (192 rows a calibration).
     - not built yet (calibration logic and model)
   * - R7
     - One coarse LSB is 3 to 6 ohm of segment, a via is 4.5 ohm, and extraction has no
       resistance.
     - serious
     - Every segment uses the same unit array, taps are read by straps with no ladder
       current, and the layout script reports each segment's wiring resistance.
     - not built yet (coarse ladder layout)
   * - R8
     - A 26 ns path through weak selects at ss_cold leaves 2.5 LSB of difference in c(2),
       because the test column starts from different previous levels on the two ramps.
     - serious
     - Every sampling path settles from a start 290 LSB away to 0.05 LSB within the return
       phase.
     - ``sampling`` bench (column path), ``cal_levels`` bench (cal_ref output time constant),
       rows ``sampling_settle`` and ``cal_settle_tau``
   * - R9
     - At ss_hot with high capacitance, 42 ns of slewing and 7.2 envelope time constants take
       155 ns at 55 degrees.
     - minor
     - The buffers are designed for at least 65 degrees at every corner and 24 MHz at tt.
     - ``buffer_loop`` and ``buffer_step`` benches
   * - R10
     - With the fine unit at 40 times the segment, a mid-segment tap sees 32 to 64 kohm and
       0.17 to 0.23 LSB rms of line noise before the buffer.
     - minor
     - The fine unit is 12 to 15 times the segment, and the line-noise budget is 0.2 LSB rms.
     - ``line_noise`` bench (.noise), row ``line_noise``
   * - R11
     - Both channel inputs sat 0.5 LSB above a coarse tap, where the outer steps never show.
     - minor
     - The mid-ramp input is L = 417.5, just above tap 1 of a segment.
     - ``channel`` bench
   * - S1
     - A black row after a white one steps the column capacitor 1055 LSB, not 290, and a 3 uA
       first stage needs 137 ns to slew it, against 125 ns of auto-zero.
     - serious
     - The first stage runs at 20 uA with 3 um auto-zero switches. The ``channel`` bench starts
       its column capacitors at the ends of ramps 3 and 0, and the ``sampling`` bench starts
       each case from the previous row's ramp end, white then black and black then white
       included. The hot corners still miss 0.05 LSB for black then white.
     - ``sampling`` bench, row ``sampling_settle``
   * - S2
     - Corrections of 0.49 and 0.51 give 10-bit outputs 511 and 513 on either side of L = 544,
       so code 512 is missing while the DNL row, judged on the fractional code, passes.
     - serious
     - The three integer corrections are to be chosen together, each within 0.75 LSB of its
       fractional value and each seam within 0.75 LSB, and the 10-bit DNL checked.
     - not built yet (calibration logic and model)
