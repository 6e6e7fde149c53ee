Bias and ramp buffer start-up with the supply ramped in 1 us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vrefl=0.375 vrefh=1.225 tclk=50e-9
.param lsb={(vrefh-vrefl)/1088}
.options reltol=1e-4

.include ../spice/ramp_buffer_p.spice
.include ../spice/ramp_buffer_n.spice
.include ../spice/bias.spice
.include ../spice/ramp_line.spice

* SUPPLIES
* Each block has its own source so that its current can be read. The DC value serves the
* settled operating point and the ramp serves the transient.
vdda0 vdda0 0 dc {vdd} pwl(0 0 1u {vdd})
vdda1 vdda1 0 dc {vdd} pwl(0 0 1u {vdd})
vdda2 vdda2 0 dc {vdd} pwl(0 0 1u {vdd})
vdda3 vdda3 0 dc {vdd} pwl(0 0 1u {vdd})
vddab vddab 0 dc {vdd} pwl(0 0 1u {vdd})

* BIAS
* 10 uA flows from vddab into iref from the start
iref vddab iref 10u
rref vddab iref 100meg
xbias iref ib0 ib1 ib2 ib3 vbn vddab 0 bias

* COMPARATOR BIAS LOAD
* 5 um of comparator tail device, drain held at a typical tail voltage
vtailc tailc 0 0.6
xmtailc tailc vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LADDER PATHS AT MID-RAMP
vs0 s0 0 {vrefl+160*lsb}
vs1 s1 0 {vrefl+416*lsb}
vs2 s2 0 {vrefl+672*lsb}
vs3 s3 0 {vrefl+928*lsb}
xr0 s0 in0 0 sky130_fd_pr__res_high_po w=0.69 l=46
xr1 s1 in1 0 sky130_fd_pr__res_high_po w=0.69 l=46
xr2 s2 in2 0 sky130_fd_pr__res_high_po w=0.69 l=46
xr3 s3 in3 0 sky130_fd_pr__res_high_po w=0.69 l=46

* BUFFERS AND LINES
xb0 in0 out0 ib0 vdda0 0 ramp_buffer_p
xb1 in1 out1 ib1 vdda1 0 ramp_buffer_p
xb2 in2 out2 ib2 vdda2 0 ramp_buffer_n
xb3 in3 out3 ib3 vdda3 0 ramp_buffer_n
xl0 out0 far0 0 ramp_line
xl1 out1 far1 0 ramp_line
xl2 out2 far2 0 ramp_line
xl3 out3 far3 0 ramp_line

.control
save vdda0#branch vdda1#branch vdda2#branch vdda3#branch vddab#branch vtailc#branch out0 out3

* SETTLED REFERENCE
op
let i0 = abs(vdda0#branch)
let i1 = abs(vdda1#branch)
let i2 = abs(vdda2#branch)
let i3 = abs(vdda3#branch)
let ib = abs(vddab#branch)
let ic = abs(vtailc#branch)
set ref0 = $&i0
set ref1 = $&i1
set ref2 = $&i2
set ref3 = $&i3
set refb = $&ib
set refc = $&ic

* START-UP
tran 5n 5u
meas tran run0 avg vdda0#branch from=4.8u to=5u
meas tran run1 avg vdda1#branch from=4.8u to=5u
meas tran run2 avg vdda2#branch from=4.8u to=5u
meas tran run3 avg vdda3#branch from=4.8u to=5u
meas tran runb avg vddab#branch from=4.8u to=5u
meas tran runc avg vtailc#branch from=4.8u to=5u
let d0 = 100*abs(abs(run0)-$ref0)/$ref0
let d1 = 100*abs(abs(run1)-$ref1)/$ref1
let d2 = 100*abs(abs(run2)-$ref2)/$ref2
let d3 = 100*abs(abs(run3)-$ref3)/$ref3
let db = 100*abs(abs(runb)-$refb)/$refb
let dc = 100*abs(abs(runc)-$refc)/$refc
let worst = d0
if d1 > worst
  let worst = d1
end
if d2 > worst
  let worst = d2
end
if d3 > worst
  let worst = d3
end
if db > worst
  let worst = db
end
if dc > worst
  let worst = dc
end
let bias_error_pct = worst
let buffer0_ua = $ref0*1e6
let buffer1_ua = $ref1*1e6
let buffer2_ua = $ref2*1e6
let buffer3_ua = $ref3*1e6
let bias_ua = $refb*1e6
let vbn_ua_per_um = $refc*1e6/5
print bias_error_pct
print buffer0_ua
print buffer1_ua
print buffer2_ua
print buffer3_ua
print bias_ua
print vbn_ua_per_um
.endc
.end
