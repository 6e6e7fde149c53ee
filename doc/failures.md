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
  moves the middle coarse taps by up to about 100 mV at each segment change, and all four
  outputs need 42 to 44 ns to come back within 0.5 LSB. Stronger select drivers cut this to 34 ns
  at tt in a trial. Not fixed yet.

## Benches and tools

- **A wide d_cosim port hangs ngspice.** The Icarus shim handles at most 32 bits a port, and a
  40-bit output port hung ngspice 45. The wrapper has three output vectors of at most 32 bits.
- **`alter` of a DC level left the operating point unchanged** in `buffer_loop`, so both levels
  gave the same result. `alterparam` with `reset` is used instead.
- **Vectors vanish across `reset`.** In a `.control` loop, vectors made after an analysis go with
  its plot. The sampling and ladder benches create their loop vectors in the `const` plot first.
- **The channel transient took over 20 minutes at tt.** Device evaluation dominated (42 of 63 s
  for 1 us). KLU cut the analysis time by about 45 %.
