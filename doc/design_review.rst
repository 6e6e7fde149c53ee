Design review
=============

The plan was reviewed before design work began, and a second reading of the plan added two cases
later (R1 to S2). The first whole channel was then reviewed by reading its netlists, benches,
logic and waveforms and by running it at more inputs (C1 to C10), and the row sequence, the ladder
segment change and the two-stage buffers that came out of that were reviewed again from the
specification and a description of the changed sequence alone (V1 and V2). The calibration run
that answered V2 was reviewed the same way, from the specification and a description of the run
alone, with small Icarus testbenches of its cases (V3 to V5). A later review of the whole
design ran a clean-clone CI, converted inputs through the channel at three corners and read the
netlists, benches and waveforms. Its findings D1, D2, D8 to D10, D12, D13, D15 and D16 are in the
table; D3 to D7, D11 and D14 (the model comparison, the comparator's noise, the flat field and the
reset test on the controller) are not built yet and are not listed. A reading of the buffer
benches against the loop broken at the feedback gate found B1. Each row gives the
failing case as it was found, its severity, what the design does about it, and the bench or test
that covers it. A row whose bench does not yet meet its limit is listed in ``signoff/pending``
with its figure.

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
     - ``fine_static`` bench, rows ``fine_tap_error`` and ``fine_switch_ratio``, and
       ``fine_taps`` row ``fine_boundary_settle``, at every corner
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
     - ``tests/model/tb_logic.sv`` (calibrations with known offsets, corrections within 1/8 LSB),
       ``scripts/model_figures.py`` (``residual_offset_lsb``, ``inl_lsb``, ``dnl_min_lsb`` on the
       corrected code); the rows at each corner wait for the model's block benches
   * - R5
     - Pairing ss with high poly and ff with low hides the widest switch-to-unit ratios.
     - serious
     - Five corners cross the transistors with the passives (tt, ss_cold, ss_hot, ff_cold,
       ff_hot).
     - every bench runs at the five corners of the configuration; the ff, 105 C, 1.62 V
       crossing was run once outside CI on every bench, and its buffer settling case is the
       row ``buffer_settling_crossing``
   * - R6
     - Eight conversions a ramp leave 0.2 LSB rms in each offset estimate, and a fixed seed
       fails the calibrated row with a probability near 90 %.
     - serious
     - Each dither step is converted four times and summed (192 rows a calibration).
     - ``tests/model/tb_logic.sv`` checks the selects and forced ramp of all 192 rows; the model
       carries line and comparator noise for ``ramp_offset_calibrated``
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
     - ``tests/model/tb_logic.sv`` (true corrections 0.49 and 0.51 LSB read as 3/8 and 4/8, no
       missing 10-bit code across any seam, the whole corrections' rule after every
       calibration), ``dnl10_min_lsb`` of ``scripts/model_figures.py``
   * - C1
     - Every segment change threw the ramp lines by 10 to 20 LSB for about two clocks: line 1 at
       the change to n = 160 dipped to L = 397 and overshot to L = 426 at tt, coarse tap T13 dipped
       75 LSB, and inputs 0.5 to 3.5 LSB above a segment start all returned the same code, 2 to 5
       codes low.
     - serious
     - The segment drivers are clock cells whose edges match, so the charge of the outer switches
       turning off and on cancels at each coarse tap. The top bus of each fine ladder has its own
       select, top(k) = tap0 ? seg(k) : seg(k - 1), so at tap 0 both buses sit on the same coarse
       tap and a segment change moves one bus a clock; tap 0 is read at the top end of the ladder
       and the sense switches are gone. The line still needs 50 ns (tt) to 58 ns (ss_hot) to come
       within 0.5 LSB, against the 20 ns row; the trials are in ``doc/failures.md``.
     - ``channel`` (inputs 0.5, 2.5 and 4.5 LSB above segment starts of an nMOS and a pMOS
       ladder ramp), ``fine_taps`` row ``fine_boundary_settle`` (pending)
   * - C2
     - ``fine_taps`` read each segment change against its own value 26 and 46 ns later, so the
       figure could never exceed those windows, and it loaded the ladders with 40 fF.
     - serious
     - Every segment change of both ladder types has its own 200 ns window against its settled
       end, with the whole generator (buffers, 3 pF lines, cal_ref, bias) and a test column as
       load, and the worst edge is named.
     - ``fine_taps`` at every corner
   * - C3
     - The channel's inputs sat 1.5 and 0.5 LSB above a segment start, where the glitch could not
       show.
     - serious
     - The channel converts eleven pixel inputs and the test column in one run: 0.5, 2.5 and
       4.5 LSB above a segment start on ramp 1 (nMOS ladder) and ramp 2 (pMOS ladder), a
       quarter, a half and three quarters of a code mid-segment on ramps 0, 2 and 3, the two
       earlier inputs, and cal_ref's row level on the test column, each from a previous row's
       ramp end. The locked rows judge the worst column. At tt the segment-start inputs convert
       exactly, and the half and three-quarter inputs on ramps 2 and 3 convert one code late.
       Budget of the 2 LSB at tt: comparator residual offset about 0.15 LSB (0.36 LSB worst
       sample), ramp level errors from buffer offset and ladder loading within 0.3 LSB, the line
       within 0.27 to 0.65 LSB of its level at the first sampling edge after a segment change,
       and the comparator's delay at small overdrive (it rose 77 ns after a step that left
       0.4 LSB of overdrive, 29 ns with 1 LSB), which costs one code where the crossing lies in
       the upper half of a code.
     - ``channel`` rows ``channel_code_typical`` and ``channel_code``
   * - C4
     - cal_ref and the test column were in no bench that holds the ladder or the lines.
     - minor
     - ``ramp_generator`` holds cal_ref, and ``channel``, ``fine_taps``, ``ramp_offset``,
       ``coarse_mismatch``, ``line_noise`` and ``power`` hold it with a test column on the four
       lines, in the state of a normal row (overlap 0, step 4).
     - those benches
   * - C5
     - The comparator fed the decision flop, the select flops and the store enable by separate
       paths, so an edge in a decision's aperture could leave the decision at 1 and the select at
       line 1, converting L = 544 on ramp 3 as 735 with no flag.
     - serious
     - One flip-flop a column samples the comparator, and every decision, select and stored level
       follows it one clock later; the stored n is the level of the sampled clock, so the code
       stays 256i - 33 + n. Switches that leave their target open on a falling edge and the next
       close on the following rising edge. The changed sequence was reviewed (V1, V2).
     - ``tb_aperture`` (comparator edges from 2 ns before to 2 ns after each decision edge),
       ``make test-sample-flop`` (the synthesised column logic loads the comparator with exactly
       one flip-flop), ``tb_mrss_ctrl``, ``cosim_smoke``
   * - C6
     - The flag followed the raw code: L = 1050.5 with a -10 LSB correction on ramp 3 came back
       right with the flag, L = 1060.5 with +10 LSB clipped to 1023 without it, and a column that
       tripped at the first sample of ramps 1 to 3 was not flagged.
     - serious
     - The flag is set when the corrected or the 10-bit output clips, when the column never
       trips, and when it trips at the first sample of ramps 1 to 3.
     - ``tb_mrss_ctrl`` with corrections of plus and minus 10 LSB on every ramp and decision
       offsets of 40 LSB
   * - C7
     - ``ramp_buffer_p``'s cascode mirror left saturation at ss_cold (cascode gate at 0.07 V, the
       reference branch at 7.9 uA in triode), the loop gain stayed at 53 dB, and both density
       comments were wrong by two.
     - serious
     - Both buffers are two-stage (folded cascode, common-source output, Miller compensation),
       with lvt cascodes in the pMOS-input buffer's mirror. Every device keeps at least 60.8 mV
       above VDSAT (ss_cold, extracted), the DC loop gain is at least 102.8 dB, and the comments give
       the real densities.
     - ``buffer_loop`` rows ``buffer_saturation`` and ``buffer_loop_gain``, ``buffer_step``
   * - C8
     - ``cal_settle_tau`` was measured on a test column drawn in the bench, with twice the real
       sampling switch and its capacitor to ground.
     - minor
     - ``cal_levels`` drives the real column on cal_ref's output with the controller's first
       clocks. That read 18 to 20 ns at ss_hot, so cal_ref's string units went from 1.4 kohm to
       685 ohm (13.0 ns at ss_hot, coarse-tap loading 0.14 LSB).
     - ``cal_levels`` row ``cal_settle_tau``
   * - C9
     - The generator and column netlists were written by a script.
     - minor
     - ``ramp_generator.spice`` (with cal_ref and its drivers) and ``column.spice`` are written by
       hand, and the script is gone.
     - every bench that includes them
   * - C10
     - The start-up bench turned the reference current on before the supply, ``make test-cosim``
       checked only two codes, ``make test-rtl`` accepted a run with no passed case, and the
       pending list and the README gave different figures.
     - minor
     - The reference comes from the ramping supply and every current is checked against its
       design value; no block is self-biased, every current mirrors the bench reference.
       ``test-cosim`` also checks valid, the flags, ten idle columns and the order of every
       ladder, cal_ref and select line; ``test-rtl`` needs at least one passed case.
     - ``startup`` rows ``bias_startup`` and ``bias_design_current``, ``make test``
   * - V1
     - At ss_hot the line is still more than 0.5 LSB off its level at the sampling edge after
       n = 32j and 32j + 1, because each bus step starts a full LSB short and settles at the
       ladder's slowest mode; estimated 0.75 LSB, a DNL of about -0.7 LSB at nine codes a ramp,
       among them every ramp boundary.
     - minor
     - Not fixed: halving the fine ladder's slowest time constant (lower unit resistance or less
       bus capacitance) is the next step. The row ``fine_boundary_settle`` stays pending, and the
       model carries the error at n = 32j and 32j + 1 as two terms fitted from the settling deck.
     - ``fine_taps`` (pending), ``channel``, ``model`` (rows ``inl`` and ``dnl``)
   * - V2
     - The controller never runs the calibration: cal_ref's selects are constant, the test column
       chooses its own ramp, and the corrections are a bare input, so overlaps 1 and 2 are never
       presented and a level is never converted on both ramps.
     - serious
     - The controller runs the calibration on a request: the test column keeps a normal row's
       switch sequence with its two decisions forced, 192 rows cover the three overlaps, two
       ramps, eight steps and four conversions, cal_ref's selects change at clocks 8 and 9 of the
       row before with one clock all low, and c(j + 1) = c(j) + round((sum on ramp j - sum on
       ramp j + 1) / 4) in eighths, all three taken at the end of the run with the whole
       corrections.
     - ``tests/model/tb_logic.sv`` (every calibration row's cal_ref selects and forced ramp, the
       corrections, reset in a calibration), ``tests/rtl/tb_mrss_ctrl.sv`` (corrections from a
       calibration on an ideal comparator)
   * - V3
     - Reset in calibration row 100, clock 200, took cal_ref's selects from overlap 1, step 1 to
       overlap 0, step 4 in one event, two lines falling as two rose, so switch skew could join
       divider taps 256 LSB apart.
     - minor
     - Reset opens every select, and the first rising edge after reset sets those of the row,
       two clocks before the test column samples.
     - ``tests/model/tb_logic.sv`` (reset in a row and in a calibration, the selects' breaks),
       ``tests/rtl/tb_reset.sv``
   * - V4
     - A request held high until ``calibrating`` fell started a second 194-row run one clock
       later.
     - minor
     - A run starts on the rising edge of the request.
     - ``tests/model/tb_logic.sv`` (a request held through a run and two rows after it)
   * - V5
     - With c(3) = 255 eighths the choice must round up to 32, which the 6-bit whole correction
       clamped to 31, leaving a seam error of 7/8 LSB.
     - minor
     - The whole corrections are 7 bits wide, so every c from -256 to 255 eighths rounds either
       way without clamping.
     - no test: c of 249 to 255 eighths needs a ramp offset near 31 LSB, beyond the 15 LSB of
       ``ramp_offset_range``
   * - D1
     - In the whole channel at tt, just before the sampling edges of n = 288 and 289, lines 1 and
       2 sat 0.27 to 0.48 LSB from their mid-segment level, and at ss_hot lines 2 and 3 sat 0.44
       to 0.46 LSB low at n = 160. The outer switches' charge (0.3 pC a 128 um nMOS switch, 1 pC
       a 216 um pMOS switch) threw the coarse taps by 14 to 35 LSB, and each such step moved one
       code edge: code 384 came out 0.4 to 0.9 LSB wide at ss_hot.
     - serious
     - Size-8 clock cells on the segment and top lines, and a pMOS fine ladder with units 1.5
       times as long and 144 um switches. Dummies on the outer switches were tried and not kept
       (Design failures, Ladders). In ``fine_taps`` at tt every line is within 0.12 LSB of its
       settled level at every sampling edge, at ff_cold within 0.25 LSB, and at ss_hot it is
       still 0.44 LSB low.
     - ``fine_taps`` row ``line_sample_error`` (pending at ss_hot), ``channel``
   * - D2
     - ``fine_taps`` measured each segment change from n = 32m - 1 to 32m only. The top-bus move
       from 32m to 32m + 1 came 50 ns later, outside its window.
     - serious
     - ``fine_taps`` steps one LSB a clock through n = 32m - 2 to 32m + 3 at n = 160 and 288,
       judges both bus moves against the settled level of each n from a slow staircase in the
       same run, and names the worst n and line. The static sweep is the bench ``fine_static``.
     - ``fine_taps`` rows ``line_sample_error`` and ``fine_boundary_settle``, ``fine_static``
       rows ``fine_tap_error`` and ``fine_switch_ratio``, every corner
   * - D8
     - vrefl and vrefh came from 1 ohm sources in every deck, which absorbed the outer switches'
       charge that a real reference passes on to the coarse ladder.
     - moderate
     - Every deck that holds the ladder feeds both references through ``reference_path``: the
       DC level is held, as by a reference buffer that senses at the ladder end (an inductor),
       and above 1 MHz the path is 20 ohm (the buffer above its loop bandwidth, bond wire and
       routing). The ports table states what a reference must provide.
     - every bench with the ladder (``fine_taps``, ``channel``, ``power``, ``line_noise``,
       ``ramp_offset``, ``coarse_mismatch``, ``cal_levels``, ``coarse_taps``, the model's
       block decks)
   * - D9
     - ``buffer_settling`` and ``buffer_phase_margin`` read "met on the schematic" because the
       schematic ramp_buffer_n of ramp 3 is often the worst buffer, and the extracted
       ramp_buffer_p had a phase-margin row of its own but no settling row.
     - moderate
     - ``signoff/ramp_buffer_p.toml`` gets ``buffer_cell_step`` with the rows
       ``buffer_cell_settling`` (every corner) and ``buffer_cell_settling_crossing`` (ff, 105 C,
       1.62 V), on the extracted cell alone with the specification's 0.2 mV. The datasheet says
       which buffer rows hold the schematic ramp_buffer_n until it is drawn.
     - ``buffer_cell_step`` in ``signoff/ramp_buffer_p.toml``
   * - D10
     - In ``make logic-figures``, ``test -n "$reset" && test -n "$logic";`` does not stop the
       recipe under ``-e``, so a count that is missing could read as zero. (The assignment's
       own pipeline already failed under pipefail when grep found nothing, so no run was
       misread, but the guard itself was void.)
     - minor
     - Each count must be printed exactly once as a whole number, checked line by line before
       the sum.
     - ``tests/scripts/test_logic_figures.py`` (a copy of the Makefile with a stand-in for vvp:
       no reset count, no logic count, a garbled count, no unknowns count, two counts)
   * - D12
     - ``layout/README.md`` said the coarse ladder's lanes and tracks carry no ladder current,
       though the fine ladders and cal_ref draw theirs through them and the t34 plate path
       differs between rows, and that ``spice/fine_ladder_n.spice`` still held wiring estimates
       (it has none). The tap straps' resistance was printed nowhere.
     - minor
     - The notes say what the drawing does. ``draw_core.py`` prints each tap strap's resistance
       after the segment table (7.2 to 20.8 ohm typical, 12.9 to 28.8 ohm high, an upper
       estimate), with the tap shift that 1 uA gives.
     - ``tests/layout/test_draw_core.py`` (straps of every tap, lanes in parallel in both
       orders, the printed row)
   * - D13
     - A clean-clone ``.ci/run`` took 126 and 130 minutes on 8 cores against the 120-minute
       landing limit and the 30-minute aim. The static tap sweep in ``fine_taps`` solved the whole
       generator at every DC point (45 minutes a corner), ``power`` took 41 minutes over the
       whole count, the model's block decks and Icarus run took about 3.6 CPU minutes a sample,
       and every operating point through the generator spent 100 Newton iterations that never
       converge.
     - serious
     - The static rows run on ``fine_static``, a ladder-only deck. ``power`` averages over the
       first 64 clocks of the count (0.04 % from the whole count). The model is built with
       Verilator (the same codes as Icarus, checked by ``make test-model-simulators``), and its
       block decks hold their levels only as long as their figures need. Operating points
       through the generator step gmin at once in factors of 3, with KLU where no .noise runs,
       and the channel keeps trtol 7 beside its XSPICE bridges. Every deck runs one ngspice thread, the coarse taps come from ``ramp_offset``, and the
       model's noise deck reads one line of each buffer cell. The clean-clone run of 0b081df took
       71.4 minutes and 528 CPU minutes on 8 cores, so the 45-minute limit is not met yet.
     - CPU minutes by bench in CI time (``doc/ci_time.md``); not met
   * - D15
     - The ``flow`` bench started 66 minutes into a loaded run at nice 10 on two threads and was
       still in detailed routing when its 30-minute time-out ended it, so the sign-off failed.
     - serious
     - The flow runs at normal priority on two threads in a 250 um die (53 % of the core after
       routing), 16.5 minutes alone on one thread, and its bench allows 45 minutes.
     - ``flow`` bench, its time in the CI run's report
   * - D16
     - On a fresh clone ``make channel`` ran 21.6 minutes silently, printed the codes and ended
       with success, though its post script had stopped because the model was not built, so the
       model's difference was never printed.
     - moderate
     - ``make channel`` builds the model, prints the elapsed time every minute and the post
       script's last line once it runs, prints the model's difference, and fails when the post
       script fails or gives no codes (``scripts/run_channel.sh``).
     - ``make channel`` at tt (39 minutes with the builds, every code printed, the model's
       difference 0 LSB)
   * - B1
     - The buffer benches read the loop gain as H/(1 - H) at the pins, and their phase margins
       10 to 13 degrees high.
     - moderate
     - Double injection at the feedback gate.
     - ``buffer_loop``, ``buffer_cell``; ``test_loop_gain`` on a known loop
