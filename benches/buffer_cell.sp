Ramp buffer, p input, loop gain into its line from its own pins
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vrefl=0.375 vrefh=1.225 tclk=50e-9
.param lsb={(vrefh-vrefl)/1088}
.param level=0

.include ../spice/ramp_buffer_p.spice
.include ../spice/bias.spice
.include ../spice/ramp_line.spice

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
vs s 0 dc {vrefl+level*575*lsb} ac 1
xr s in 0 sky130_fd_pr__res_high_po w=0.69 l=46

* BUFFER AND LINE
xb in out ib vdda 0 ramp_buffer_p
xl out far 0 ramp_line

* The feedback is inside the cell, so the loop gain comes from the closed-loop response
* H = out/in at the buffer's own pins, A = H/(1 - H).
.control
set num_threads=1
save in out
let pm_worst = 1000
let gain_worst = 1000
let ugf_worst = 1e12
foreach level 0 1
  alterparam level = $level
  reset
  op
  show m : id vds vdsat
  ac dec 40 10 1g
  let h = v(out)/v(in)
  let loop = h/(1-h)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf_hz when loop_db=0
  meas ac phase_deg find loop_deg at=ugf_hz
  let gain_db = loop_db[0]
  let pm = 180+phase_deg
  echo "level $level: pm $&pm deg, ugf $&ugf_hz Hz, dc gain $&gain_db dB"
  if pm < pm_worst
    let pm_worst = pm
  end
  if gain_db < gain_worst
    let gain_worst = gain_db
  end
  if ugf_hz < ugf_worst
    let ugf_worst = ugf_hz
  end
end
let phase_margin_deg = pm_worst
let loop_gain_db = gain_worst
let ugf_mhz = ugf_worst/1e6
print phase_margin_deg
print loop_gain_db
print ugf_mhz
.endc
.end
