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
| vrefl, vrefh | analog in | 1 | ladder references, 0.375 V and 1.225 V |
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
| whole_correction[3:1] | out | 6 each | k(1) to k(3), signed LSB |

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
  between its values at n = 0 and 319), plus e0 exp(-t/tau) after the return to park and after
  each segment change and the step to n = 0, plus one Gaussian noise draw a line a clock.
- **Columns.** Each column samples its input when the sampling switch opens, with the sampling
  residue scaled by the step from the previous row's line level. It trips at the sampled input
  plus the comparator's residual offset and one input-noise draw a clock, one delay later, the
  delay interpolated against the overdrive. The test column takes cal_ref's level of the
  selected overlap and step.
- **Noise.** Every noise value comes from .noise integrated over the bandwidth and is an
  estimate, because ngspice has no periodic noise analysis. Each line and each column draws from
  its own seed.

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
<!-- generated by scripts/datasheet_table.py: end -->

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

<!-- POWER AND AREA -->

## Curves

<!-- CURVES -->
