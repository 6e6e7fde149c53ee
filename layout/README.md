# Drawn core cells

`draw_core.py` draws the core cells with klayout.db into `build/layout/` (`make layout`). The
kit's KLayout PCells are not used, so every layer of a res_high_po unit is drawn by the script.
The GDS stays out of git. `plot_layout.py` renders a cell with the kit's layer colours, and
`make layout` writes `doc/layout_coarse_ladder.png` with it.

## Coarse ladder

![coarse_ladder as drawn](../doc/layout_coarse_ladder.png)

The 136 ladder units (5.73 x 7.6 um res_high_po, 174 um2 of body a segment) sit in 4 rows of 34
columns inside a ring of dummies and a p+ substrate ring on vss. Four equal strings of 34 units
run in parallel, each folded once at an array edge. Rows 1 and 2 hold segments 0 to 16 and rows 0
and 3 hold segments 17 to 33, at columns c and 33 - c, so every segment has exactly one unit in
each row and all 34 segments share the array centre as their centroid. Two units of a segment
carry current upwards and two downwards.

Neighbouring units of a string are joined by a met1 link across their contact heads. Every link
has the same shape, so every segment sees the same heads and strap lengths. A tap is read at the
middle of its links by met2 lanes in the column gaps, which run down to a met3 track of their own
below the ring. The four strings are equal, so the lanes and tracks carry no ladder current. One
met1 plate joins the t0 links of rows 1 and 2, and a via stack rises from its centre to a met4
pad, where t0 is taken. The t34 links are on the outer rows, so a wide met3 plate over the two
centre columns joins them through full via arrays. It passes round the t0 stack, and t34 is
taken at its middle. Dummies have both heads on vss, so LVS drops them.

| Port | Layer | Place |
|---|---|---|
| t0 | met4 | centre of the array |
| t1 to t33 | met3 | one track each, below the substrate ring |
| t34 | met3 | beside t0, on the plate over the two centre columns |
| vss | met1 | substrate ring |

## Wiring resistance

The extraction is capacitance only, so `draw_core.py` prints the wiring resistance of each
segment between its tap points from the drawn shapes: met1 links and plates, mcon and via
arrays and the met3 plate, with the sheet and contact values of the typical and high variants
of Magic's sky130A tech file. The licon to poly is part of the res_high_po model's head
resistance. One LSB is 3.94 ohm of a 126 ohm segment.

| Segments | Typical (ohm) | From the median (LSB) | High (ohm) | From the median (LSB) |
|---|---|---|---|---|
| 0 (t0 plate and stack) | 0.260 | +0.018 | 0.502 | +0.046 |
| 1 to 15, 18 to 32 | 0.189 | 0 | 0.321 | 0 |
| 16, 17 (fold) | 0.142 | -0.012 | 0.267 | -0.014 |
| 33 (t34 plate and vias) | 0.277 | +0.022 | 0.467 | +0.037 |

The spread over the 34 segments is 0.135 ohm (0.034 LSB) with typical values and 0.236 ohm
(0.060 LSB) with high ones, against 0.1 LSB. The script exits with an error above 0.1 LSB in
either, and when a unit end has no wiring.
`test_draw_core.py` (`python3 -m pytest layout`) checks this arithmetic on known answers and
the drawn cell's bodies, ports and balance.

## Sign-off

`signoff run signoff/coarse_ladder.toml` gives zero DRC errors (KLayout deck and Magic's full
rules), a unique LVS match and 31819 um2. Its bench `coarse_taps` holds the extracted ladder
between the references through 1 ohm each, with both fine ladder kinds and cal_ref as loads,
and steps the fine ladders over segments 0 to 9.

| Corner | Ladder power (mW) | Worst tap from the end-point line (LSB) | Segment (ohm) |
|---|---|---|---|
| tt | 0.169 | 0.141 | 125.8 |
| ss_cold | 0.203 | 0.142 | 104.6 |
| ss_hot | 0.143 | 0.134 | 148.6 |
| ff_cold | 0.152 | 0.140 | 139.6 |
| ff_hot | 0.189 | 0.134 | 112.2 |

The row is the ladder power against its 0.25 mW budget. The tap figure is printed only, since
the loads alone put it over 0.1 LSB. With
no load it is 0.0001 LSB, so it comes from the loads, 0.07 LSB from the fine ladders and 0.07 LSB
from the cal_ref strings, both largest at t9. Eight mismatch samples at tt
(`signoff sim signoff/coarse_ladder.toml coarse_taps --samples 8`) gave 0.22 to 0.44 LSB.

The lanes and tracks give t1 to t33 40 to 86 fF each in the extraction (t18 the most), against
the 8 fF that the schematic used to estimate. The t34 plate covers the bodies of segments 0 and
33 alike and no other segment.

The kit's PCells are not used, and `draw_core.py` also holds the plain helpers that the other
drawn cells will share: a res_high_po unit with its slotted heads, a row of units with a dummy
at each end, the implant layers over a resistor block, cut arrays and via stacks, a p+ tie row,
and an nfet_01v8_lvt of vertical fingers with its own p+ tie. The row and the nfet passed DRC
and LVS in a scratch cell, and no configuration draws them yet.
