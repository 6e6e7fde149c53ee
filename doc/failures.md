# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench
and corner that showed them.

## Comparator

- **1.2 LSB of offset after auto-zero.** Transmission-gate auto-zero switches left the comparator
  tripping 1.2 LSB early at tt. The pMOS halves injected about three times the charge of the
  nMOS halves, and the diode side and the output side of the first stage absorb it unequally.
  Fix: nMOS switches only, since the first-stage nodes stay at least 0.55 V below vdd.
- **Output stuck mid-rail at ff_hot.** With pfet_01v8_lvt in the second and third stages, leakage
  at 105 C held the third stage's output near 0.8 V, so the comparator tripped 6 LSB early and
  drew 47 uA. Fix: standard-threshold pMOS in those stages.
- **Black row after a white one.** The `sampling` bench starts each case from the previous row's
  ramp end. With an 8 uA first stage the black-then-white case (row-to-row step of 1024 LSB)
  left 8.2 LSB at tt, because the tail alone must pull the top plate back down. Raising the tail
  to 20 uA gave 1.0 LSB at tt but 245 LSB at ss_hot, where the minimum auto-zero switch, not the
  tail, limited the current. Switches of 1.5 um gave 0.02 LSB at tt and 2.9 LSB at ss_hot, and
  switches of 3 um give 0.003 LSB at tt, 0.45 LSB at ss_hot and 0.16 LSB at ff_hot. The hot
  corners are still above the 0.05 LSB limit and stay on the pending list.
- **Switch charge moved with the switch size.** The 3 um auto-zero switches spread the
  comparator's trip point from -0.42 LSB (ss_cold) to +0.85 LSB (ff_hot), and 6 um switches
  reached -1.7 LSB at ss_cold. Half-size dummies on the complement of az take back most of the
  charge, giving -0.15 to +0.86 LSB. The rest at ff_hot is about 0.5 LSB of offset and 0.3 LSB
  of delay, found by repeating the test ramp at half the slope.

## Ramp buffers

- **Loop gain under 70 dB.** A plain folded cascode gave 62 dB at tt, because the fold node's
  resistance is low with sky130 nfet_01v8 output conductance. L = 2 sinks, an L = 1 cascode
  mirror and a wider output cascode raised it to 59 to 77 dB at tt, but the worst level is 53 dB
  at ss_hot and ff_hot. Gain boosting was not tried, since its input would sit at the 0.18 V fold
  node. The row stays pending.
- **Slow settling tail.** A pfet_01v8_lvt pair of 300/1 um coupled the pair's drain swing during
  slewing back into the 24 kohm ladder output, and the loop recovered with about 25 ns, leaving
  0.16 mV at 150 ns. Halving the gate area (300/0.5 um, and 200/0.5 um for the nMOS pair) gave
  0.008 mV at the worst corner.

## Ladders

- **Calibration reference too slow.** With 2.25 kohm units the reference reached 16.9 ns into the
  sampling capacitor, because the switch junctions make the load 0.7 pF, not 0.5 pF. Units of
  1.4 kohm give 14.4 ns at ss_hot, with the coarse-ladder loading up from 0.044 to 0.071 LSB.
- **Segment changes disturb the coarse ladder.** The wide outer switches' channel and gate charge
  kicks the middle coarse taps by up to 90 mV at each segment change, and all four outputs need
  42 to 44 ns to come back within 0.5 LSB. In the `channel` bench both columns then trip at the
  segment change before their crossing, because the comparator is still high from the kick when
  the logic samples it 50 ns later. The codes are 383 for 385 and 511 for 512 at every corner.
  The buf_2 and inv_2 segment drivers fall in about 2 ns but rise in 6 to 13 ns, so the switches
  turning off inject their charge well before the ones turning on, and the net kick excites the
  coarse ladder's slowest response (about 12 ns, set mostly by the pMOS switch gates). Trials on
  `fine_taps`, settling time in ns:

  | Segment drivers | tt | ss_cold | ss_hot | ff_cold | ff_hot |
  |---|---|---|---|---|---|
  | buf_2, inv_2 (kept) | 42.9 | 44.2 | 43.4 | 43.7 | 42.4 |
  | buf_8, inv_8 | 35.6 | | | | |
  | buf_16, inv_16 | 29.9 | | | | |
  | one clkbuf_16, one clkinv_16 | 14.0 | 21.4 | 31.7 | 27.1 | 13.3 |
  | two clkbuf_16, two clkinv_16 | 12.8 | 18.3 | 27.9 | 23.4 | 11.5 |
  | the same with half-size pMOS dummies | 18.6 | 19.4 | 34.2 | 21.4 | 17.1 |
  | deep n-well nMOS on their tap, half width | | | 22.8 | 26.7 | |

  The ff_hot figure with two clock buffers comes from a hand run of the bench's transient part.
  With those drivers the channel transient ran past 20 minutes at tt and the bench's DC sweep fell
  back to gmin stepping, so the generator keeps buf_2 and inv_2 for now. About 30 fC of leftover
  imbalance (3 % of the switch charge) is enough to miss 20 ns, so the next step is edge timing
  that holds at every corner together with smaller outer switches.

## Generator noise and offset

- **Line noise over budget.** `line_noise` gives 0.21 to 0.27 LSB rms against 0.2. At ramp 1,
  n = 304, tt, the folded sinks of `ramp_buffer_p` give 78 and 76 uV of the 176 uV total, the
  bias mirror and diode 49 and 40 uV, the input pair 38 and 26 uV. Not fixed yet. The sinks
  have no headroom for degeneration at the 0.18 V fold node, so the next step is a filtered bias
  gate and a lower sink gm.
- **Uncalibrated ramp offset under mismatch.** `ramp_offset` at tt over 16 samples gives 1.3
  to 6.9 LSB against the 2 LSB stretch goal, with each ramp's error almost the same at n = 48
  and n = 304. The buffer pair offset dominates (ramp 1 at 2.6 LSB sigma). Calibration covers up
  to 15 LSB.

## Benches and tools

- **A wide d_cosim port hangs ngspice.** The Icarus shim handles at most 32 bits a port, and a
  40-bit output port hung ngspice 45. The wrapper has three output vectors of at most 32 bits.
- **`alter` of a DC level left the operating point unchanged** in `buffer_loop`, so both levels
  gave the same result. `alterparam` with `reset` is used instead.
- **Vectors vanish across `reset`.** In a `.control` loop, vectors made after an analysis go with
  its plot. The sampling and ladder benches create their loop vectors in the `const` plot first.
- **The power bench took 18 minutes at tt.** The maximum step follows the printed step, so
  `tran 0.5n` forced half-nanosecond steps. `tran 5n` gives the same average to six digits.
- **The channel transient took over 20 minutes at tt.** Device evaluation dominated (42 of 63 s
  for 1 us). KLU cut the analysis time by about 45 %.
