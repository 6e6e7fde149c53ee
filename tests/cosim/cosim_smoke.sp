MRSS controller through d_cosim for one row

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 tclk=50e-9

* SUPPLY
vddd vddd 0 {vdd}

* CLOCK AND RESET
* First rising edge after reset at 125.5 ns starts clock 0 of the row.
vclock clock 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vreset reset_n 0 pwl(0 0 110n 0 111n {vdd})

* COMPARATORS
* Ideal pulses for this smoke test only. Column 0 is L = 417.5 (ramp 1,
* first high in clock 170, code 385) and column 1 is L = 544.5 (ramp 2,
* first high in clock 41, code 512).
vcompare0 compare0 0 pwl(0 0 330n 0 331n {vdd} 420n {vdd} 421n 0
+ 8635n 0 8636n {vdd} 16530n {vdd} 16531n 0)
vcompare1 compare1 0 pwl(0 0 430n 0 431n {vdd} 520n {vdd} 521n 0
+ 2185n 0 2186n {vdd} 16530n {vdd} 16531n 0)

* BRIDGES IN
* XSPICE bridges default to 1 ns delays, so every delay is set here.
ainputs [clock reset_n compare0 compare1] [clock_d reset_n_d compare0_d compare1_d] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* CONTROLLER
* The path is read from the folder ngspice runs in (the project root), and
* ngspice lowers its case.
actrl [clock_d reset_n_d compare0_d compare1_d]
+ [
+ az_d samp_d sel0_0_d sel0_1_d sel0_2_d sel0_3_d sel1_0_d sel1_1_d
+ sel1_2_d sel1_3_d seg0_d seg1_d seg2_d seg3_d seg4_d seg5_d
+ seg6_d seg7_d seg8_d seg9_d tap0_d tap1_d tap2_d tap3_d
+ tap4_d tap5_d tap6_d tap7_d tap8_d tap9_d tap10_d tap11_d
+ tap12_d tap13_d tap14_d tap15_d tap16_d tap17_d tap18_d tap19_d
+ tap20_d tap21_d tap22_d tap23_d tap24_d tap25_d tap26_d tap27_d
+ tap28_d tap29_d tap30_d tap31_d valid_d over0_d code0_0_d code0_1_d
+ code0_2_d code0_3_d code0_4_d code0_5_d code0_6_d code0_7_d code0_8_d code0_9_d
+ over1_d code1_0_d code1_1_d code1_2_d code1_3_d code1_4_d code1_5_d code1_6_d
+ code1_7_d code1_8_d code1_9_d
+ ] mrss
.model mrss d_cosim simulation="ivlng" sim_args=["build/cosim/mrss_cosim.vvp"] delay=100p

* BRIDGES OUT
aoutputs [
+ az_d samp_d sel0_0_d sel0_1_d sel0_2_d sel0_3_d sel1_0_d sel1_1_d
+ sel1_2_d sel1_3_d valid_d over0_d code0_0_d code0_1_d code0_2_d code0_3_d
+ code0_4_d code0_5_d code0_6_d code0_7_d code0_8_d code0_9_d over1_d code1_0_d
+ code1_1_d code1_2_d code1_3_d code1_4_d code1_5_d code1_6_d code1_7_d code1_8_d
+ code1_9_d
+ ] [
+ az samp sel0_0 sel0_1 sel0_2 sel0_3 sel1_0 sel1_1
+ sel1_2 sel1_3 valid over0 code0_0 code0_1 code0_2 code0_3
+ code0_4 code0_5 code0_6 code0_7 code0_8 code0_9 over1 code1_0
+ code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8
+ code1_9
+ ] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=200p t_fall=200p

* KIT BUFFER ON AUTO-ZERO
xbuffer az 0 0 vddd vddd az_buffered sky130_fd_sc_hd__buf_2
* estimated column line load
cload az_buffered 0 50f

.control
save az_buffered samp valid over0 code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 code0_8 code0_9 over1 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9
set num_threads=1
tran 0.5n 17u

* Codes are read in clock 7 of the next row, after valid has risen.
let code0 = 0
let code1 = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level0 find v(code0_$bit) at=16.9u
  meas tran level1 find v(code1_$bit) at=16.9u
  let code0 = 2 * code0 + (level0 gt 0.9)
  let code1 = 2 * code1 + (level1 gt 0.9)
end
meas tran over0_level find v(over0) at=16.9u
meas tran over1_level find v(over1) at=16.9u
meas tran valid_level find v(valid) at=16.9u
let over_flag0 = over0_level gt 0.9
let over_flag1 = over1_level gt 0.9
let valid_flag = valid_level gt 0.9

* Auto-zero lead over samp at the end of the sample phase
meas tran az_fall when v(az_buffered)=0.9 fall=1
meas tran samp_fall when v(samp)=0.9 fall=1
let az_lead_ns = (samp_fall - az_fall) * 1e9
meas tran az_rise_edge trig v(az_buffered) val=0.18 rise=1 targ v(az_buffered) val=1.62 rise=1
let az_rise_ps = az_rise_edge * 1e12

print code0 over_flag0 code1 over_flag1 valid_flag az_lead_ns az_rise_ps
.endc
.end
