# Drawn core cells

`draw_core.py` draws the core cells with klayout.db into `build/layout/` (`make layout`):
`coarse_ladder`, `ramp_buffer_p` and `fine_ladder_n`. The kit's KLayout PCells are not used, so
every layer of a res_high_po unit, a MOSFET and a MIM unit is drawn by the script. The GDS stays
out of git. `plot_layout.py` renders a cell with the kit's layer colours, and `make layout`
writes `doc/layout_CELL.png` for each cell.

## Coarse ladder

![coarse_ladder as drawn](../doc/layout_coarse_ladder.png)

The 272 ladder units (5.73 x 16.8 um res_high_po, 770 um2 of body a segment) sit in 8 rows of
34 columns inside a ring of dummies and a p+ substrate ring on vss. The rows form two stacked
blocks of four. In each block, four equal strings of 34 units run in parallel, each folded once
at an array edge. Rows 1 and 2 of a block hold segments 0 to 16 and rows 0 and 3 hold segments
17 to 33, at columns c and 33 - c, so every segment has exactly one unit in each row and all 34
segments share the array centre as their centroid. Half the units of a segment carry current
upwards and half downwards. Eight units a segment were needed because four units of 174 um2
left 3 sigma of mid-ladder mismatch at 0.51 to 0.54 LSB in `coarse_mismatch`.

Neighbouring units of a string are joined by a met1 link across their contact heads. Every link
has the same shape, so every segment sees the same heads and strap lengths. A tap is read at the
middle of its links by met2 lanes in the column gaps, which run down to a met3 track of their own
below the ring. The eight strings are equal, so the ladder's own current does not flow in the
lanes and tracks, but the fine ladders and cal_ref draw theirs through them (see Tap straps). In
each block one met1 plate joins the t0 links of rows 1 and 2, and a via stack rises from its
centre to met4. A met4 strap as wide as the stacks joins them, and t0 is taken at its middle.
The t34 links are on the outer rows of each block, so a wide met3 plate over the two centre
columns joins all four through full via arrays. It passes round both t0 stacks, and t34 is taken
at its middle, between the blocks. Dummies have both heads on vss, so LVS drops them.

| Port | Layer | Place |
|---|---|---|
| t0 | met4 | centre of the array, on the strap between the two blocks |
| t1 to t33 | met3 | one track each, below the substrate ring |
| t34 | met3 | beside t0, on the plate over the two centre columns |
| vss | met1 | substrate ring |

## Wiring resistance

The extraction is capacitance only, so `draw_core.py` prints the wiring resistance of each
segment between its tap points from the drawn shapes: met1 links and plates, mcon and via
arrays, the met3 plate and the met4 strap, with the sheet and contact values of the typical and
high variants of Magic's sky130A tech file. The licon to poly is part of the res_high_po model's
head resistance. One LSB is 3.92 ohm of a 125 ohm segment.

| Segments | Typical (ohm) | From the median (LSB) | High (ohm) | From the median (LSB) |
|---|---|---|---|---|
| 0 (t0 plates, stacks and strap) | 0.254 | +0.041 | 0.399 | +0.061 |
| 1 to 15, 18 to 32 | 0.095 | 0 | 0.161 | 0 |
| 16, 17 (fold) | 0.071 | -0.006 | 0.133 | -0.007 |
| 33 (t34 plate and vias) | 0.149 | +0.014 | 0.246 | +0.022 |

The t34 plate reaches the links of the four outer rows over different lengths, so segment 33
differs from the inner segments by its plate path as well as its vias. The spread over the 34
segments is 0.183 ohm (0.047 LSB) with typical values and 0.265 ohm (0.068 LSB) with high ones,
against 0.1 LSB. The script exits with an error above 0.1 LSB in
either, and when a unit end has no wiring. `tests/layout/test_draw_core.py` checks this
arithmetic on known answers and the drawn cell's bodies, ports and balance.

## Tap straps

The loads on a tap draw their current through its strap: a selected fine ladder takes about
0.4 uA across its segment and a cal_ref string about 1 uA, and the outer switches' charge at a
segment change flows through it too. `draw_core.py` prints each strap's resistance after the
segment table, from the pin along the met3 track, through the via2, up the met2 lane to its
nearest landing and through that landing's via1 pair, with the lanes in parallel. It ignores
the landings further up each lane, so it is an upper estimate. The straps are 7.2 to 20.8 ohm
with typical values and 12.9 to 28.8 ohm with high ones, longest at t16, where 1 uA shifts the
tap by 0.037 LSB.

## Sign-off

`signoff run signoff/coarse_ladder.toml` gives zero DRC errors (KLayout deck and Magic's full
rules), a unique LVS match and 71976 um2. Its bench `coarse_taps` holds the extracted ladder
between the references through their 20 ohm paths (`spice/reference_path.spice`), with both
fine ladder kinds and cal_ref as loads, and steps the fine ladders over segments 0 to 9.

| Corner | Ladder power (mW) | Worst tap from the end-point line (LSB) | Segment (ohm) |
|---|---|---|---|
| tt | 0.166 | 0.144 | 128.0 |
| ss_cold | 0.200 | 0.144 | 106.1 |
| ss_hot | 0.140 | 0.137 | 151.8 |
| ff_cold | 0.150 | 0.143 | 142.0 |
| ff_hot | 0.186 | 0.137 | 114.3 |

The row is the ladder power against its 0.25 mW budget. The tap figure is printed only, since
the loads alone put it over 0.1 LSB: the fine ladders and the cal_ref strings add about 0.07 LSB
each, both largest at t9, and the unloaded ladder gives 0.0001 LSB. Mismatch is judged in the
converter's configuration (`coarse_mismatch`, 16 samples at every corner): 3 sigma of the
mid-ladder tap is 0.31 LSB at tt with this drawing, where four units of 174 um2 gave 0.53 LSB.

A planted fault (`tests/faults/coarse_dummy_plate.patch`) lets the left dummy plates reach one
column too far, which shorts the first ladder column to vss, and the configuration's LVS must
fail on it.

## Ramp buffer, p input

![ramp_buffer_p as drawn](../doc/layout_ramp_buffer_p.png)

The 24 transistors stand in one row, each with its own tie below its source bar (p+ for nMOS,
n+ in the n-well for pMOS). Gates are contacted on a poly bar above the fingers, sources meet on
a met1 bar below and drains on a met2 bar across the middle. From left to right the row holds:

- the input pair in an n-well of its own on tail, each device split into two halves of ten
  7.5 um fingers and placed ABBA between dummies,
- the folded sinks (ABBA), the clamp diodes, the fold cascodes (ABBA) and the output device,
  with dummies at the ends of each matched array,
- xrz beside the output device, so that o1 stays short,
- the vdd n-well: xmpc, the lvt mirror cascodes (ABBA), the mirror (ABBA), the output source
  with its diode, the tail source and the bias mirrors,
- the sinks' bias mirror (xmnp, xmnb, xmnq) between dummies.

Dummies have gate, source and drain on their rail, so LVS drops them. Above the row a channel
holds one met3 track a net, fed by straight met2 risers. The tracks of the high-impedance nets
(f1, f2, o1, d, x1, x2) are nearest the devices. The MIM capacitors sit above the channel as
20 um and 28 um units of cap_mim_m3_1, the four Miller units over xrz. Each unit has its met3
bottom plate reaching 2.2 um below the top plate for its via2, and its met4 top plate reaching
down to a met3 pad clear of the bottom plate. The 56 um Miller capacitor of the schematic is
drawn as four 28 um units, which LVS merges. The gate-filter resistors stand beside the
capacitors as chains of 12.5 um units (0.35 um wide) or 15 and 11.25 um units (0.69 um wide),
each end dropping to its track from the side of the chain.

| Port | Layer | Place |
|---|---|---|
| in, out, ibias, vdd, vss | met3 | left end of the net's track |

The extraction replaces the schematic's wiring estimates, which were taken out of
`spice/ramp_buffer_p.spice`. It gives 78 and 75 fF on f1 and f2, 52 fF on d, 42 fF on o1 and
214 fF on tail, against 10 fF each in the estimates. The cell is 36052 um2.

`signoff run signoff/ramp_buffer_p.toml` gives zero DRC errors, a unique LVS match and the
phase margin below. Its bench `buffer_cell` drives the extracted buffer from 24 kohm of
res_high_po, loads it with its 3 pF line, biases it from the bias cell, and reads the loop gain
with the loop broken at the gate of the input device that out drives, at the bottom of the
lower ramp (0.375 V) and the top of the upper one (0.824 V). `scripts/loop_gain.py` copies the
extracted cell with that gate on a port of its own; the deck joins it to out through a voltage
source and injects a current into out, and the two runs combine as Middlebrook's double
injection. The script also prints the least saturation margin through `scripts/saturation.py`,
which reads ngspice's `show m : id vds vdsat` table. Extracted devices are renumbered and may
have drain and source swapped, so VDS is taken by magnitude and devices under 0.1 uA (the
dummies and the idle clamp diodes) are left out.

| Corner | Phase margin (deg) | Unity gain (MHz) | DC loop gain (dB) | Saturation margin (mV) |
|---|---|---|---|---|
| tt | 68.7 | 9.7 to 9.9 | 108.1 | 133.8 |
| ss_cold | 65.3 | 11.8 to 12.3 | 109.0 | 60.7 |
| ss_hot | 70.2 | 7.9 to 8.0 | 105.3 | 149.5 |
| ff_cold | 75.2 | 10.3 to 10.6 | 110.2 | 183.7 |
| ff_hot | 62.7 | 9.8 | 103.1 | 91.9 |
| ff, 105 C, 1.62 V | 62.3 | 9.5 | 102.8 | 84.3 |

The margins and the loop gain are the lesser of the two levels, the unity gain that of both,
from `signoff sim signoff/ramp_buffer_p.toml buffer_cell` at each corner and with `--corner
ff_hot --at vdd=1.62`. The row is the phase margin, at least 55 deg. The converter's `buffer_loop` takes the loop gain
and the margins with all four buffers.

## Fine ladder, n switches

![fine_ladder_n as drawn](../doc/layout_fine_ladder_n.png)

The outer switches stand in pairs, the bottom-bus and the top-bus switch of each coarse tap
side by side with their sources on one met1 bar, which is the c port. Each is 128 um in 16
fingers of 8 um, so that no n-diff is more than 15 um from its tie. Its drain bar rises to its
bus as one 3 um met2 strap with via arrays at the bus. The ties of the whole row share one met1
rail on vss.

The 32 ladder units (1.41 um res_high_po, 7 um inner and 6.73 um outer) stand in one row
between two dummies on vss. Units k and 33 - k stand side by side, so the string runs out
along the even columns and back along the odd ones, and every pair has its centroid at its own
column. Each head drops in met2 straight to its node's track, the bottom head from the left
half of the unit and the top head from the right half. The tap switches (2/0.15 um) stand in
the gaps between the ladder columns, in the order of their nodes, with their risers in the gap.
The channel holds out, f1 to f31, vss and the two 3 um buses nb and nt, next to the ladder.

The buses carry the ladder current, so `draw_core.py` prints the wiring resistance from each
outer switch's drain bar to its outer unit's head: the bar, the riser, via arrays, the bus and
the short wide drop. It is 5.3 to 9.9 ohm with the typical values of Magic's tech file and 8.8
to 14.2 ohm with the high ones, at most 0.0075 of a unit, and the script exits with an error
above 0.01. `tests/layout/test_draw_core.py` also checks the fold of the units, the ABBA order
of the buffer's matched pairs between dummies, and that every port of both schematics is
labelled.

| Port | Layer | Place |
|---|---|---|
| c0 to c10 | met1 | source bar of the pair's left switch |
| seg0 to seg9, top0 to top10, tap0 to tap31 | met1 | gate bar of the switch |
| out | met3 | left end of its track |
| vss | met1 | substrate rail |

The extraction gives 353 and 389 fF on nb and nt, against estimates of 20 and 22 fF, 73 fF on
out and 13 to 18 fF on each f node. The cell is 28892 um2.

The schematic in `spice/fine_ladder_n.spice` has no wiring estimates, because LVS refuses them
as ideal elements and the extraction supplies the wiring. The drawing gives zero DRC errors and
a unique LVS match. The bench `fine_cell` holds the extracted ladder between coarse taps 8 to 18 of
ideal sources through 1 ohm each, selects the lowest and the highest segment, reads every tap
through the output with the buffer's gate as load, and prints the worst tap error against the
ideal division of the segment. Its row is at most 0.1 LSB.

| Corner | Worst tap error (LSB) |
|---|---|
| tt | 0.026 |
| ss_cold | 0.065 |
| ss_hot | 0.024 |
| ff_cold | 0.028 |
| ff_hot | 0.027 |

The worst tap is tap 30 of the highest segment at ss_cold, where the schematic gives
0.055 LSB.
