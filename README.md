# yerramp

yerramp is a 10-bit multiple-ramp single-slope (MRSS) column ADC for an automotive CMOS image
sensor, built on SKY130 at transistor level. One global generator drives four ramp lines at once.
Each column first decides which line holds its input, then counts on that line for 320 clocks, so
a row converts in 328 clocks (16.4 us at 20 MHz) where a single-slope converter needs 1024. It
runs from 1.62 to 1.98 V and from -40 to 105 C.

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

## Results

| Row | Figure | Limit | Worst over the five corners | Met |
|---|---|---|---|---|
| channel_code_typical | channel.code_error_lsb | at most 2 LSB at tt | 2 LSB (codes 383 and 511 for 385 and 512) | yes |
| channel_code | channel.code_error_lsb | at most 2 LSB | 2 LSB at every corner | yes |
| buffer_settling | buffer_step.settle_error_mv | at most 0.2 mV | 0.0083 mV at ss_hot | yes |
| buffer_phase_margin | buffer_loop.phase_margin_deg | at least 55 deg | 73.7 deg at ss_cold | yes |
| power | power.power_mw | at most 2.7 mW at tt | 1.13 mW | yes |
| ramp_offset_uncalibrated (stretch) | ramp_offset.offset_spread_lsb | at most 2 LSB, 16 samples at tt | 6.85 LSB, 13 of 16 samples over | no |
| logic_reset | logic.reset_unknowns | 0 | 0 | yes |
| fine_tap_error | fine_taps.tap_error_lsb | at most 0.5 LSB | 0.31 LSB at ss_cold | yes |
| fine_switch_ratio | fine_taps.switch_ratio | at most 0.1 | 0.088 at ss_cold | yes |
| fine_boundary_settle | fine_taps.boundary_settle_ns | at most 20 ns | 44.2 ns at ss_cold | no |
| cal_level_error | cal_levels.level_error_lsb | at most 0.0625 LSB | 0.013 LSB at ff_hot | yes |
| cal_settle_tau | cal_levels.settle_tau_ns | at most 15 ns | 14.4 ns at ss_hot | yes |
| sampling_settle | sampling.settle_error_lsb | at most 0.05 LSB | 0.46 LSB at ss_hot (0.002 at tt) | no |
| line_noise | line_noise.noise_lsb (.noise estimate) | at most 0.2 LSB rms | 0.27 LSB at ss_hot | no |
| buffer_loop_gain | buffer_loop.loop_gain_db | at least 70 dB | 53.1 dB at ss_hot | no |
| bias_startup | startup.bias_error_pct | at most 1 % | 0.0005 % | yes |

The figures come from `signoff run signoff/mrss_adc.toml` on the schematics (no block is drawn
yet), without calibration. The model, calibration, linearity, flow and layout rows are not built
yet. The ff, 105 C, 1.62 V crossing was run once outside CI with `signoff sim ... --corner ff_hot
--at vdd=1.62` on buffer_step (0.0028 mV), buffer_loop (77.3 deg, 54.1 dB), cal_levels
(0.013 LSB, 9.1 ns), sampling (0.13 LSB) and startup (0.0003 %); the ladder and channel benches
were not run there.

Rows not yet met, and parts not yet built, are listed in `signoff/pending`.

## Getting started

On a fresh machine of the project's kind (ngspice 45, Icarus 13, Yosys, the SKY130 PDK under
`PDK_ROOT` and the `signoff` command), the main job builds the logic and converts two pixel levels
through the whole channel at the typical corner, then prints both codes and their error:

    make channel

The tests (the measurement script's tests, the RTL testbenches, a co-simulation smoke test) and
the whole sign-off are one command, the one CI runs:

    bash .ci/run

`make test` runs the tests alone, and `make BENCH CORNER=ss_cold` runs any one bench at one corner.

## Sign-off

The project needs the `signoff` command, which judges every bench at the five corners of
`signoff/mrss_adc.toml` against the limits of the specification in `signoff/mrss_adc.limits.toml`.
Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the
pending list, which is not a release.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one leaf cell a file, and the generated generator and column netlists |
| `benches/` | ngspice decks, one a bench |
| `rtl/` | controller, column logic and the d_cosim wrapper |
| `scripts/` | level netlist generator and the channel's code decoder |
| `tests/` | RTL testbenches, the co-simulation smoke deck, script tests |
| `doc/` | design review table, design failures |
| `signoff/` | configuration, locked limits, pending list |
