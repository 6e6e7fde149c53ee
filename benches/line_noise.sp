Ramp line noise at a mid-segment tap and at tap 1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/coarse_ladder.spice
.include ../spice/fine_ladder_n.spice
.include ../spice/fine_ladder_p.spice
.include ../spice/ramp_buffer_p.spice
.include ../spice/ramp_buffer_n.spice
.include ../spice/bias.spice
.include ../spice/ramp_line.spice
.include ../spice/cal_ref.spice
.include ../spice/ramp_select.spice
.include ../spice/comparator.spice
.include ../spice/ramp_generator.spice
.include ../spice/column.spice
.include ../spice/reference_path.spice
.param vdd=1.8 vrefl=0.375 vrefh=1.225 tclk=50e-9

* The buffers never reach an operating point by plain Newton, so each analysis skips that
* attempt and starts gmin stepping at once, in steps of a factor of 3, which fail less often
* than the default 10.
.option noopiter gminfactor=3

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* REFERENCES AND BIAS CURRENT
* The AC term on VREFL only gives .noise an input. Every figure is output noise.
vrefl refl_source 0 dc {vrefl} ac 1
xrefl refl_source vrefl reference_path
vrefh refh_source 0 {vrefh}
xrefh refh_source vrefh reference_path
iref vdda iref 10u
rref vdda iref 100meg

* SELECTS
* The source vn holds n. Ramps 0 and 1 are read in segment 9 and ramps 2 and 3 in segment 0,
* so ramps 1 and 2 sit on T16 to T18, where their outer switches are weakest.
vn n 0 304
rn n 0 1meg
bseg0 seg0_source 0 v = v(n) < 32 ? {vdd} : 0
rseg0 seg0_source seg0 100
bseg9 seg9_source 0 v = v(n) > 287 ? {vdd} : 0
rseg9 seg9_source seg9 100
btap1 tap1_source 0 v = abs(v(n) - 32*floor(v(n)/32 + 1/64) - 1) < 0.5 ? {vdd} : 0
rtap1 tap1_source tap1 100
btap16 tap16_source 0 v = abs(v(n) - 32*floor(v(n)/32 + 1/64) - 16) < 0.5 ? {vdd} : 0
rtap16 tap16_source tap16 100
vlow low_source 0 0
rlow low_source low 100
* calibration selects of a normal row, overlap 0 and step 4
vhigh high_source 0 {vdd}
rhigh high_source high 100

* GENERATOR
xgenerator vrefl vrefh seg0 low low low low low low low low seg9
+ low tap1 low low low low low low low low low low low low low low tap16 low low low low low low low low low low low low low low low
+ high low low low low low low high low low low
+ iref line0 line1 line2 line3 cal vbn vdda vddd vss ramp_generator
* test column with its switches open, as in the count of a normal row on another line
xtest cal line0 line1 line2 line3 low low low low low low test_out vbn vdda vddd vss column

.control
set num_threads=1
* Keep the default solver. KLU gives wrong .noise results.
* The reference paths are shorts at DC, so the ladder ends sit at their sources and the LSB
* needs no operating point of its own.
let lsb = (@vrefh[dc] - @vrefl[dc])/1088
let noise_lsb = 0

* LINE NOISE
* The band runs from 10 Hz, about the frame rate, below which drift is not seen as noise, to
* 1 GHz, far beyond the 8 to 14 MHz buffer loop and the line pole. The comparator band is not
* applied, so the figure is an upper estimate.
foreach level 304 289 16 1
  alter vn dc = $level
  if $level > 100
    set ramps = ( 0 1 )
  else
    set ramps = ( 2 3 )
  end
  foreach ramp $ramps
    noise v(line$ramp) vrefl dec 20 10 1g
    set total_plot = $curplot
    setplot const
    let rms_lsb = {$total_plot}.onoise_total/lsb
    let ramp{$ramp}_n{$level}_lsb = rms_lsb
    if rms_lsb > noise_lsb
      let noise_lsb = rms_lsb
    end
  end
end

print noise_lsb ramp0_n304_lsb ramp0_n289_lsb ramp1_n304_lsb ramp1_n289_lsb
print ramp2_n16_lsb ramp2_n1_lsb ramp3_n16_lsb ramp3_n1_lsb
.endc
.end
