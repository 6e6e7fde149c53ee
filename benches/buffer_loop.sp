Ramp buffer loop gain and phase margin into the ramp line, loop broken at the feedback gate
* Run by scripts/loop_gain.py, which supplies each buffer as CELL_open with the gate of its
* feedback input device on a port of its own, fb, and reads the two injection runs.
.include $SIGNOFF_HEADER
.include $LOOP_NETLIST
.include $ROOT/spice/ramp_line.spice
.param lsb={(vrefh-vrefl)/1088}
.param level=0

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
iref vdda iref 10u
rref vdda iref 100meg
xbias iref ib0 ib1 ib2 ib3 vbn vdda 0 bias

* LADDER PATHS
* level 0 puts each ramp at its bottom, level 1 at its top. 24 kohm of res_high_po stands for
* the fine ladder at a mid-segment tap.
vs0 s0 0 dc {vrefl+level*319*lsb}
vs1 s1 0 dc {vrefl+(256+level*319)*lsb}
vs2 s2 0 dc {vrefl+(512+level*319)*lsb}
vs3 s3 0 dc {vrefl+(768+level*319)*lsb}
xr0 s0 in0 0 sky130_fd_pr__res_high_po w=0.69 l=46
xr1 s1 in1 0 sky130_fd_pr__res_high_po w=0.69 l=46
xr2 s2 in2 0 sky130_fd_pr__res_high_po w=0.69 l=46
xr3 s3 in3 0 sky130_fd_pr__res_high_po w=0.69 l=46

* BUFFERS AND LINES
xb0 in0 out0 ib0 vdda 0 fb0 ramp_buffer_p_open
xb1 in1 out1 ib1 vdda 0 fb1 ramp_buffer_p_open
xb2 in2 out2 ib2 vdda 0 fb2 ramp_buffer_n_open
xb3 in3 out3 ib3 vdda 0 fb3 ramp_buffer_n_open
xl0 out0 far0 0 ramp_line
xl1 out1 far1 0 ramp_line
xl2 out2 far2 0 ramp_line
xl3 out3 far3 0 ramp_line

* INJECTION AT EACH BREAK
* vtK carries out to the feedback gate at DC, so the operating point is the closed loop's.
* itK puts the current run's 1 A into out.
vt0 fb0 out0 dc 0 ac 1
vt1 fb1 out1 dc 0 ac 1
vt2 fb2 out2 dc 0 ac 1
vt3 fb3 out3 dc 0 ac 1
it0 0 out0 dc 0 ac 0
it1 0 out1 dc 0 ac 0
it2 0 out2 dc 0 ac 0
it3 0 out3 dc 0 ac 0

.control
set num_threads=1
save out0 fb0 out1 fb1 out2 fb2 out3 fb3 vt0#branch vt1#branch vt2#branch vt3#branch
foreach level 0 1
  alterparam level = $level
  reset
  op
  * the saturation table for scripts/saturation.py
  show m : id vds vdsat
  * The voltage run, as the deck sets the sources; reset restores them for each level. The four
  * buffers share only the bias cell's mirrors, so all four are injected at once.
  ac dec 40 1 1g
  wrdata volt$level v(out0) v(fb0) v(out1) v(fb1) v(out2) v(fb2) v(out3) v(fb3)
  alter @vt0[acmag]=0
  alter @vt1[acmag]=0
  alter @vt2[acmag]=0
  alter @vt3[acmag]=0
  alter @it0[acmag]=1
  alter @it1[acmag]=1
  alter @it2[acmag]=1
  alter @it3[acmag]=1
  ac dec 40 1 1g
  wrdata curr$level i(vt0) i(vt1) i(vt2) i(vt3)
end
.endc
.end
