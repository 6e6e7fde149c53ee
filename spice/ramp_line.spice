.subckt ramp_line near far vss

* ESTIMATED LINE
* 3 pF of metal and column switches in four sections, 20 ohm of metal between them
c0 near vss 0.75p
r1 near n1 20
c1 n1 vss 0.75p
r2 n1 n2 20
c2 n2 vss 0.75p
r3 n2 far 20
c3 far vss 0.75p
.ends ramp_line
