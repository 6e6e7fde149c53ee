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
  left 8.2 LSB at tt, because the tail alone must pull the top plate back down. A 20 uA tail
  gave 1.0 LSB at tt but 245 LSB at ss_hot, where the minimum auto-zero switch, not the tail,
  limited the current. Switches of 1.5 um gave 2.9 LSB and switches of 3 um 0.45 LSB at ss_hot.
  With their body on vss, d1 sits at 0.87 V (ss_hot) to 1.37 V (ff_hot), so the body effect
  nearly turned them off when hot. 8 um switches on vss reached 0.028 to 0.038 LSB but spread
  the ss_cold offset to a worst sample of 0.60 LSB. Fix: 5 um switches with their body on the
  tail (a p-well over a deep n-well in layout), 0.038 LSB at ss_hot and under 0.004 LSB
  elsewhere. Wider pMOS loads (3 and 4 um) raised d1 and gave 0.055 and 0.077 LSB; a flipped
  first stage (lvt pMOS pair, nMOS diode loads) gave 0.017 LSB but moved the trip point to
  -3.8 LSB at ff_hot. Neither was kept.
- **0.6 LSB late at tt after auto-zero.** The new `comparator_offset` bench (slow line, 2 LSB a
  microsecond) put the trip point 0.61 LSB above the sampled input at tt. Halving either input
  switch moved it by under 0.01 LSB, and a dummy on the second stage's auto-zero switch moved it
  to -0.52 LSB. That switch has no partner to cancel its charge. Fix: the switch doubled to
  0.84 um with a 0.42 um dummy on the complement, and the coupling capacitor into stage 2
  doubled to 100 fF, which halves the effect of what is left. The stage 1 dummies went to 0.3
  of their switch, which centres ss_cold. The worst of 16 samples is now 0.36 LSB (tt).
- **The offset figure moved with the time step.** At the default reltol, `comparator_offset` gave
  +0.52 LSB at ss_cold with a 1 ns step, -0.24 with 0.1 ns and -0.36 with 0.05 ns. Fix:
  `reltol=1e-5` in the column benches, where 1 ns and 0.2 ns steps agree within 0.01 LSB.
- **Sampling error read after release.** The sampling bench read the held charge 0.8 clock after
  auto-zero release, which added the release step and the comparator's decision at zero input.
  Fix: it reads at release, the sampling instant.
- **A kit p-well diode on the tail** (`parasitic__diode_pw2dn`) kept the nodes from settling with
  auto-zero on, and sampling read 0.39 LSB at ff_hot. A 21 fF estimate stands for that junction.

## Ramp buffers

- **Cascode mirror out of saturation at ss_cold.** In the folded-cascode buffer with standard
  pMOS cascodes, the cascode gate sat near 0.1 V at ss, -40 C, 1.62 V, the reference sink ran in
  triode, and the loop gain fell to 53 dB. Fix: lvt cascodes and reference diode (0.63 V), and
  a second stage, so the output swing no longer lands on the cascodes. `buffer_loop` prints the
  least VDS above VDSAT of every buffer device at both ramp ends (62.5 mV at ss_cold).
- **Loop gain at ff_hot with the output at 0.375 V.** With an L = 0.5 pMOS pair the gain was
  64.7 dB: at 0.25 V of VSD the pair's output conductance turns common-mode into differential
  signal through the unequal fold-node impedances. L = 1 gave 79 dB but left 25 mV of tail
  headroom at ss_cold and slowed the settling. Fix: L = 0.65, 73.7 dB.
- **Fold node flying on the falling return.** In the two-stage pMOS-input buffer the input device
  took the whole 60 uA tail, which its 40 uA sink could not take. f2 rose until m2 left
  saturation, and the tail, following the output, pulled the 24 kohm ladder output 30 to 40 mV
  low through Cgs (0.3 to 0.75 mV at 150 ns). A wider pair (200/0.75) was worse. Fix: about
  100 um2 of pair and lvt clamp diodes from f2 to f1.
- **Slow settling tail from a filtered tail gate.** Kicks from the tail and the output source into
  a 100 kohm gate filter left 0.14 mV of slow tail, where the loop gain is only about 30. Fix:
  the tail on the unfiltered diode, the output source on a diode and filter of its own.
- **Output-stage noise.** In a two-stage Miller amplifier the output device and the zero
  resistor add about the kT/C noise of the 3 pF line (64 uV and 45 uV at tt with a 24 MHz
  loop). With the folded sinks and the bias mirror, the line noise had been 0.27 LSB at ss_hot.
  Fix: about 10 MHz of loop bandwidth, 1.6 pF on the output, a separate high-density diode for
  the output source and source resistors in the nMOS-input buffer's mirror; 0.18 LSB at worst.
- **nMOS-input buffer slew.** On the falling return the mirror input starved and left 0.6 to
  5 mV at 150 ns. Fix: fold sources equal to the tail (40 uA), a wider L = 0.5 output pMOS, a
  larger zero resistor and references on the unfiltered diode.
- **Start-up with large filtered gates.** With 100 kohm filters the nMOS-input buffers were still
  2.9 % below their settled current 4 us after the supply ramp. Fix: 50 kohm filters, under
  0.05 %.
- **Power.** 200 uA output stages gave 2.93 mW in the power bench. Fix: 150 uA and 110 uA,
  2.08 mW at tt.
- **Slewing at the ff, 105 C, 1.62 V crossing.** The extracted ramp_buffer_p was 0.218 mV off
  150 ns after the 320 LSB return on ramp 0 (0.025 mV on the schematic), against 0.2 mV. The
  fold cascodes ran 10 uA, so o1 slewed at 20 uA into the 6.3 pF Miller capacitor, about
  3.5 V/us; the return stayed in slew for 80 ns, and the wiring capacitance of the extracted
  fold nodes and tail added 10 ns and doubled the undershoot, which was still ringing through
  the sampling instant. Fix: 50 uA sinks and 20 uA cascodes, the mirror doubled at the same
  densities: 0.055 mV extracted at the crossing, DC loop gain 103.1 dB and phase margin 60.4 deg
  at ff_hot with the loop broken at the feedback gate, saturation margin 60.7 mV at ss_cold (runs
  of `buffer_step` and `buffer_loop` at those corners on the extracted cell). The cost is 20 uA a buffer and line noise from
  0.175 to 0.185 LSB at ff_hot (`line_noise` at ff_hot on the extracted cell): the sinks and
  the output device give about a third of the line's noise power each, the fine ladder and the
  zero resistor most of the rest.
- **Source resistance of the settling bench.** `buffer_step` feeds every buffer through 24 kohm,
  once 8 units and the tap switch of either fine ladder. The pMOS ladder's units are now
  2.84 kohm, so 8 of them and their tap switch make about 27 to 30 kohm. With 30 kohm in front
  of ramps 2 and 3, ss_hot read 0.25 mV against 0.2 (0.036 to 0.149 mV at the other corners;
  `signoff sim` at all five corners on the schematic buffers). The return of the row lands on
  tap 0 of the park segment, though, where the source is a tap switch and a bus switch, a few
  kohm, so the bench keeps 24 kohm and says so. The row holds the return; the ramp's own
  settling at mid-segment taps is judged in the channel and `fine_taps`.
- **Trials not kept.** A 5T first stage (57 dB at ss_cold), cascode compensation into f2
  (unstable inner loop with 10 uA cascodes), degenerated pMOS sinks (lower phase margin and ff_hot
  gain), an lvt output pMOS in the nMOS-input buffer (under 55 degrees), and 8.2 pF of Miller
  capacitance (1.6 mV at ss_hot).

## Ladders

- **Segment changes threw every line by 10 to 20 LSB.** The buf_2 and inv_2 segment drivers fall
  three times faster than they rise, so the charge of the outer switches leaving and arriving at
  a coarse tap did not cancel. The whole coarse ladder dipped 60 to 75 LSB, rode about 15 LSB
  high and decayed with about 15 ns, and the buffers kept the tail going through their input
  gate capacitance. In the 12-column `channel` at tt, inputs 0.5 to 2.5 LSB above the ramp 1
  segment start at 416 gave 383, and inputs up to 4.5 LSB above the ramp 2 start at 672 gave
  639. Trials at tt on a scratch deck with the change at n = 160, as the latest time a line is
  more than 0.5 LSB off and the error at the next sampling edge:

  | Variant | Late | Error at edge |
  |---|---|---|
  | buf_2, inv_2 (before) | 50 ns | +3.1 LSB |
  | ideal 0.2 ns segment edges (study) | 32 ns | 0.06 LSB |
  | the same, sense switch straight to the output, gated by seg and tap0 | 25 ns | 0.06 LSB |
  | the same, outer switches at half width (study) | 15 ns | 0.15 LSB |
  | gated sense, buf_4 and inv_8 | 50 ns | 0.52 LSB |
  | gated sense, clkbuf_4 and clkinv_8 | 34 ns | 0.21 LSB |
  | clkbuf_4 and clkinv_8 only | 38 ns (ss_hot 50) | 0.20 LSB (ss_hot 0.50) |
  | clkbuf_4 and clkinv_4 | 29 ns (ss_hot 50) | 0.17 LSB (ss_hot 1.47) |
  | make-before-break by 2 ns, ideal edges | 46 ns | 0.35 LSB |
  | break-before-make by 2 ns, ideal edges | 50 ns | 0.82 LSB |
  | tap open 10 or 25 ns at the change (output floats) | 50 ns | 2.9 LSB |
  | outer widths tapered by position (12 to 128 um nMOS, 77 to 216 um pMOS) | 40 ns | 0.18 LSB |
  | pivot at tap 0 with ideal top selects, clkbuf_2 and clkinv_4 | 30 ns (ss_hot 40) | 0.16 LSB (ss_hot 0.24) |
  | pivot with multiplexer-formed top selects (kept) | 42 ns at n = 160, 50 at n = 288 | 0.27 LSB, 0.65 LSB |

  Kept: clock-cell segment drivers and the pivot at tap 0, where the top bus waits one clock on
  the segment's bottom tap so that each segment change moves one bus. The channel at tt then
  converts every segment-start input exactly. `fine_boundary_settle` (20 ns) is still missed,
  at 50 ns (tt) and 58 ns (ss_hot), by the remaining charge of the 128 um and 216 um switches;
  halving them reached 15 ns with ideal edges, but they are sized for the 0.1 Ru bound at
  ss_cold. Tapering alone broke the partial cancellation between the nMOS and pMOS ladders.
  The earlier round's trials (stronger drivers, 11.5 to 27.9 ns, and a channel transient past
  20 minutes) are the same cause.
- **The lines were still 0.4 to 0.8 LSB off when the column sampled them.** After the pivot,
  `fine_taps` measured only the bottom-bus move at n = 32m, while the top-bus move at 32m + 1
  comes one clock later and was often the worse of the two. The bench now steps one LSB a clock
  through n = 32m - 2 to 32m + 3 at n = 160 and 288 and reads every line at the rising edge one
  clock after each select edge, against the level the same n held at the end of 200 ns in a slow
  staircase earlier in the run (row `line_sample_error`, 0.25 LSB). Before the fix it read
  0.39 LSB at tt, 0.52 at ss_hot and 0.81 at ff_cold. The error is common to all four lines and
  has the sign of the corner: a net charge on the whole coarse ladder, which decays through the
  ladder to the references in 16 to 30 ns while the buffers follow 10 to 15 ns behind. The outer
  switches' channel charge makes it positive and grows with the supply (ff_cold), and the buses
  and fine-ladder nodes charging 32 LSB from the coarse taps make it negative, which dominates at
  ss_hot where the ladder is slowest. Trials with the whole generator in `fine_taps` (sample
  error in LSB and settling time in ns):

  | Variant | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | clkbuf_2 and clkinv_4, 128 um nMOS and 216 um pMOS switches (before) | 0.39, 46 | 0.52, 50 | 0.81, 60 |
  | half-size dummies on the coarse-tap side of every outer switch, on the complement select | 0.17, 35 | 0.98, 69 | 0.38, 28 |
  | the same with clkbuf_8 and clkinv_8 | 0.34, 40 | 0.79, 62 | 0.16, 29 |
  | dummies on drivers of their own (clkinv_1, clkbuf_2) matched to their switches' edges | | 0.83, 64 | |
  | clkbuf_8 and clkinv_8, nMOS dummies only | | 0.54, 51 | |
  | clkbuf_8 and clkinv_8, half nMOS and quarter pMOS dummies | | 0.64, 56 | 0.45, 47 |
  | clkbuf_8 and clkinv_8, no dummies | 0.32, 43 | 0.40, 45 | 0.69, 55 |
  | the same with clkbuf_2 and clkinv_2 on the tap lines | | 0.40, 45 | |
  | clkbuf_8 and clkinv_8, pMOS unit twice as long and 108 um switches | | 0.51, 50 | 0.15, 33 |
  | clkbuf_8 and clkinv_8, pMOS unit 1.5 times as long and 144 um switches | 0.115, 32 | 0.436, 47 | 0.247, 37 |
  | the same with 4 um pMOS tap switches (kept) | 0.112, 32 | 0.441, 47 | 0.249, 37 |

  The dummies cancel the channel charge, which helps at ff_cold, but each pMOS dummy that is on
  puts about 0.3 pF of gate on its tap, which doubles the coarse ladder's time constant, so the
  negative part lasts longer and ss_hot got worse with every dummy size tried. The narrower pMOS
  switch cuts the positive part and its own junction and well capacitance together. On schematic
  ladders, both ladders with 1.5 times the unit and two-thirds-width switches halved the error at
  ss_hot and ff_cold, but the nMOS ladder's line noise at ff_hot rose from 0.190 to 0.203 LSB
  against 0.2, so only the pMOS ladder was changed (its ramps had 0.174 LSB). The switch-to-unit
  ratio is unchanged. The longer unit alone raised the source resistance of a mid-segment tap,
  and `buffer_step` with a 36 kohm path gave 0.18 mV at tt on ramp 2 against 0.03 mV, so the pMOS
  tap switches were widened from 2 to 4 um, which brings the path back to about 30 kohm at
  ss_cold. Kept: clkbuf_8 and clkinv_8 on the segment and top lines, and the longer pMOS unit
  with 4 um tap switches. `line_sample_error` is met at tt and ff_cold (0.249 LSB, with almost
  no margin) and missed at ss_hot (0.44 LSB), and `fine_boundary_settle` is missed at every
  corner run (32 to 47 ns). The negative part could be cut further only by a faster coarse
  ladder, less bus capacitance on the drawn nMOS ladder, or a longer nMOS unit, which the line
  noise does not allow.
- **The segment-change figure could not see the glitch.** `fine_taps` measured each edge against
  its own value 26 and 46 ns later, so no figure could exceed those windows. Fix: a 200 ns
  window for every edge of both ladder types, the reference from its settled end, and the
  generator with its buffers, lines, cal_ref and a test column as the load.
- **The static tap sweep through the generator fell back to gmin stepping,** 5 to 18 s a level,
  whatever reltol, itl2, abstol, gminsteps or KLU. The static rows now run on a buffer-free copy
  of the ladders with cal_ref and the select logic, at taps 0, 1, 2, 16, 30 and 31 of every
  segment (the outer steps and the most loaded tap) with reltol 1e-6, where reltol 1e-3 had left
  0.1 to 0.3 LSB of numerical scatter. That copy still sat in the deck of the generator, whose
  DC solution every sweep point solved as well, so `fine_taps` took about 28 minutes a corner.
  The sweep is now the bench `fine_static` of its own, under a minute a corner.
- **Calibration reference too slow.** With 2.25 kohm units cal_ref reached 16.9 ns into a
  sampling capacitor drawn in the bench. Units of 1.4 kohm gave 14.4 ns there, but 18 to 20 ns
  through the real test column at ss_hot (its 2 um and 4 um input switch, its comparator on
  auto-zero and its drivers); the bench's own switch had been twice the real one. Three column
  changes reached 17.3 to 18.3 ns, and with an ideal source in place of the comparator the
  floor was 14.6 ns. Fix: string units of 685 ohm (w = 2.85), 13.0 ns at ss_hot, with the
  coarse-tap loading up from 0.07 to 0.14 LSB.
- **Coarse ladder mismatch over budget.** With four 5.73 x 7.6 um units a segment (174 um2) and
  the fine ladders and cal_ref on it, `coarse_mismatch` gave 3 sigma of 0.51 to 0.54 LSB at the
  mid-ladder tap over the five corners against 0.5 LSB. The plan's 130 um2 was optimistic.
  Fix: eight 5.73 x 16.8 um units (770 um2) in two stacked common-centroid blocks, 0.31 LSB at
  tt.

## Layout

- **Wire estimates broke LVS.** The schematic's 8 fF tap capacitors on the coarse ladder are ideal
  elements, so LVS refused the schematic. They were removed once the extraction supplied the tap
  capacitance (40 to 86 fF a tap).
- **False 0.3 LSB of ladder INL.** At ngspice's default reltol the first point of the
  `coarse_taps` sweep left t33 0.30 LSB off the end-point line, against 0.0001 LSB at the later
  points: one LSB is 0.78 mV, inside the default tolerance on a 1 V node. The bench runs at
  `reltol=1e-7 vntol=1e-10`.
- **Tap links joined across the array halves.** The first drawing linked every pair of adjacent
  same-tap heads in a row, which also joined the t1 heads of the two halves at the centre
  columns. Links are now paired within each half, and only t0 and t34 cross the centre.
- **t0 stack over budget at the high variant.** A 3.4 um via stack gave a wiring spread of
  0.139 LSB with the kit's high contact values; an 8 x 3.6 um stack gives 0.060 LSB.
- **Coarse taps loaded past 0.1 LSB.** The fine ladders and cal_ref move the worst coarse tap
  about 0.14 LSB (0.07 LSB each at first), while the unloaded ladder gives 0.0001 LSB. The
  ladder's own configuration therefore judges the ladder power, and the tap figure is printed.
- **Open 0.35 um resistor heads.** The first ramp_buffer_p drawing matched 27 res_high_po in the
  layout against 6 in the schematic, because `resistor_unit` counted the contact slots of a
  0.35 um unit as int(0.54 / 0.54), which rounds down to 0 in floating point and left those
  heads without licon or mcon. Fix: a small tolerance in the slot count.
- **A filter chain's reach across its neighbour.** With the wider fold devices the end risers of
  the bias filters moved, `xrnb` took a 5 um reach to the left and its met1 landed on the last
  unit of `xrpg`, and LVS found pg and nb joined. Fix: each chain starts 3 um clear of the metal
  of the one before, its own reach included.
- **Latch-up distance in the buffer's input pair.** With 15 um fingers the top of the pair's
  p-diff was more than 15 um from its n-tap, and Magic reported 28 LU.3 errors. Fix: 7.5 um
  fingers, twenty a device in two halves of ten.
- **Wire loads above the estimates.** The extracted ramp_buffer_p has 75 to 78 fF on the fold
  nodes and 214 fF on the tail against 10 fF estimates, and the fine ladder's buses 353 and
  389 fF against 20 and 22 fF. The extracted buffer keeps 62.3 degrees of phase margin or more
  (`buffer_cell` at the five corners and at ff, 105 C, 1.62 V).
- **Tap-switch risers met the ladder drops** at the tap switches' own 3.75 um pitch. Fix: one tap
  switch in the gap beside each ladder column.
- **The saturation figure read device names.** `buffer_loop` took VDS and VDSAT from `@m`
  parameters, which an extracted netlist renumbers (and Magic may swap drain and source). Fix:
  the deck prints `show m : id vds vdsat`, and `scripts/saturation.py` takes the least
  |VDS| - VDSAT over the devices that carry at least 0.1 uA (60.8 mV extracted against 62.5 mV
  on the schematic at ss_cold).

## Generator noise and offset

- **Uncalibrated ramp offset under mismatch.** `ramp_offset` at tt over 16 samples gives 1.4 to
  6.7 LSB against the 2 LSB stretch goal, each ramp about 2 LSB sigma, with each ramp's error
  almost the same at n = 48 and n = 304. The input pairs dominate (97.5 and 100 um2 of gate,
  about 1.1 mV sigma a device). Calibration covers up to 15 LSB a ramp, and the worst ramp
  stays within 6.5 LSB of its level.
- **One attempt at 2 LSB before calibration.** All four pairs were made 480/2 um (960 um2 a
  device, ten times the area, 7700 um2 of gate in all, with the same currents and so no added
  power). The worst offset fell only to 3.57 LSB, because the mirrors and sinks now show, and
  the settling after the 0.25 V return failed by far: 18 mV at tt, 26 mV at ss_cold and 80 mV at
  ss_hot against 0.2 mV, since the 24 kohm ladder output must charge ten times the gate
  capacitance. The loop gain fell to 65.5 dB at ss_cold. Reaching 2 LSB would need the fine
  ladders' output resistance cut about tenfold, which their loading ratio on the coarse ladder
  does not allow, so the row stays a printed stretch figure.

## Column logic and benches

- **The comparator reached several flops.** The decision flops, the select flops and the stored
  level each sampled the comparator through their own logic, so an edge inside the aperture of
  a decision edge could leave the decision and the select disagreeing. Fix: one flip-flop a
  column samples the comparator, and every decision, select and stored level follows it one
  clock later. Switches that leave their target open on a falling edge and the next ones close
  on the following rising edge. `make test-sample-flop` synthesises the column logic and checks
  that the comparator loads exactly one flip-flop; the old logic loads two gates there.
- **The flag followed the raw code.** A corrected code could clip without the flag, and a flagged
  raw code could come back in range. Fix: the flag is set when an output clips, when the column
  never trips, and when it trips at the first sample of ramps 1 to 3.
- **One dac_bridge with 236 outputs stopped ngspice 45** with `realloc: can't allocate
  -2147483648 bytes` (200 outputs failed, 190 passed). The decks split the controller's outputs
  over two bridges.
- **False unknowns in Icarus.** `$isunknown` of a variable bit-select reported unknown bits that
  were 0 or 1, and a packed two-dimensional array in an event control crashed vvp
  (`PV_get_value: value type 12`). The testbenches copy each bit into a variable first and
  watch flat vectors.
- **A wide d_cosim port hangs ngspice.** The Icarus shim handles at most 32 bits a port, and a
  40-bit output port hung ngspice 45. The wrapper's outputs are vectors of at most 32 bits.
- **`alter` of a DC level left the operating point unchanged** in `buffer_loop`, so both levels
  gave the same result. `alterparam` with `reset` is used instead.
- **Vectors vanish across `reset`.** In a `.control` loop, vectors made after an analysis go with
  its plot. The benches create their loop vectors in the `const` plot first.
- **The power bench took 18 minutes at tt** with `tran 0.5n`, because the maximum step follows the
  printed step. `tran 5n` gives the same average to six digits.
- **The channel transient took over 20 minutes at tt** with two columns, 42 of 63 s for 1 us in
  device evaluation. KLU cut the analysis time by about 45 %.

## Model and logic bench

- **The model took 108 s** for a calibration and an 8700-input sweep, because every column
  evaluated both settling exponentials every clock. Fix: the line values are computed once a
  line a clock, and in the count a column sleeps until the line comes within reach of its trip
  point (settling and eight sigma of noise included) and stops once it is well above it. The run
  takes 24 to 29 s and gives the same codes as the full evaluation on the ideal parameters.
- **Comparator noise frozen in Icarus.** Each column drew its noise through `gauss` with its own
  seed, an array element passed as inout from inside another automatic task. Icarus never wrote
  the seed back, so every column drew the same value in every clock of the run, a fixed offset
  a column rather than noise, and the calibration's 32 conversions averaged none of it.
  Verilator wrote the seed back into the other columns' seeds instead. Fix: each draw goes through
  a local copy of its seed. At tt the residual offset moved from 0.18 to 0.19 LSB on the nominal
  parameters and from 0.05 to 0.16 LSB on sample 1 (model runs on the parameters of those
  samples), and Icarus and Verilator now give the same results (`make test-model-simulators`).
- **Input lines unread in Verilator.** Verilator's `$sscanf` returns -1 when a line ends before its
  format does, so the input reader saw a one-level line as unreadable. The reader now splits each
  line into words first.
- **Ramp read before it was taken.** The model takes each column's ramp on the rising edge of
  valid, where the testbench also read it, and Verilator ran the testbench first and wrote the
  previous row's ramp. The testbench reads the codes and the ramp on the next falling edge.
- **Codes wrong from the first row.** The model's row clock counted the rising edges
  held in reset, so its row phases ran ahead of the controller's. Fix: the row clock holds at
  the last clock while reset is asserted, as the controller's counter does.
- **Calibration read -8 LSB with ideal ramps** in `tb_mrss_ctrl`, because its ideal comparator
  compared the test column with cal_ref's live level, which moves to the next row's level at
  clock 8. The last row on each ramp then converted the next overlap's level. Fix: the test
  column compares with the level it held when its sampling switch opened.
- **The seam case could not fail.** With true corrections of 0.49 and 0.51 LSB and calibration
  levels at whole LSB plus m/8, the calibration reads 4/8 and 5/8, which round to the same whole
  LSB, so whole corrections rounded one by one passed the bench. Fix: every line also stands
  0.12 LSB low, the calibration reads 3/8 and 4/8, and rounding each on its own loses code 512.
- **Missing codes between the seam sweeps.** The first missing-code check spanned the three
  sweeps at once and reported every code between them. Fix: one check a seam.

## Model block benches

- **Eleven operating points of the generator took 4.5 minutes.** Reading the ladders through
  the whole generator, every operating point fell to gmin stepping, about 10 s each, and one
  with no tap selected fell on to a transient operating point. A lone ramp buffer never
  converges by plain Newton, even from the solution of a DC sweep 1 mV away, and a node set
  helps only at its exact output level. Fix: the ladder deck holds the coarse ladder, the four
  fine ladders and cal_ref without buffers or select drivers and takes 11 plain operating
  points (about 18 s); the buffer offsets come from the settling deck's operating point at
  n = 319 and the end of its n = 0 hold, and the noise deck starts gmin stepping at once.
- **Segment edges glitched through other levels.** Decoding a stepped level source into selects
  passes through every level in between on a 287 LSB return. The settling deck drives each
  select from its own source.
- **The settling transient took 137 s** for the return, the step to n = 0 and all nine segment
  changes at 1 ns steps. Steps of at most 5 ns moved the line errors by under 0.03 LSB, and the
  deck measures the odd segment changes, which the fit weights for their neighbours (about 50 s).
- **Measured values lost digits in strings.** A value carried from one run to the next through a
  `set` variable keeps six digits, which quantised the sampling residue to 0.1 uV. The deck
  carries the difference to the pixel level in microvolts instead.
- **Comparator noise above its budget.** The `column` deck estimates 0.37 to 0.48 LSB rms of
  input noise (0.43 LSB at tt), against the plan's 0.25 LSB. It is the noise held across the two
  floating plates when auto-zero opens, integrated from 10 Hz to 10 GHz, so it is an estimate.
  It is not fixed: the calibration averages 32 conversions a ramp, and the residual offset at
  ff_hot stayed within 0.06 to 0.29 LSB over 37 seeds of one nominal parameter file (model runs
  outside CI), against 0.5 LSB. The linearity sweep runs with the noise off.

- **The ladder deck spent 25 s on eleven operating points of 0.3 s each.** Each segment read the
  netlist again through alterparam and reset (about 1 s), and named its 124 levels with `let` in
  a plot of 3,800 vectors (1.5 to 2.5 s). Fix: behavioural sources set the selects from two
  sources that are altered between the operating points, and each segment's nodes are printed
  under a section line for the script to name. The deck takes about 10 s and gives the same
  levels within 1e-7 LSB (tt, nominal).
- **The segment term missed the top bus.** One exponential was fitted over the step to n = 0
  (29 to 32 LSB 5 ns after the edge) together with the n = 32m edges, and the model started it
  only at multiples of 32, though the top bus moves one clock later, at 32m + 1. Fix: the
  settling deck holds 32m - 1, 32m and 32m + 1 for m = 1, 5 and 9, and the step to n = 0, the
  bottom bus and the top bus each get a fit of their own. The pMOS ladders' lines dip 1.3 to
  3 LSB in the first 10 ns after the bottom bus moves, which the blend had hidden, so at tt
  (nominal) the DNL of the corrected code went from -0.38 to -0.69 LSB and the INL from 0.42 to
  0.79 LSB; with the bottom term zeroed the DNL is -0.37 LSB. At ss_hot the lines of ramps 2 and
  3 are still 0.4 to 0.8 LSB low at the first sampling edge after the bottom bus moves, and the
  model gives a DNL of -1.00 LSB and an INL of 1.05 LSB, so the rows dnl, dnl_10bit and inl are
  missed there (ff_hot -0.75 and 0.71 LSB, ss_cold -0.44 and 0.51 LSB, all nominal). This is the
  segment settling of the pending row fine_boundary_settle, which the old term did not show.
- **Column and sampling decks ran longer than their figures.** The column deck held each
  overdrive 250 ns for delays of at most 32 ns, and the sampling deck ran 0.2 ns steps for
  residues of a few tenths of a microvolt. Holds of 150 ns and 1 ns steps give the same delays
  within 0.01 ns and residues within 0.3 uV (tt).

## Calibration logic

- **Whole corrections of +31 for negative fractions.** With c(1) = -42 eighths the whole
  correction came out 31. The choice added a one-bit rounding flag to the signed floor, so the
  whole expression became unsigned and `>>>` shifted in zeros. Fix: the flag is an int before
  it is added. Found by a calibration with ramp offsets of -5.3, 2.7 and -0.45 LSB on an ideal
  comparator.
- **A request held high ran a second calibration**, and reset moved cal_ref's selects from one
  divider tap to another in one event. Both came from the review of the run (findings V3 and
  V4 of the design review). Fix: a run starts on the request's rising edge, and reset opens every
  select until the next rising edge.
- **The corrected code's DNL read -0.875 LSB with an exact calibration.** Bins of corrected / 8
  rounded down drop each ramp's fractional correction, so a seam whose corrections differ by
  7/8 looked like a narrow code. Fix: the linearity figures take the transitions of the
  corrected value itself and leave out the two at each decision threshold, where the column
  changes ramp and the partial codes belong to neither, so the seam shows as its own error.
- **Detailed routing stalled** with 17 to 123 violations after 18 minutes, once the calibration
  logic had grown the controller from about 9,000 to 23,000 um2 of cells in the 180 um core
  (81 % after placement). Fix: a 300 um die with a 280 um core (36 % placed); the flow then routes
  clean in about 5 minutes.

## Run time

Times are CPU minutes of one `signoff sim` run at tt on this machine, before and after.

- **The power bench took 41 minutes** for its 16.6 us transient over the whole count. The
  buffers and ladders draw nearly the same at every level, so the average now runs over the
  first 64 clocks of the count (two segments and the change between them), with KLU and
  trtol 7: 4.6 minutes, and 2.1622 mW against 2.1631 mW over all 320 clocks.
- **Every operating point through the generator started over.** In `ramp_offset`,
  `coarse_mismatch` and `line_noise` each point spent 100 Newton iterations that never converge
  and then fell to gmin stepping in factors of 10, which often failed a step. `noopiter` and
  `gminfactor=3` save 12 to 48 % of the iterations, and KLU, where no .noise runs, cuts the
  factor time: `ramp_offset` from 0.9 to 0.4 minutes a sample, `coarse_mismatch` from 0.7 to
  0.3, `line_noise` from 3.4 to 3.1, with every figure within 1e-6 LSB of its old value at tt
  on the nominal and two mismatch samples, and at ss_cold and ff_hot on the nominal (line_noise
  at ff_hot only). `line_noise` also takes the LSB from its reference
  sources, since the reference paths are shorts at DC, in place of an operating point of its
  own. Trials not kept: device bypass (`bypass=1`) was faster but left the second point of the
  `ramp_offset` sweep 611 LSB off, and source stepping or fixed gmin steps (`gminsteps=10`)
  took 2.5 times as long.
- **The channel took 33 minutes**, 31 of them in ngspice and the rest in the model's block
  decks. With XSPICE bridges in a deck, ngspice cuts trtol from 7 to 1. `set xtrtol=7` keeps 7,
  which takes a third fewer time points: 24 minutes in ngspice, with every code and model code
  at tt as before. About 3 minutes of it is the operating point, 70 % of that in ngspice's
  handling of the 36 `.ic` nodes, which clears each held row against all 17,490 equations at
  every iteration. Those nodes carry the previous row, so they stay. Gmin steps of a factor of
  3 cut the operating point by a quarter in two runs side by side, and the codes stayed. A
  20 ns maximum step saved 6 % of the time points and gear integration added 17 %. Neither was
  kept.
- **Most benches ran two threads.** ngspice here is built with OpenMP and runs two threads
  unless a deck sets `num_threads`; eleven of the seventeen benches did not, so a run of eight
  benches put sixteen threads on eight cores. Every deck now sets one thread: eight
  `ramp_offset` samples side by side took 50 s and 276 CPU s against 58 s and 326 CPU s.
- **`coarse_mismatch` solved the same operating point as `ramp_offset`.** Both decks held the
  generator at n = 48 with the same selects, so the coarse taps are now read at the first point
  of the `ramp_offset` sweep. On three mismatch samples at tt the figure agreed to every printed
  digit, and 80 runs of about 20 s each are gone.
- **The model's noise deck solved four operating points**, one for each .noise, about 10 s of
  gmin stepping each, for four figures that came in two pairs: lines 0 and 1 have the same
  buffer cell at the same tap, and so have lines 2 and 3 (1.239e-4 and 1.245e-4 V, 1.186e-4 and
  1.195e-4 V at tt on nominal devices). It now reads lines 0 and 2, and each other line takes the
  figure of its pair. Nodesets on the lines, buffer outputs and bias nodes did not let plain
  Newton converge, even with 1000 iterations, so each .noise still needs its gmin steps.
- **`comparator_offset` ran on after the trip.** The transient now stops once the output is
  past three quarters of the supply after auto-zero, at about 3.5 of its 6.6 us.
- **The flow timed out in CI.** It started 66 minutes into the run, at nice 10 with two threads
  beside eight simulations, and was still in detailed routing when its 30 minutes ran out. It
  now runs one thread at normal priority in a 250 um die (53 % of the core after routing), with
  45 minutes. `make flow` took 16.5 minutes (16.3 CPU minutes), about 7 of them in two rounds of
  pin access. On one thread beside other runs, the 300 um die took 23.5 CPU minutes, with 1376
  violations after the first detailed-route pass against 1210. Keeping global routing off met1
  (a 0.99 or 0.5 adjustment) left 631 or 1128, but the first brought antenna repair and a third
  round of pin access, and they took 20.7 and 17.6 CPU minutes, so neither was kept.
