Whole-channel conversion of two columns at one corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/coarse_ladder.spice
.include ../spice/fine_ladder_n.spice
.include ../spice/fine_ladder_p.spice
.include ../spice/ramp_buffer_p.spice
.include ../spice/ramp_buffer_n.spice
.include ../spice/bias.spice
.include ../spice/ramp_line.spice
.include ../spice/ramp_select.spice
.include ../spice/comparator.spice
.include ../spice/ramp_generator.spice
.include ../spice/column.spice
.param vdd=1.8 vrefl=0.375 vrefh=1.225 tclk=50e-9
.param lsb={(vrefh-vrefl)/1088}
.param level0=417.5 level1=544.5

* KLU halves the run time of this transient; it is never used for .noise
.option klu

* SUPPLIES
* ladders, buffers and bias apart from the columns and the logic
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* REFERENCES AND BIAS CURRENT
vrefl refl_source 0 {vrefl}
rrefl refl_source vrefl 1
vrefh refh_source 0 {vrefh}
rrefh refh_source vrefh 1
iref vdda iref 10u
rref vdda iref 100meg

* PIXEL OUTPUTS
* column source followers, about 2 kohm each
vpix0 pix0 0 {vrefl+level0*lsb}
rpix0 pix0 vin0 2k
vpix1 pix1 0 {vrefl+level1*lsb}
rpix1 pix1 vin1 2k

* CLOCK AND RESET
* The first rising edge after reset starts clock 0 of the row.
vclock clock_source 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclock clock_source clock 50
cclock clock 0 20f
vreset reset_source 0 pwl(0 0 110n 0 111n {vdd})
rreset reset_source reset_n 50
creset reset_n 0 20f

* CONVERTER
xgenerator vrefl vrefh seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ iref line0 line1 line2 line3 vbn vdda vddd vss ramp_generator
xcolumn0 vin0 line0 line1 line2 line3 samp sel0_0 sel0_1 sel0_2 sel0_3 az compare0 vbn vddc vddd vss column
xcolumn1 vin1 line0 line1 line2 line3 samp sel1_0 sel1_1 sel1_2 sel1_3 az compare1 vbn vddc vddd vss column

* PREVIOUS ROW
* Column 0 starts at the end of ramp 3 after a white row, column 1 at the end of ramp 0 after a black one.
.ic v(xcolumn0.x)={vrefl+1087*lsb} v(xcolumn1.x)={vrefl+319*lsb}
.ic v(xcolumn0.xcomparator.g1)=1 v(xcolumn0.xcomparator.g2)=1 v(xcolumn1.xcomparator.g1)=1 v(xcolumn1.xcomparator.g2)=1

* LOGIC
* XSPICE bridges default to 1 ns delays, so every delay is set here.
ainputs [clock reset_n compare0 compare1] [clock_d reset_n_d compare0_d compare1_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acontrol [clock_d reset_n_d compare0_d compare1_d]
+ [
+ az_d samp_d sel0_0_d sel0_1_d sel0_2_d sel0_3_d sel1_0_d sel1_1_d sel1_2_d sel1_3_d seg0_d
+ seg1_d seg2_d seg3_d seg4_d seg5_d seg6_d seg7_d seg8_d seg9_d tap0_d tap1_d tap2_d tap3_d
+ tap4_d tap5_d tap6_d tap7_d tap8_d tap9_d tap10_d tap11_d tap12_d tap13_d tap14_d tap15_d
+ tap16_d tap17_d tap18_d tap19_d tap20_d tap21_d tap22_d tap23_d tap24_d tap25_d tap26_d
+ tap27_d tap28_d tap29_d tap30_d tap31_d valid_d over0_d code0_0_d code0_1_d code0_2_d
+ code0_3_d code0_4_d code0_5_d code0_6_d code0_7_d code0_8_d code0_9_d over1_d code1_0_d
+ code1_1_d code1_2_d code1_3_d code1_4_d code1_5_d code1_6_d code1_7_d code1_8_d code1_9_d
+ ] mrss
.model mrss d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/mrss_cosim.vvp"] delay=100p
aoutputs [
+ az_d samp_d sel0_0_d sel0_1_d sel0_2_d sel0_3_d sel1_0_d sel1_1_d sel1_2_d sel1_3_d seg0_d
+ seg1_d seg2_d seg3_d seg4_d seg5_d seg6_d seg7_d seg8_d seg9_d tap0_d tap1_d tap2_d tap3_d
+ tap4_d tap5_d tap6_d tap7_d tap8_d tap9_d tap10_d tap11_d tap12_d tap13_d tap14_d tap15_d
+ tap16_d tap17_d tap18_d tap19_d tap20_d tap21_d tap22_d tap23_d tap24_d tap25_d tap26_d
+ tap27_d tap28_d tap29_d tap30_d tap31_d valid_d over0_d code0_0_d code0_1_d code0_2_d
+ code0_3_d code0_4_d code0_5_d code0_6_d code0_7_d code0_8_d code0_9_d over1_d code1_0_d
+ code1_1_d code1_2_d code1_3_d code1_4_d code1_5_d code1_6_d code1_7_d code1_8_d code1_9_d
+ ] [
+ az samp sel0_0 sel0_1 sel0_2 sel0_3 sel1_0 sel1_1 sel1_2 sel1_3 seg0 seg1 seg2 seg3 seg4 seg5
+ seg6 seg7 seg8 seg9 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ tap29 tap30 tap31 valid over0 code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7
+ code0_8 code0_9 over1 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8
+ code1_9
+ ] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

.control
save compare0 compare1 valid over0 over1 code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 code0_8 code0_9 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9 pix0 pix1
tran 5n 16.9u
* The codes of the row are read in clock 6 of the next one, after valid has risen.
foreach signal valid over0 over1 code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 code0_8 code0_9 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9
  meas tran read_$signal find v($signal) at=16.85u
end
meas tran input0 find v(pix0) at=16.85u
meas tran input1 find v(pix1) at=16.85u
.endc
.end
