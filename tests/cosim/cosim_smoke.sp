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
* first high in clock 41, code 512). The other ten stay low, so they decide
* for ramp 3, never trip and report 1023 with the flag.
vcompare0 compare0 0 pwl(0 0 330n 0 331n {vdd} 420n {vdd} 421n 0
+ 8635n 0 8636n {vdd} 16530n {vdd} 16531n 0)
vcompare1 compare1 0 pwl(0 0 430n 0 431n {vdd} 520n {vdd} 521n 0
+ 2185n 0 2186n {vdd} 16530n {vdd} 16531n 0)
vlow low 0 0

* BRIDGES IN
* XSPICE bridges default to 1 ns delays, so every delay is set here.
ainputs [clock reset_n compare0 compare1 low low low low low low low low low low]
+ [clock_d reset_n_d compare0_d compare1_d compare2_d compare3_d compare4_d compare5_d compare6_d compare7_d compare8_d compare9_d compare10_d compare11_d] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* CONTROLLER
* The path is read from the folder ngspice runs in (the project root), and
* ngspice lowers its case.
actrl [clock_d reset_n_d compare0_d compare1_d compare2_d compare3_d compare4_d compare5_d compare6_d compare7_d compare8_d compare9_d compare10_d compare11_d]
+ [
+ az_d samp_d valid_d seg0_d seg1_d seg2_d seg3_d seg4_d seg5_d seg6_d seg7_d seg8_d seg9_d
+ ov0_d ov1_d ov2_d e0_d e1_d e2_d e3_d e4_d e5_d e6_d e7_d tap0_d tap1_d tap2_d tap3_d tap4_d
+ tap5_d tap6_d tap7_d tap8_d tap9_d tap10_d tap11_d tap12_d tap13_d tap14_d tap15_d tap16_d
+ tap17_d tap18_d tap19_d tap20_d tap21_d tap22_d tap23_d tap24_d tap25_d tap26_d tap27_d
+ tap28_d tap29_d tap30_d tap31_d sel0_0_d sel0_1_d sel0_2_d sel0_3_d sel1_0_d sel1_1_d
+ sel1_2_d sel1_3_d sel2_0_d sel2_1_d sel2_2_d sel2_3_d sel3_0_d sel3_1_d sel3_2_d sel3_3_d
+ sel4_0_d sel4_1_d sel4_2_d sel4_3_d sel5_0_d sel5_1_d sel5_2_d sel5_3_d sel6_0_d sel6_1_d
+ sel6_2_d sel6_3_d sel7_0_d sel7_1_d sel7_2_d sel7_3_d sel8_0_d sel8_1_d sel8_2_d sel8_3_d
+ sel9_0_d sel9_1_d sel9_2_d sel9_3_d sel10_0_d sel10_1_d sel10_2_d sel10_3_d sel11_0_d
+ sel11_1_d sel11_2_d sel11_3_d over0_d code0_0_d code0_1_d code0_2_d code0_3_d code0_4_d
+ code0_5_d code0_6_d code0_7_d code0_8_d code0_9_d over1_d code1_0_d code1_1_d code1_2_d
+ code1_3_d code1_4_d code1_5_d code1_6_d code1_7_d code1_8_d code1_9_d over2_d code2_0_d
+ code2_1_d code2_2_d code2_3_d code2_4_d code2_5_d code2_6_d code2_7_d code2_8_d code2_9_d
+ over3_d code3_0_d code3_1_d code3_2_d code3_3_d code3_4_d code3_5_d code3_6_d code3_7_d
+ code3_8_d code3_9_d over4_d code4_0_d code4_1_d code4_2_d code4_3_d code4_4_d code4_5_d
+ code4_6_d code4_7_d code4_8_d code4_9_d over5_d code5_0_d code5_1_d code5_2_d code5_3_d
+ code5_4_d code5_5_d code5_6_d code5_7_d code5_8_d code5_9_d over6_d code6_0_d code6_1_d
+ code6_2_d code6_3_d code6_4_d code6_5_d code6_6_d code6_7_d code6_8_d code6_9_d over7_d
+ code7_0_d code7_1_d code7_2_d code7_3_d code7_4_d code7_5_d code7_6_d code7_7_d code7_8_d
+ code7_9_d over8_d code8_0_d code8_1_d code8_2_d code8_3_d code8_4_d code8_5_d code8_6_d
+ code8_7_d code8_8_d code8_9_d over9_d code9_0_d code9_1_d code9_2_d code9_3_d code9_4_d
+ code9_5_d code9_6_d code9_7_d code9_8_d code9_9_d over10_d code10_0_d code10_1_d code10_2_d
+ code10_3_d code10_4_d code10_5_d code10_6_d code10_7_d code10_8_d code10_9_d over11_d
+ code11_0_d code11_1_d code11_2_d code11_3_d code11_4_d code11_5_d code11_6_d code11_7_d
+ code11_8_d code11_9_d
+ ] mrss
.model mrss d_cosim simulation="ivlng" sim_args=["build/cosim/mrss_cosim.vvp"] delay=100p

* BRIDGES OUT
* Two bridges, because one dac_bridge with about 200 outputs or more fails in ngspice 45.
aselects [
+ az_d samp_d valid_d seg0_d seg1_d seg2_d seg3_d seg4_d seg5_d seg6_d seg7_d seg8_d seg9_d
+ ov0_d ov1_d ov2_d e0_d e1_d e2_d e3_d e4_d e5_d e6_d e7_d tap0_d tap1_d tap2_d tap3_d tap4_d
+ tap5_d tap6_d tap7_d tap8_d tap9_d tap10_d tap11_d tap12_d tap13_d tap14_d tap15_d tap16_d
+ tap17_d tap18_d tap19_d tap20_d tap21_d tap22_d tap23_d tap24_d tap25_d tap26_d tap27_d
+ tap28_d tap29_d tap30_d tap31_d sel0_0_d sel0_1_d sel0_2_d sel0_3_d sel1_0_d sel1_1_d
+ sel1_2_d sel1_3_d sel2_0_d sel2_1_d sel2_2_d sel2_3_d sel3_0_d sel3_1_d sel3_2_d sel3_3_d
+ sel4_0_d sel4_1_d sel4_2_d sel4_3_d sel5_0_d sel5_1_d sel5_2_d sel5_3_d sel6_0_d sel6_1_d
+ sel6_2_d sel6_3_d sel7_0_d sel7_1_d sel7_2_d sel7_3_d sel8_0_d sel8_1_d sel8_2_d sel8_3_d
+ sel9_0_d sel9_1_d sel9_2_d sel9_3_d sel10_0_d sel10_1_d sel10_2_d sel10_3_d sel11_0_d
+ sel11_1_d sel11_2_d sel11_3_d
+ ] [
+ az samp valid seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 ov0 ov1 ov2 e0 e1 e2 e3 e4 e5
+ e6 e7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 sel0_0 sel0_1 sel0_2 sel0_3 sel1_0 sel1_1 sel1_2 sel1_3 sel2_0 sel2_1 sel2_2 sel2_3
+ sel3_0 sel3_1 sel3_2 sel3_3 sel4_0 sel4_1 sel4_2 sel4_3 sel5_0 sel5_1 sel5_2 sel5_3 sel6_0
+ sel6_1 sel6_2 sel6_3 sel7_0 sel7_1 sel7_2 sel7_3 sel8_0 sel8_1 sel8_2 sel8_3 sel9_0 sel9_1
+ sel9_2 sel9_3 sel10_0 sel10_1 sel10_2 sel10_3 sel11_0 sel11_1 sel11_2 sel11_3
+ ] to_analog
aresults [
+ over0_d code0_0_d code0_1_d code0_2_d code0_3_d code0_4_d code0_5_d code0_6_d code0_7_d
+ code0_8_d code0_9_d over1_d code1_0_d code1_1_d code1_2_d code1_3_d code1_4_d code1_5_d
+ code1_6_d code1_7_d code1_8_d code1_9_d over2_d code2_0_d code2_1_d code2_2_d code2_3_d
+ code2_4_d code2_5_d code2_6_d code2_7_d code2_8_d code2_9_d over3_d code3_0_d code3_1_d
+ code3_2_d code3_3_d code3_4_d code3_5_d code3_6_d code3_7_d code3_8_d code3_9_d over4_d
+ code4_0_d code4_1_d code4_2_d code4_3_d code4_4_d code4_5_d code4_6_d code4_7_d code4_8_d
+ code4_9_d over5_d code5_0_d code5_1_d code5_2_d code5_3_d code5_4_d code5_5_d code5_6_d
+ code5_7_d code5_8_d code5_9_d over6_d code6_0_d code6_1_d code6_2_d code6_3_d code6_4_d
+ code6_5_d code6_6_d code6_7_d code6_8_d code6_9_d over7_d code7_0_d code7_1_d code7_2_d
+ code7_3_d code7_4_d code7_5_d code7_6_d code7_7_d code7_8_d code7_9_d over8_d code8_0_d
+ code8_1_d code8_2_d code8_3_d code8_4_d code8_5_d code8_6_d code8_7_d code8_8_d code8_9_d
+ over9_d code9_0_d code9_1_d code9_2_d code9_3_d code9_4_d code9_5_d code9_6_d code9_7_d
+ code9_8_d code9_9_d over10_d code10_0_d code10_1_d code10_2_d code10_3_d code10_4_d
+ code10_5_d code10_6_d code10_7_d code10_8_d code10_9_d over11_d code11_0_d code11_1_d
+ code11_2_d code11_3_d code11_4_d code11_5_d code11_6_d code11_7_d code11_8_d code11_9_d
+ ] [
+ over0 code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 code0_8 code0_9 over1
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9 over2 code2_0
+ code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 code2_8 code2_9 over3 code3_0 code3_1
+ code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 code3_8 code3_9 over4 code4_0 code4_1 code4_2
+ code4_3 code4_4 code4_5 code4_6 code4_7 code4_8 code4_9 over5 code5_0 code5_1 code5_2 code5_3
+ code5_4 code5_5 code5_6 code5_7 code5_8 code5_9 over6 code6_0 code6_1 code6_2 code6_3 code6_4
+ code6_5 code6_6 code6_7 code6_8 code6_9 over7 code7_0 code7_1 code7_2 code7_3 code7_4 code7_5
+ code7_6 code7_7 code7_8 code7_9 over8 code8_0 code8_1 code8_2 code8_3 code8_4 code8_5 code8_6
+ code8_7 code8_8 code8_9 over9 code9_0 code9_1 code9_2 code9_3 code9_4 code9_5 code9_6 code9_7
+ code9_8 code9_9 over10 code10_0 code10_1 code10_2 code10_3 code10_4 code10_5 code10_6
+ code10_7 code10_8 code10_9 over11 code11_0 code11_1 code11_2 code11_3 code11_4 code11_5
+ code11_6 code11_7 code11_8 code11_9
+ ] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=200p t_fall=200p

* KIT BUFFER ON AUTO-ZERO
xbuffer az 0 0 vddd vddd az_buffered sky130_fd_sc_hd__buf_2
* estimated column line load
cload az_buffered 0 50f

.control
save az_buffered samp valid
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 ov0 ov1 ov2 e0 e1 e2 e3 e4 e5 e6 e7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ sel0_0 sel0_1 sel0_2 sel0_3 sel1_0 sel1_1 sel1_2 sel1_3
+ over0 code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 code0_8 code0_9 over1 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9 over2 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 code2_8 code2_9 over3 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 code3_8 code3_9 over4 code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7 code4_8 code4_9 over5 code5_0 code5_1 code5_2 code5_3 code5_4 code5_5 code5_6 code5_7 code5_8 code5_9 over6 code6_0 code6_1 code6_2 code6_3 code6_4 code6_5 code6_6 code6_7 code6_8 code6_9 over7 code7_0 code7_1 code7_2 code7_3 code7_4 code7_5 code7_6 code7_7 code7_8 code7_9 over8 code8_0 code8_1 code8_2 code8_3 code8_4 code8_5 code8_6 code8_7 code8_8 code8_9 over9 code9_0 code9_1 code9_2 code9_3 code9_4 code9_5 code9_6 code9_7 code9_8 code9_9 over10 code10_0 code10_1 code10_2 code10_3 code10_4 code10_5 code10_6 code10_7 code10_8 code10_9 over11 code11_0 code11_1 code11_2 code11_3 code11_4 code11_5 code11_6 code11_7 code11_8 code11_9
set num_threads=1
tran 0.5n 17u

* Codes are read in clock 7 of the next row, after valid has risen.
foreach column 0 1 2 3 4 5 6 7 8 9 10 11
  let code$column = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran level find v(code{$column}_$bit) at=16.9u
    let code$column = 2 * code$column + (level gt 0.9)
  end
  meas tran over_level find v(over$column) at=16.9u
  let over_flag$column = over_level gt 0.9
end
meas tran valid_level find v(valid) at=16.9u
let valid_flag = valid_level gt 0.9

* Idle columns: ramp 3, no trip, clipped and flagged
let idle_errors = 0
foreach column 2 3 4 5 6 7 8 9 10 11
  if code$column ne 1023 or over_flag$column ne 1
    let idle_errors = idle_errors + 1
  end
end

* LADDER LINES
* In the second half of each chosen count clock exactly seg(n/32) and tap(n mod 32) are high,
* and cal_ref stays on overlap 0, step 4.
let ladder_order_errors = 0
foreach n 0 1 5 31 32 37 63 64 160 191 192 318 319
  let clock_start = 125n + 50n*(8 + $n)
  let at_time = clock_start + 37.5n
  let seg_want = floor($n/32)
  let tap_want = $n - 32*seg_want
  foreach j 0 1 2 3 4 5 6 7 8 9
    meas tran line find v(seg$j) at=$&at_time
    if (line gt 0.9) ne ($j eq seg_want)
      let ladder_order_errors = ladder_order_errors + 1
    end
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    meas tran line find v(tap$k) at=$&at_time
    if (line gt 0.9) ne ($k eq tap_want)
      let ladder_order_errors = ladder_order_errors + 1
    end
  end
  foreach j 0 1 2
    meas tran line find v(ov$j) at=$&at_time
    if (line gt 0.9) ne ($j eq 0)
      let ladder_order_errors = ladder_order_errors + 1
    end
  end
  foreach m 0 1 2 3 4 5 6 7
    meas tran line find v(e$m) at=$&at_time
    if (line gt 0.9) ne ($m eq 4)
      let ladder_order_errors = ladder_order_errors + 1
    end
  end
end

* COLUMN SELECTS
* Line 2 in the first half of clock 4 and 5, then line 1 (column 0) or 3 (column 1) in
* clock 6, then ramp 1 or 2 through the count; never two lines at once.
let select_order_errors = 0
foreach clock_index 4 6 8 100 327
  let at_time = 125n + 50n*$clock_index + 12.5n
  if $clock_index eq 4
    let want0 = 2
    let want1 = 2
  end
  if $clock_index eq 6
    let want0 = 1
    let want1 = 3
  end
  if $clock_index gt 6
    let want0 = 1
    let want1 = 2
  end
  foreach i 0 1 2 3
    meas tran line0 find v(sel0_$i) at=$&at_time
    meas tran line1 find v(sel1_$i) at=$&at_time
    if (line0 gt 0.9) ne ($i eq want0)
      let select_order_errors = select_order_errors + 1
    end
    if (line1 gt 0.9) ne ($i eq want1)
      let select_order_errors = select_order_errors + 1
    end
  end
end

* Auto-zero lead over samp at the end of the sample phase
meas tran az_fall when v(az_buffered)=0.9 fall=1
meas tran samp_fall when v(samp)=0.9 fall=1
let az_lead_ns = (samp_fall - az_fall) * 1e9
meas tran az_rise_edge trig v(az_buffered) val=0.18 rise=1 targ v(az_buffered) val=1.62 rise=1
let az_rise_ps = az_rise_edge * 1e12

print code0 over_flag0 code1 over_flag1 valid_flag idle_errors ladder_order_errors select_order_errors az_lead_ns az_rise_ps
.endc
.end
