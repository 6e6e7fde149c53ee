# yerramp

yerramp is a 10-bit multiple-ramp single-slope (MRSS) column ADC for an automotive CMOS image
sensor, built on SKY130 at transistor level. One global generator drives four ramp lines at once.
Each column first decides which line holds its input, then counts on that line for 320 clocks, so
a row converts in 328 clocks (16.4 us at 20 MHz) where a single-slope converter needs 1024. It
runs from 1.62 to 1.98 V and from -40 to 105 C. The coarse ladder, the nMOS fine ladder and the
pMOS-input ramp buffer are drawn by `layout/draw_core.py`, and every bench that holds them
simulates their extracted netlists.

```
 VREFH ─┬─ coarse ladder ──┬─ fine ladder 0 (nMOS) ─ buffer (pMOS pair) ─ line 0 ─┐
        │  34 x 32 LSB     ├─ fine ladder 1 (nMOS) ─ buffer (pMOS pair) ─ line 1 ─┤
 VREFL ─┘  res_high_po     ├─ fine ladder 2 (pMOS) ─ buffer (nMOS pair) ─ line 2 ─┤  3 pF each
                           └─ fine ladder 3 (pMOS) ─ buffer (nMOS pair) ─ line 3 ─┤
            seg, tap (one-hot, shared) ◄── mrss_ctrl ◄── clock                    │
                                              ▲   │ az, samp, sel                 │
 pixel ── 2 kohm ── ramp_select ── comparator ┘   ▼                               │
                     ▲ (one of lines 0..3) ───────────────────────────────────────┘
```

## Design

- **Row.** Auto-zero runs through clocks 0 to 2 while the input is on the signal capacitor
  (clocks 1 to 3), line 2 decides at the end of clock 4, line 1 or 3 at the end of clock 6, and
  the chosen ramp counts from clock 8. Each comparator enters exactly one flip-flop, and every
  decision, select and stored level follows that flip-flop; a switch that leaves its target
  opens on a falling edge and the next closes on the following rising edge.
- **Ladders.** A fine ladder's bottom and top buses have selects of their own. At tap 0 both sit
  on the same coarse tap, so a segment change moves one bus a clock, and the segment lines use
  clock cells whose edges match, so the outer switches' charge cancels at each coarse tap.
  cal_ref hangs on the coarse ladder with the four fine ladders, and the test column sits on
  the four lines.
- **Buffers.** Each ramp buffer is a folded-cascode first stage with a common-source output stage
  and Miller compensation, 8 to 15 MHz of unity-gain frequency and 72 to 86 degrees of phase
  margin into its 3 pF line.
- **Output.** The over-range flag is set when the corrected or the 10-bit output clips, when a
  column never trips, and when it trips at the first sample of ramps 1 to 3.

## Results

Figures come from `signoff run` of the configurations on a clean clone (`bash .ci/run`), without
calibration. Every bench that holds the coarse ladder, `fine_ladder_n` or `ramp_buffer_p`
simulates their extracted netlists; benches that hold only the column (sampling,
comparator_offset) run on schematics. Margin is to the limit at the worst corner; rows with less
than 25 % are marked.

| Row | Figure | Limit | Worst (corner) | Margin | Netlist | Met |
|---|---|---|---|---|---|---|
| channel_code_typical | channel.code_error_lsb | at most 2 LSB at tt | 1 LSB | 50 % | extracted | yes |
| channel_code | channel.code_error_lsb | at most 2 LSB | 1 LSB at every corner | 50 % | extracted | yes |
| buffer_settling | buffer_step.settle_error_mv | at most 0.2 mV | 0.086 mV (ff_hot) | 57 % | extracted | yes |
| buffer_phase_margin | buffer_loop.phase_margin_deg | at least 55 deg | 71.9 deg (ff_hot) | 31 % | extracted | yes |
| power | power.power_mw | at most 2.7 mW at tt | 2.09 mW | 23 % (under 25 %) | extracted | yes |
| ramp_offset_uncalibrated (stretch) | ramp_offset.offset_spread_lsb | at most 2 LSB, 16 samples at tt | 7.65 LSB | | extracted | no |
| logic_reset | logic.reset_unknowns | 0 | 0 | | RTL | yes |
| fine_tap_error | fine_taps.tap_error_lsb | at most 0.5 LSB | 0.182 LSB (tt) (1) | 64 % | extracted | yes at tt, ss_hot, ff_cold |
| fine_switch_ratio | fine_taps.switch_ratio | at most 0.1 | 0.039 (tt) (1) | 61 % | extracted | yes at tt, ss_hot, ff_cold |
| fine_boundary_settle | fine_taps.boundary_settle_ns | at most 20 ns | 61 ns (ff_cold) (1) | | extracted | no |
| cal_level_error | cal_levels.level_error_lsb | at most 0.0625 LSB | 0.0092 LSB (ss_hot) | 85 % | extracted | yes |
| cal_settle_tau | cal_levels.settle_tau_ns | at most 15 ns | 13.0 ns (ss_hot) | 13 % (under 25 %) | extracted | yes |
| sampling_settle | sampling.settle_error_lsb | at most 0.05 LSB | 0.038 LSB (ss_hot) | 23 % (under 25 %) | schematic | yes |
| line_noise | line_noise.noise_lsb (.noise estimate) | at most 0.2 LSB | 0.175 LSB (ff_hot) | 12 % (under 25 %) | extracted | yes |
| buffer_loop_gain | buffer_loop.loop_gain_db | at least 70 dB | 72.2 dB (ff_hot) | 2.2 dB (under 25 %) | extracted | yes |
| buffer_saturation | buffer_loop.saturation_margin_mv | at least 50 mV | 60.8 mV (ss_cold) | 22 % (under 25 %) | extracted | yes |
| buffer_settling_crossing | buffer_step.settle_error_mv | at most 0.2 mV at ff, 105 C, 1.62 V | 0.141 mV (ramp 3; ramp_buffer_p 0.055 mV) | 30 % | extracted | yes |
| bias_startup | startup.bias_error_pct | at most 1 % | 0.091 % (ff_cold) | 91 % | extracted | yes |
| bias_design_current | startup.design_error_pct | at most 12 % | 7.7 % (ss_cold) | 36 % | extracted | yes |
| ramp_offset_range | ramp_offset.ramp_error_lsb | at most 15 LSB, 16 samples | 4.28 LSB (ss_cold) | 71 % | | extracted | yes |
| coarse_tap_mismatch | coarse_mismatch.mid_tap_error_lsb | 3 sigma at most 0.5 LSB, 16 samples | 0.25 LSB (ss_cold), 0.35 LSB at the crossing | 50 % | extracted | yes |
| comparator_residual_offset | comparator_offset.residual_offset_lsb | at most 0.5 LSB, 16 samples | 0.36 LSB (tt) | 28 % | schematic | yes |
| coarse_ladder_power | coarse_taps.ladder_power_mw | at most 0.25 mW | 0.200 mW (ss_cold) | 20 % (under 25 %) | extracted | yes |
| fine_cell_tap_error | fine_cell.tap_error_lsb | at most 0.1 LSB | 0.065 LSB (ss_cold) | 35 % | extracted | yes |
| buffer_cell_phase_margin | buffer_cell.phase_margin_deg | at least 55 deg | 72.0 deg (ff_hot) | 31 % | extracted | yes |

The model, calibration, linearity (ramp_offset_calibrated, inl, dnl, model_agreement), logic
bench and flow rows are not built yet. At tt the channel converts every input 0.5 to 4.5 LSB above
a segment start exactly, and only the input at three quarters of a code on ramp 3 comes out one
code late (ramp 3 stands about 0.3 LSB low there); at the other corners single columns are one code
early or late (run `channel` of the clean-clone run, codes in its post.log). The drawn cells' own rows come
from `signoff/coarse_ladder.toml`, `signoff/fine_ladder_n.toml` and `signoff/ramp_buffer_p.toml`.

The ff, 105 C, 1.62 V crossing was run once outside CI on every bench, with
`signoff sim signoff/mrss_adc.toml BENCH --corner ff_hot --at vdd=1.62` (and the drawn cells'
configurations for their benches). On the current buffers: channel 1 LSB (every input exact but
three quarters of a code on ramp 3, one code late), power 1.96 mW, fine_taps 0.242 LSB of tap
error, a switch ratio of 0.035 and 41 ns of segment settling (missed, as at the five corners),
buffer_step 0.141 mV (ramp 3; the extracted ramp_buffer_p 0.055 mV), buffer_loop 70.9 deg,
101 dB and 84.3 mV of saturation margin, cal_levels 0.0085 LSB and 9.0 ns, startup 0.017 % and
5.8 % of design current, line_noise 0.186 LSB, ramp_offset 5.31 LSB worst ramp error (5.81 LSB
ramp to ramp) and buffer_cell 72.4 deg. On the cells of the crossing's first run, which these
buffers do not change: sampling 0.0077 LSB, coarse_mismatch 0.35 LSB at 3 sigma,
comparator_offset 0.27 LSB worst of 16 samples, coarse_taps 0.186 mW and fine_cell 0.024 LSB.
That first run found the extracted ramp_buffer_p 0.218 mV off at 150 ns on ramp 0; the row
buffer_settling_crossing keeps that case in every CI run.

(1) tt, ss_hot and ff_cold from the clean-clone run, whose fine_taps at ss_cold and ff_hot had not
finished when these notes were written (the bench takes about 28 minutes alone and 45 to 60
beside the rest of a run).

Rows not yet met, and parts not yet built, are listed in `signoff/pending`.

## Getting started

On a fresh machine of the project's kind (ngspice 45, Icarus 13, Yosys, KLayout's Python module,
the SKY130 PDK under `PDK_ROOT` and the `signoff` command), the main job builds the logic and the
drawn cells and converts eleven pixel levels and the test column's level through the whole
channel at the typical corner, then prints every code and the worst error:

    make channel

The tests (the measurement scripts' and the layout script's tests, the RTL testbenches, the check
that each comparator loads one flip-flop, a co-simulation smoke test) and the whole sign-off are
one command, the one CI runs:

    bash .ci/run

`make test` runs the tests alone, `make layout` draws the core cells, and
`make BENCH CORNER=ss_cold` runs any one bench at one corner.

## Sign-off

The project needs the `signoff` command, which judges every bench at the five corners of
`signoff/mrss_adc.toml` against the limits of the specification in `signoff/mrss_adc.limits.toml`,
and each drawn cell's DRC, LVS and row in its own configuration (`signoff/coarse_ladder.toml`,
`signoff/fine_ladder_n.toml`, `signoff/ramp_buffer_p.toml`). Only its last line `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means every failure is on the pending list, which is not a release.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one leaf cell a file, and the hand-written generator and column netlists |
| `benches/` | ngspice decks, one a bench |
| `rtl/` | controller, column logic and the d_cosim wrapper |
| `layout/` | the KLayout script of the drawn cells, its plot script and notes |
| `scripts/` | the channel's code decoder and the buffers' saturation reader |
| `tests/` | RTL testbenches, the co-simulation smoke deck, script and layout tests, planted faults |
| `doc/` | design review table, design failures, layout plots |
| `signoff/` | configurations, locked limits, pending list |
