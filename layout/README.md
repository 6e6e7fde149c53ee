# Drawn core cells

`draw_core.py` draws the core cells with klayout.db into `build/layout/` (`make layout`). The
kit's KLayout PCells are not used, so every layer of a res_high_po unit is drawn by the script.
The GDS stays out of git. `plot_layout.py` renders a cell with the kit's layer colours, and
`make layout` writes `doc/layout_coarse_ladder.png` with it.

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
below the ring. The eight strings are equal, so the lanes and tracks carry no ladder current. In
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

The spread over the 34 segments is 0.183 ohm (0.047 LSB) with typical values and 0.265 ohm
(0.068 LSB) with high ones, against 0.1 LSB. The script exits with an error above 0.1 LSB in
either, and when a unit end has no wiring. `tests/layout/test_draw_core.py` checks this
arithmetic on known answers and the drawn cell's bodies, ports and balance.

## Sign-off

`signoff run signoff/coarse_ladder.toml` gives zero DRC errors (KLayout deck and Magic's full
rules), a unique LVS match and 71976 um2. Its bench `coarse_taps` holds the extracted ladder
between the references through 1 ohm each, with both fine ladder kinds and cal_ref as loads,
and steps the fine ladders over segments 0 to 9.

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
