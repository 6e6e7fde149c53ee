Ramp buffer, p input, loop gain into its line, loop broken at the feedback gate
* Run by scripts/loop_gain.py, which supplies the buffer as ramp_buffer_p_open with the gate of
* its feedback input device on a port of its own, fb, and reads the two injection runs.
.include $SIGNOFF_HEADER
.include $LOOP_NETLIST
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ramp_line.spice
.param lsb={(vrefh-vrefl)/1088}
.param level=0

* SUPPLY AND BIAS
* The bias cell's other outputs feed nothing here, so 100 Mohm keeps them defined.
vdda vdda 0 {vdd}
iref vdda iref 10u
rref vdda iref 100meg
xbias iref ib ib1 ib2 ib3 vbn vdda 0 bias
rib1 ib1 vdda 100meg
rib2 ib2 0 100meg
rib3 ib3 0 100meg

* SOURCE
* level 0 is the bottom of the lower ramp, level 1 the top of the upper one. 24 kohm of
* res_high_po stands for the fine ladder at a mid-segment tap.
vs s 0 dc {vrefl+level*575*lsb}
xr s in 0 sky130_fd_pr__res_high_po w=0.69 l=46

* BUFFER AND LINE
xb in out0 ib vdda 0 fb0 ramp_buffer_p_open
xl out0 far 0 ramp_line

* INJECTION AT THE BREAK
* vt0 carries out to the feedback gate at DC, so the operating point is the closed loop's.
* it0 puts the current run's 1 A into out.
vt0 fb0 out0 dc 0 ac 1
it0 0 out0 dc 0 ac 0

.control
set num_threads=1
save out0 fb0 vt0#branch
foreach level 0 1
  alterparam level = $level
  reset
  op
  * the saturation table for scripts/saturation.py
  show m : id vds vdsat
  * the voltage run, as the deck sets the sources; reset restores them for each level
  ac dec 40 1 1g
  wrdata volt$level v(out0) v(fb0)
  alter @vt0[acmag]=0
  alter @it0[acmag]=1
  ac dec 40 1 1g
  wrdata curr$level i(vt0)
end
.endc
.end
