# yerramp datasheet

yerramp is a 10-bit multiple-ramp single-slope (MRSS) column ADC for an automotive CMOS image
sensor on SKY130. One generator drives four ramp lines at once, each covering 320 codes of the
1088-LSB range with 32 codes of overlap on each side. Every column first decides which line holds
its input and then counts on that line alone, so a row converts in 328 clocks (16.4 us at
20 MHz) instead of 1024. A test column converts a calibration reference on neighbouring ramps and
the controller corrects the ramp-to-ramp offsets in eighths of an LSB. The supply range is 1.62 to
1.98 V and the temperature range is -40 to 105 C.

```
 VREFH ─┬─ coarse ladder ──┬─ fine ladder 0 (nMOS) ─ buffer (pMOS pair) ─ line 0 ─┐
        │  34 x 32 LSB     ├─ fine ladder 1 (nMOS) ─ buffer (pMOS pair) ─ line 1 ─┤
 VREFL ─┘  res_high_po     ├─ fine ladder 2 (pMOS) ─ buffer (nMOS pair) ─ line 2 ─┤  3 pF each
                           ├─ fine ladder 3 (pMOS) ─ buffer (nMOS pair) ─ line 3 ─┤
                           └─ cal_ref (T9, T17, T25 + 16 LSB + m/8) ──┐           │
            seg, tap (one-hot, shared) ◄── mrss_ctrl ◄── clock        │           │
                                              ▲   │ az, samp, sel     ▼           │
 pixel ── source ── ramp_select ── comparator ┘   ▼   test column (same cells)    │
                     ▲ (one of lines 0..3) ───────────────────────────────────────┘
```

## Conversion

The ladder level L runs from 0 at VREFL to 1088 at VREFH in steps of 0.78125 mV. Ramp i stands at
L = 256 i + n and steps n = 0 to 319, one LSB a clock. Output code k covers L = k + 32 to k + 33,
so codes 0 to 1023 span 0.400 to 1.200 V.

| Clocks | Phase | Ramp lines | Column |
|---|---|---|---|
| 0 to 2 | return, auto-zero | return from n = 319 to park at n = 32 | auto-zero, input on the signal capacitor from clock 1 |
| 3 to 4 | decision 1 | parked | capacitor on line 2 (L = 544), sampled at the end of clock 4 |
| 5 to 6 | decision 2 | parked | line 1 (L = 288) or line 3 (L = 800), sampled at the end of clock 6 |
| 7 | select | step to n = 0 | capacitor on the chosen line |
| 8 to 327 | count | n = clock - 8 | comparator sampled at each rising edge |

Auto-zero is released half a clock before the input switch opens, so the input is sampled on the
bottom plate. Each comparator enters exactly one flip-flop, and the decisions, the line select and
the stored level all follow it. A column stores the n of the clock before the first rising edge at
which its comparator is seen high, and reports

- raw = 256 i - 33 + n (n = 320 if it never trips),
- corrected = 8 raw + c(i), with c(i) in eighths of an LSB and c(0) = 0,
- code = raw + k(i), clipped to 0 to 1023, with the whole corrections k(i) described below,
- over, set when the column never trips, when it trips at the first sample of ramps 1 to 3, or when
  either output clips.

The codes of a row are captured at clock 1 of the next row and are valid from clock 3.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| vrefl, vrefh | analog in | 1 | ladder references, 0.375 V and 1.225 V, about 0.2 mA through the ladder. Each must be sensed at the ladder end, and its output impedance must stay at or below 20 ohm above 1 MHz, which every bench models (`spice/reference_path.spice`) |
| iref | analog in | 1 | bias reference current, 10 uA into the generator |
| vdda | supply | 1 | ladders, buffers and bias |
| vddc | supply | 1 | columns |
| vddd | supply | 1 | logic and switch drivers |
| vss | ground | 1 | |
| vin[k] | analog in | 1 a column | pixel output, through the pixel's own source impedance |
| clock | in | 1 | 20 MHz counter clock |
| reset_n | in | 1 | asynchronous reset, active low |
| calibrate | in | 1 | starts a calibration when high at a rising edge and none runs |
| code[k] | out | 10 | corrected output code |
| corrected[k] | out | 13 | corrected code with three fractional bits (10.3) |
| raw[k] | out | 12 | raw code, signed |
| over[k] | out | 1 | over-range flag |
| valid | out | 1 | codes of the previous row are settled |
| calibrating | out | 1 | a calibration runs |
| correction[3:1] | out | 9 each | c(1) to c(3), signed eighths of an LSB |
| whole_correction[3:1] | out | 7 each | k(1) to k(3), signed LSB |

## Calibration

cal_ref hangs on the coarse segment above each mid-overlap tap (T9, T17, T25) and delivers
V(T) + 16 LSB + m/8 LSB for m = 0 to 7, where ramp j stands at n = 304 and ramp j + 1 at n = 48.
Both cross on inner ladder units there, away from the outer switches, for ramp offsets up to
15 LSB.

A calibration is started by `calibrate` and takes 192 rows (3.1 ms at 20 MHz) after one row of
preparation. For overlap j the test column converts each of the eight levels four times on ramp j
and then four times on ramp j + 1, with its decisions forced and the rest of its row sequence
unchanged. The pixel columns go on converting. cal_ref's selects change only at clocks 8 and 9 of
the row before the one that uses them, and all are low for the clock in between. The 32 codes of
each ramp are summed, and

    c(j + 1) = c(j) + round((sum on ramp j - sum on ramp j + 1) / 4)      (eighths of an LSB)

so the correction carries three fractional bits. All three corrections are taken at once at the
end of the run.

The 10-bit code uses whole corrections chosen together. Of the eight choices of rounding c(1) to
c(3) down or up, those that keep every whole correction within 0.75 LSB of its fractional value
and every seam's error, (k(i) - k(i - 1)) - (c(i) - c(i - 1)) / 8, within 0.75 LSB are allowed,
and the one with the smallest seam error is taken. Rounding each on its own can open a seam by a
whole LSB: fractional corrections of 3/8 and 4/8 round to 0 and 1, and a code goes missing at the
seam.

## Model

`model/mrss_model.sv` places the controller, unchanged, among real-number models of the four
ramp lines and of every column's sampling and comparator. It carries 64 pixel columns and the
test column. Its parameters come from block decks (`model/blocks/`) that the `model` bench runs
through the netlists of the corner and mismatch sample being judged, drawn cells extracted.

- **Lines.** Line j at level n is the fine-ladder level plus the buffer offset (linear in n
  between its values at n = 0 and 319), plus one Gaussian noise draw a line a clock, plus a term
  e0 exp(-t/tau) after each of four events: the return to park, the step to n = 0, and the two
  bus moves of a segment change, the bottom bus as n reaches 32m and the top bus at 32m + 1. Each
  term is fitted on its own from the settling deck, which holds n = 32m - 1, 32m and 32m + 1 for
  m = 1, 5 and 9, and the terms add.
- **Columns.** Each column samples its input when the sampling switch opens, with the sampling
  residue scaled by the step from the previous row's line level. It trips at the sampled input
  plus the comparator's residual offset and one input-noise draw a clock, one delay later, the
  delay interpolated against the overdrive. The test column takes cal_ref's level of the
  selected overlap and step.
- **Noise.** Every noise value comes from .noise integrated over the bandwidth and is an
  estimate, because ngspice has no periodic noise analysis. The noise deck reads lines 0 and 2,
  and lines 1 and 3 take their figures: each pair has the same buffer cell at the same tap, and
  the four lines were under 1 % apart at tt. Each line and each column draws from its own seed.

The calibration runs with noise. The linearity sweep that follows it converts 16 levels a code
over the whole range with the noise turned off, so INL and DNL are those of the static transfer
function that a histogram test averages to.

| Figure | Definition |
|---|---|
| `residual_offset_lsb` | worst over the overlaps of (c(j + 1) - c(j)) / 8 against the true offset, the mean over the eight calibration levels of the fractional raw codes at which the noise-free static lines of ramps j and j + 1 cross each level |
| `inl_lsb` | worst distance of a transition of the corrected value from the least-squares line through all of them, leaving out the two transitions at each decision threshold, where the column changes ramp |
| `dnl_min_lsb` | lowest change of INL between neighbouring transitions of the corrected value: the code width less one within a ramp, the seam's error across a threshold, -1 for a missing code |
| `dnl10_min_lsb` | the same for the 10-bit code |

## Electrical characteristics

<!-- generated by scripts/datasheet_table.py: begin -->
Figures of the clean-clone CI run of commit 5045c85 (bash .ci/run), 50 minutes on 8 cores.

| Row | Parameter | Limit | Min | Typ | Max | Unit | Worst (where) | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| fine_tap_error | Worst fine-ladder tap against the ideal level, every tap and segment of all four ladders, reference source resistance included | at most 0.5 LSB | 0.1616 | 0.1716 | 0.1748 | LSB | 0.17484 LSB (ss_cold) | extracted coarse_ladder, fine_ladder_n, other cells schematic | met on the schematic |
| fine_switch_ratio | Worst outer-switch on-resistance over the fine unit | at most 0.1 | 0.03124 | 0.04125 | 0.09201 |  | 0.092009 (ss_cold) | extracted coarse_ladder, fine_ladder_n, other cells schematic | met on the schematic |
| fine_boundary_settle | Time for all four ramp lines to return within 0.5 LSB of their settled level after either bus move of a segment change, well inside the 50 ns before the comparator is sampled | at most 20 ns | 29 | 32 | 47 | ns | 47 ns (ss_hot) | extracted coarse_ladder, fine_ladder_n, ramp_buffer_p, other cells schematic | missed on the schematic |
| line_sample_error | Worst ramp line against the settled level of its n at the clock edge where the column samples its comparator, one LSB a clock through n = 32m - 2 to 32m + 3 at the segment changes 160 and 288, all four lines | at most 0.25 LSB | 0.05324 | 0.1123 | 0.4409 | LSB | 0.44093 LSB (ss_hot) | extracted coarse_ladder, fine_ladder_n, ramp_buffer_p, other cells schematic | missed on the schematic |
| cal_level_error | Worst calibration level against V(T) + 16 LSB + m/8 LSB, from the simulated coarse taps | at most 0.0625 LSB | 0.002034 | 0.002548 | 0.009218 | LSB | 0.0092175 LSB (ss_hot) | extracted coarse_ladder, other cells schematic | met on the schematic |
| cal_settle_tau | Time constant of the calibration reference into the test column's sampling capacitor | at most 15 ns | 8.338 | 8.816 | 12.99 | ns | 12.985 ns (ss_hot) | extracted coarse_ladder, other cells schematic | met on the schematic |
| sampling_settle | Column sampling error at auto-zero release after the previous row, starts 290 LSB away and white-black rows | at most 0.05 LSB | 0.000128 | 0.000256 | 0.03827 | LSB | 0.038272 LSB (ss_hot) | schematic | met on the schematic |
| line_noise | Ramp line noise from .noise, an estimate, worst ramp and tap | at most 0.2 LSB | 0.1409 | 0.1594 | 0.1847 | LSB | 0.18474 LSB (ff_hot) | extracted coarse_ladder, fine_ladder_n, ramp_buffer_p, other cells schematic | met on the schematic |
| buffer_settling_crossing | Ramp buffer error 150 ns after the 0.25 V return at ff, 105 C, 1.62 V, worst buffer | at most 0.2 mV, ff_hot, at vdd = 1.62 | 0.1406 |  | 0.1406 | mV | 0.1406 mV (ff_hot vdd=1.62) | extracted ramp_buffer_p, other cells schematic | met on the schematic |
| buffer_saturation | Least VDS above VDSAT over every transistor of the four buffers, at both ends of each ramp | at least 50 mV | 60.66 | 122.5 | 164 | mV | 60.66 mV (ss_cold) | extracted ramp_buffer_p, other cells schematic | met on the schematic |
| buffer_loop_gain | Ramp buffer DC loop gain, worst buffer and level | at least 70 dB | 103 | 108.1 | 110.2 | dB | 103.05 dB (ff_hot) | extracted ramp_buffer_p, other cells schematic | met on the schematic |
| bias_design_current | Worst bias and buffer current 4 us after a 1 us supply ramp against its design value | at most 12 % | 1.395 | 1.395 | 7.495 | % | 7.4949 % (ss_cold) | extracted ramp_buffer_p, other cells schematic | met on the schematic |
| bias_startup | Bias and buffer currents 4 us after a 1 us supply ramp against their settled values | at most 1 % | 0.009285 | 0.04655 | 0.2241 | % | 0.22411 % (ff_cold) | extracted ramp_buffer_p, other cells schematic | met on the schematic |
| dnl_10bit | Lowest DNL of the 10-bit code over the full range after calibration, with the integer corrections chosen together | at least -0.9 LSB | -0.9998 | -0.5624 | -0.4372 | LSB | -0.9998 LSB (ss_hot) | model, blocks: extracted coarse_ladder, fine_ladder_n, ramp_buffer_p, other cells schematic | missed on the schematic |
| ramp_offset_range | Worst ramp line against its ladder level at the calibration levels, which the calibration must reach on inner ladder units | at most 15 LSB, 16 samples, tt ss_cold ss_hot ff_cold ff_hot | 0.6169 | 3.191 | 7.659 | LSB | 7.6592 LSB (ff_hot sample 6) | extracted coarse_ladder, fine_ladder_n, ramp_buffer_p, other cells schematic | met on the schematic |
| coarse_tap_mismatch | Three sigma of the mid-ladder coarse tap error from resistor mismatch, fine ladders and cal_ref on the ladder | at most 0.5 LSB, 16 samples (3sigma), tt ss_cold ss_hot ff_cold ff_hot | -0.1849 |  | 0.3376 | LSB | 0.33758 LSB (ss_cold, 3sigma of 16 samples) | extracted coarse_ladder, fine_ladder_n, ramp_buffer_p, other cells schematic | met on the schematic |
| comparator_residual_offset | Comparator trip point against the sampled input after auto-zero, through the column switches, on a slow line | at most 0.5 LSB, 16 samples, tt ss_cold ss_hot ff_cold ff_hot | 0.002688 | 0.1844 | 0.3601 | LSB | 0.36006 LSB (tt sample 12) | schematic | met on the schematic |
| buffer_settling | Ramp buffer error 150 ns after the 0.25 V ramp return, into the 3 pF line, worst buffer | at most 0.2 mV | 0.0183 | 0.0311 | 0.084 | mV | 0.084 mV (ff_hot) | extracted ramp_buffer_p, other cells schematic | met on the schematic |
| buffer_phase_margin | Ramp buffer phase margin into the 3 pF line, worst buffer and level | at least 55 deg | 60.39 | 66.27 | 74.77 | deg | 60.389 deg (ff_hot) | extracted ramp_buffer_p, other cells schematic | met on the schematic |
| channel_code_typical | Whole-channel code error at typical, uncalibrated, nominal devices, mid-ramp and ramp-boundary inputs | at most 2 LSB, tt | 1 | 1 | 1 | LSB | 1 LSB (tt) | extracted coarse_ladder, fine_ladder_n, ramp_buffer_p, other cells schematic | met on the schematic |
| channel_code | Whole-channel code error, uncalibrated, nominal devices, mid-ramp and ramp-boundary inputs | at most 2 LSB | 1 | 1 | 1 | LSB | 1 LSB (tt) | extracted coarse_ladder, fine_ladder_n, ramp_buffer_p, other cells schematic | met on the schematic |
| model_agreement | Model against transistors on the whole-channel codes | at most 1 LSB | 0 | 0 | 1 | LSB | 1 LSB (ss_cold) | extracted coarse_ladder, fine_ladder_n, ramp_buffer_p, other cells schematic | met on the schematic |
| power | Power of the ladders, buffers and bias | at most 2.7 mW, tt | 2.162 | 2.162 | 2.162 | mW | 2.1622 mW (tt) | extracted coarse_ladder, fine_ladder_n, ramp_buffer_p, other cells schematic | met on the schematic |
| ramp_offset_calibrated | Ramp-to-ramp offset after calibration, from transistor-measured ramp offsets, against the correction with its three fractional bits | at most 0.5 LSB, 16 samples, tt ss_cold ss_hot ff_cold ff_hot | 0.0492 | 0.1846 | 0.4566 | LSB | 0.4566 LSB (ss_hot sample 6) | model, blocks: extracted coarse_ladder, fine_ladder_n, ramp_buffer_p, other cells schematic | met on the schematic |
| inl | INL of the corrected code over the full range, which takes in the three overlaps, after calibration | at most 1 LSB | 0.4493 | 0.6448 | 0.9769 | LSB | 0.9769 LSB (ss_hot) | model, blocks: extracted coarse_ladder, fine_ladder_n, ramp_buffer_p, other cells schematic | met on the schematic |
| dnl | Lowest DNL of the corrected code over the full range, which takes in the three overlaps, after calibration | at least -0.9 LSB | -1 | -0.5624 | -0.4374 | LSB | -1.0002 LSB (ss_hot) | model, blocks: extracted coarse_ladder, fine_ladder_n, ramp_buffer_p, other cells schematic | missed on the schematic |
| ramp_offset_uncalibrated | Ramp-to-ramp offset before calibration, under mismatch | at most 2 LSB, 16 samples, stretch | 0.898 | 3.255 | 8.513 | LSB | 8.5128 LSB (tt sample 6) | extracted coarse_ladder, fine_ladder_n, ramp_buffer_p, other cells schematic | missed on the schematic (stretch) |
| logic_bench | Failures of the self-checking bench around the model | at most 0, tt | 0 | 0 | 0 |  | 0 (tt) | RTL in Icarus | met |
| logic_reset | Unknown outputs after reset | at most 0, tt | 0 | 0 | 0 |  | 0 (tt) | RTL in Icarus | met |
| flow_routing | Violations after detailed routing | at most 0, tt | 0 | 0 | 0 |  | 0 (tt) | OpenROAD flow | met |
| flow_setup_slow | Setup slack at the slow Liberty corner with a 5 % derate | at least 0 ns, tt | 3.398 | 3.398 | 3.398 | ns | 3.3983 ns (tt) | OpenROAD flow | met |
| flow_hold_slow | Hold slack at the slow Liberty corner with a 5 % derate | at least 0 ns, tt | 0.3202 | 0.3202 | 0.3202 | ns | 0.3202 ns (tt) | OpenROAD flow | met |
| flow_setup_fast | Setup slack at the fast Liberty corner with a 5 % derate | at least 0 ns, tt | 4.457 | 4.457 | 4.457 | ns | 4.4566 ns (tt) | OpenROAD flow | met |
| flow_hold_fast | Hold slack at the fast Liberty corner with a 5 % derate | at least 0 ns, tt | 0.1033 | 0.1033 | 0.1033 | ns | 0.1033 ns (tt) | OpenROAD flow | met |
<!-- generated by scripts/datasheet_table.py: end -->

## Buffer figures

Only ramp_buffer_p is drawn. The converter's rows `buffer_settling`, `buffer_settling_crossing`,
`buffer_phase_margin`, `buffer_loop_gain` and `buffer_saturation` take the worst of all four
buffers, so they hold the extracted ramp_buffer_p beside the schematic ramp_buffer_n with its
wiring estimates, and they stay schematic figures until ramp_buffer_n is drawn. The extracted
ramp_buffer_p alone is judged in its own configuration (`signoff/ramp_buffer_p.toml`) by
`buffer_cell_phase_margin`, `buffer_cell_settling` and `buffer_cell_settling_crossing`, with the
same limits.

The phase margin, unity-gain frequency and DC loop gain are read with each buffer's loop broken
at the gate of the input device that out drives, by Middlebrook's double injection, at n = 0 and
n = 319 of each ramp (`scripts/loop_gain.py` with `benches/buffer_loop.sp` and
`benches/buffer_cell.sp`; `tests/cases/known_loop.sp` checks the reading on a two-pole loop of
known margin with a loaded break).

## Timing

| Item | Value |
|---|---|
| Counter clock | 20 MHz (50 ns) |
| Row | 328 clocks, 16.4 us |
| Calibration | 1 row of preparation and 192 rows, 3.1 ms |
| Codes valid | from clock 3 of the next row until its clock 1 |
| Comparator sample | rising edge, one flip-flop a column |
| Switch targets | set on the falling edge, a switch that joins a target closes on the next rising edge |

## Power and area

Power is taken by the `power` bench from the supplies and references over the first 64 clocks
of a count, with the extracted core. The CI run of 10edb17 took it over the whole count:
2.163 mW at tt, against the specification's 2.7 mW, and 1.96 mW at the ff, 105 C, 1.62 V
crossing in the run outside CI that the README lists. Over the first 64 clocks the bench gives
2.162 mW at tt (`signoff sim` at tt, outside CI). The columns and the logic are not in that
figure.

| Block | Area | Source |
|---|---|---|
| coarse_ladder | 71,976 um2 | drawn, `layout/draw_core.py` |
| ramp_buffer_p (one of two) | 36,052 um2 | drawn |
| fine_ladder_n (one of two) | 28,892 um2 | drawn |
| mrss_ctrl with one pixel and the test column | 2,587 cells, 23,350 um2 after synthesis, 27,550 um2 routed in a 250 x 250 um die (53 % of its core) | stock OpenROAD flow on sky130hd (`make flow`) |
| each further column's logic | about 340 cells and 3,130 um2 | Yosys synthesis at tt, COLUMNS = 2 against 3 |

ramp_buffer_n, fine_ladder_p, bias, cal_ref and the column's analog cells are not drawn, so
their area is not given.

## Curves

Every curve below is drawn by a script in `scripts/` from the clean-clone CI run of commit
0b081df (`make datasheet RUN=... MODEL_RUN=...` redraws them from another run).

![Ramp lines](ramps.png)

The four ramp lines over one row of the `channel` bench at tt, with the extracted coarse ladder,
`fine_ladder_n` and `ramp_buffer_p` (left), and each line's distance from its ideal level around
the segment change at n = 160 (right). The comparator is sampled at the end of each clock, on the
grid lines. n = 160 is a segment change of both ladder types at once: lines 0 and 1 on the nMOS
ladders, lines 2 and 3 on the pMOS ladders. The bottom bus moves as n reaches 160 and the top bus
one clock later. After either move the lines come within 0.5 LSB in 29 to 47 ns (row
fine_boundary_settle, missed against 20 ns), and at the sampling edges they are 0.05 to 0.44 LSB
from their settled levels (row line_sample_error, missed at ss_hot).

![INL and DNL](linearity.png)

INL and DNL after calibration from the model's nominal run at tt in that run, whose block decks see both bus
moves of every segment change. The spikes at the segment starts remain. Read from the sweep of
each corner's nominal run: at tt the code that ends at each of 21 of the 32 segment starts is
0.44 LSB wide (DNL -0.56 LSB; -0.12 LSB at worst elsewhere), -0.44 LSB at ss_cold and ff_cold,
-0.56 LSB at ff_hot and -1.00 LSB at ss_hot, where the row dnl is missed. The code edge at the
segment start comes 0.5 to 0.8 LSB early against its neighbours, and the channel on transistors
agrees: an input 0.5 LSB above the segment start at L = 416 reads 385 where 384 is due at tt,
ss_hot and ff_hot (384 at ss_cold and ff_cold). At tt the lines are within 0.11 LSB of their level at the sampling edges, so the early
edge is not the line's error at the sampling edge alone; the kick within the clock that reaches
the comparator is the likely cause, and it has not yet been traced. The steps at codes 256, 512
and 768 are the seams.

![Ramp-to-ramp offset](offsets.png)

Ramp-to-ramp offset over 16 mismatch samples, before calibration at tt (transistors,
`ramp_offset`, a stretch row) and after it at every corner (model, `ramp_offset_calibrated`).
The dashed lines are the two limits.

The drawn cells, in the kit's layer colours:

![coarse_ladder](layout_coarse_ladder.png)

![fine_ladder_n](layout_fine_ladder_n.png)

![ramp_buffer_p](layout_ramp_buffer_p.png)
