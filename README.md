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

Every figure below is from the schematic (no block is drawn yet), uncalibrated, at the corner
named. The run that made each figure is named beside it.

RESULTS_TABLE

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
