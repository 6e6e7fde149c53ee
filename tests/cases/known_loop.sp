Two-pole loop of known margin with a loaded break, read as the buffer benches read theirs
* fb is the loop's input and out its driven output, as at a buffer's feedback gate. The gate
* side takes ri and ci, comparable to the driver's ro and co, so a reading that leaves out the
* loading of either side is off. Loop gain, with both sides loaded:
*   T = g1 r1 / (1 + s r1 c1) * g2 / (1/ro + 1/ri + s (co + ci))
.param g1=1m r1=1meg c1=7.6n g2=1m ro=100k co=1p ri=50k ci=3p

g1 0 a fb0 0 {g1}
r1 a 0 {r1}
c1 a 0 {c1}
* the second stage inverts, so the loop is negative feedback
g2 out0 0 a 0 {g2}
ro out0 0 {ro}
co out0 0 {co}
ri fb0 0 {ri}
ci fb0 0 {ci}

* INJECTION AT THE BREAK, as in benches/buffer_loop.sp
vt0 fb0 out0 dc 0 ac 1
it0 0 out0 dc 0 ac 0

.control
set num_threads=1
ac dec 40 1 1g
wrdata volt0 v(out0) v(fb0)
alter @vt0[acmag]=0
alter @it0[acmag]=1
ac dec 40 1 1g
wrdata curr0 i(vt0)
.endc
.end
