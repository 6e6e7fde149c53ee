fine ladder taps on the coarse ladder
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vrefl=0.375 vrefh=1.225 tclk=50e-9
.include ../spice/coarse_ladder.spice
.include ../spice/fine_ladder_n.spice
.include ../spice/fine_ladder_p.spice

* REFERENCES
vrefl refl 0 {vrefl}
rrefl refl t0 1
vrefh refh 0 {vrefh}
rrefh refh t34 1

* SUPPLIES
vvddd vddd_in 0 {vdd}
rvddd vddd_in vddd 0.5
vvdda vdda_in 0 {vdd}
rvdda vdda_in vdda 0.5

* LADDERS
xcoarse t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 0 coarse_ladder
xramp0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 out0 0 fine_ladder_n
xramp1 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 out1 0 fine_ladder_n
xramp2 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 segb0 segb1 segb2 segb3 segb4 segb5 segb6 segb7 segb8 segb9 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20 tapb21 tapb22 tapb23 tapb24 tapb25 tapb26 tapb27 tapb28 tapb29 tapb30 tapb31 out2 vdda 0 fine_ladder_p
xramp3 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 segb0 segb1 segb2 segb3 segb4 segb5 segb6 segb7 segb8 segb9 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 tapb19 tapb20 tapb21 tapb22 tapb23 tapb24 tapb25 tapb26 tapb27 tapb28 tapb29 tapb30 tapb31 out3 vdda 0 fine_ladder_p

* BUFFER GATES
cgate0 out0 0 40f
cgate1 out1 0 40f
cgate2 out2 0 40f
cgate3 out3 0 40f

* SELECT DRIVERS
* The transient walks n from 31 to 32 with the segment select leading by 2 ns, then
* from 63 to 64 with the tap select leading.
* The sweep source holds n and each select is decoded from it. For the transient n is set
* out of range and the selects follow their own waveforms.
vn n 0 0
rn n 0 1meg
bseg0 seg0_dc 0 v = (abs(floor(v(n)/32 + 1/64) - 0) < 0.5) ? {vdd} : 0
vseg0 seg0_in seg0_dc dc 0 pwl(0n {vdd} 20n {vdd} 20.2n 0)
rseg0 seg0_in seg0_a 100
xbuf_seg0 seg0_a 0 0 vddd vddd seg0 sky130_fd_sc_hd__buf_2
xinv_seg0 seg0_a 0 0 vddd vddd segb0 sky130_fd_sc_hd__inv_2
bseg1 seg1_dc 0 v = (abs(floor(v(n)/32 + 1/64) - 1) < 0.5) ? {vdd} : 0
vseg1 seg1_in seg1_dc dc 0 pwl(0n 0 20n 0 20.2n {vdd} 82n {vdd} 82.2n 0)
rseg1 seg1_in seg1_a 100
xbuf_seg1 seg1_a 0 0 vddd vddd seg1 sky130_fd_sc_hd__buf_2
xinv_seg1 seg1_a 0 0 vddd vddd segb1 sky130_fd_sc_hd__inv_2
bseg2 seg2_dc 0 v = (abs(floor(v(n)/32 + 1/64) - 2) < 0.5) ? {vdd} : 0
vseg2 seg2_in seg2_dc dc 0 pwl(0n 0 82n 0 82.2n {vdd})
rseg2 seg2_in seg2_a 100
xbuf_seg2 seg2_a 0 0 vddd vddd seg2 sky130_fd_sc_hd__buf_2
xinv_seg2 seg2_a 0 0 vddd vddd segb2 sky130_fd_sc_hd__inv_2
bseg3 seg3_dc 0 v = (abs(floor(v(n)/32 + 1/64) - 3) < 0.5) ? {vdd} : 0
vseg3 seg3_in seg3_dc dc 0
rseg3 seg3_in seg3_a 100
xbuf_seg3 seg3_a 0 0 vddd vddd seg3 sky130_fd_sc_hd__buf_2
xinv_seg3 seg3_a 0 0 vddd vddd segb3 sky130_fd_sc_hd__inv_2
bseg4 seg4_dc 0 v = (abs(floor(v(n)/32 + 1/64) - 4) < 0.5) ? {vdd} : 0
vseg4 seg4_in seg4_dc dc 0
rseg4 seg4_in seg4_a 100
xbuf_seg4 seg4_a 0 0 vddd vddd seg4 sky130_fd_sc_hd__buf_2
xinv_seg4 seg4_a 0 0 vddd vddd segb4 sky130_fd_sc_hd__inv_2
bseg5 seg5_dc 0 v = (abs(floor(v(n)/32 + 1/64) - 5) < 0.5) ? {vdd} : 0
vseg5 seg5_in seg5_dc dc 0
rseg5 seg5_in seg5_a 100
xbuf_seg5 seg5_a 0 0 vddd vddd seg5 sky130_fd_sc_hd__buf_2
xinv_seg5 seg5_a 0 0 vddd vddd segb5 sky130_fd_sc_hd__inv_2
bseg6 seg6_dc 0 v = (abs(floor(v(n)/32 + 1/64) - 6) < 0.5) ? {vdd} : 0
vseg6 seg6_in seg6_dc dc 0
rseg6 seg6_in seg6_a 100
xbuf_seg6 seg6_a 0 0 vddd vddd seg6 sky130_fd_sc_hd__buf_2
xinv_seg6 seg6_a 0 0 vddd vddd segb6 sky130_fd_sc_hd__inv_2
bseg7 seg7_dc 0 v = (abs(floor(v(n)/32 + 1/64) - 7) < 0.5) ? {vdd} : 0
vseg7 seg7_in seg7_dc dc 0
rseg7 seg7_in seg7_a 100
xbuf_seg7 seg7_a 0 0 vddd vddd seg7 sky130_fd_sc_hd__buf_2
xinv_seg7 seg7_a 0 0 vddd vddd segb7 sky130_fd_sc_hd__inv_2
bseg8 seg8_dc 0 v = (abs(floor(v(n)/32 + 1/64) - 8) < 0.5) ? {vdd} : 0
vseg8 seg8_in seg8_dc dc 0
rseg8 seg8_in seg8_a 100
xbuf_seg8 seg8_a 0 0 vddd vddd seg8 sky130_fd_sc_hd__buf_2
xinv_seg8 seg8_a 0 0 vddd vddd segb8 sky130_fd_sc_hd__inv_2
bseg9 seg9_dc 0 v = (abs(floor(v(n)/32 + 1/64) - 9) < 0.5) ? {vdd} : 0
vseg9 seg9_in seg9_dc dc 0
rseg9 seg9_in seg9_a 100
xbuf_seg9 seg9_a 0 0 vddd vddd seg9 sky130_fd_sc_hd__buf_2
xinv_seg9 seg9_a 0 0 vddd vddd segb9 sky130_fd_sc_hd__inv_2
btap0 tap0_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 0) < 0.5) ? {vdd} : 0
vtap0 tap0_in tap0_dc dc 0 pwl(0n 0 22n 0 22.2n {vdd} 50n {vdd} 50.2n 0 80n 0 80.2n {vdd})
rtap0 tap0_in tap0_a 100
xbuf_tap0 tap0_a 0 0 vddd vddd tap0 sky130_fd_sc_hd__buf_2
xinv_tap0 tap0_a 0 0 vddd vddd tapb0 sky130_fd_sc_hd__inv_2
btap1 tap1_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 1) < 0.5) ? {vdd} : 0
vtap1 tap1_in tap1_dc dc 0
rtap1 tap1_in tap1_a 100
xbuf_tap1 tap1_a 0 0 vddd vddd tap1 sky130_fd_sc_hd__buf_2
xinv_tap1 tap1_a 0 0 vddd vddd tapb1 sky130_fd_sc_hd__inv_2
btap2 tap2_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 2) < 0.5) ? {vdd} : 0
vtap2 tap2_in tap2_dc dc 0
rtap2 tap2_in tap2_a 100
xbuf_tap2 tap2_a 0 0 vddd vddd tap2 sky130_fd_sc_hd__buf_2
xinv_tap2 tap2_a 0 0 vddd vddd tapb2 sky130_fd_sc_hd__inv_2
btap3 tap3_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 3) < 0.5) ? {vdd} : 0
vtap3 tap3_in tap3_dc dc 0
rtap3 tap3_in tap3_a 100
xbuf_tap3 tap3_a 0 0 vddd vddd tap3 sky130_fd_sc_hd__buf_2
xinv_tap3 tap3_a 0 0 vddd vddd tapb3 sky130_fd_sc_hd__inv_2
btap4 tap4_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 4) < 0.5) ? {vdd} : 0
vtap4 tap4_in tap4_dc dc 0
rtap4 tap4_in tap4_a 100
xbuf_tap4 tap4_a 0 0 vddd vddd tap4 sky130_fd_sc_hd__buf_2
xinv_tap4 tap4_a 0 0 vddd vddd tapb4 sky130_fd_sc_hd__inv_2
btap5 tap5_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 5) < 0.5) ? {vdd} : 0
vtap5 tap5_in tap5_dc dc 0
rtap5 tap5_in tap5_a 100
xbuf_tap5 tap5_a 0 0 vddd vddd tap5 sky130_fd_sc_hd__buf_2
xinv_tap5 tap5_a 0 0 vddd vddd tapb5 sky130_fd_sc_hd__inv_2
btap6 tap6_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 6) < 0.5) ? {vdd} : 0
vtap6 tap6_in tap6_dc dc 0
rtap6 tap6_in tap6_a 100
xbuf_tap6 tap6_a 0 0 vddd vddd tap6 sky130_fd_sc_hd__buf_2
xinv_tap6 tap6_a 0 0 vddd vddd tapb6 sky130_fd_sc_hd__inv_2
btap7 tap7_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 7) < 0.5) ? {vdd} : 0
vtap7 tap7_in tap7_dc dc 0
rtap7 tap7_in tap7_a 100
xbuf_tap7 tap7_a 0 0 vddd vddd tap7 sky130_fd_sc_hd__buf_2
xinv_tap7 tap7_a 0 0 vddd vddd tapb7 sky130_fd_sc_hd__inv_2
btap8 tap8_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 8) < 0.5) ? {vdd} : 0
vtap8 tap8_in tap8_dc dc 0
rtap8 tap8_in tap8_a 100
xbuf_tap8 tap8_a 0 0 vddd vddd tap8 sky130_fd_sc_hd__buf_2
xinv_tap8 tap8_a 0 0 vddd vddd tapb8 sky130_fd_sc_hd__inv_2
btap9 tap9_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 9) < 0.5) ? {vdd} : 0
vtap9 tap9_in tap9_dc dc 0
rtap9 tap9_in tap9_a 100
xbuf_tap9 tap9_a 0 0 vddd vddd tap9 sky130_fd_sc_hd__buf_2
xinv_tap9 tap9_a 0 0 vddd vddd tapb9 sky130_fd_sc_hd__inv_2
btap10 tap10_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 10) < 0.5) ? {vdd} : 0
vtap10 tap10_in tap10_dc dc 0
rtap10 tap10_in tap10_a 100
xbuf_tap10 tap10_a 0 0 vddd vddd tap10 sky130_fd_sc_hd__buf_2
xinv_tap10 tap10_a 0 0 vddd vddd tapb10 sky130_fd_sc_hd__inv_2
btap11 tap11_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 11) < 0.5) ? {vdd} : 0
vtap11 tap11_in tap11_dc dc 0
rtap11 tap11_in tap11_a 100
xbuf_tap11 tap11_a 0 0 vddd vddd tap11 sky130_fd_sc_hd__buf_2
xinv_tap11 tap11_a 0 0 vddd vddd tapb11 sky130_fd_sc_hd__inv_2
btap12 tap12_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 12) < 0.5) ? {vdd} : 0
vtap12 tap12_in tap12_dc dc 0
rtap12 tap12_in tap12_a 100
xbuf_tap12 tap12_a 0 0 vddd vddd tap12 sky130_fd_sc_hd__buf_2
xinv_tap12 tap12_a 0 0 vddd vddd tapb12 sky130_fd_sc_hd__inv_2
btap13 tap13_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 13) < 0.5) ? {vdd} : 0
vtap13 tap13_in tap13_dc dc 0
rtap13 tap13_in tap13_a 100
xbuf_tap13 tap13_a 0 0 vddd vddd tap13 sky130_fd_sc_hd__buf_2
xinv_tap13 tap13_a 0 0 vddd vddd tapb13 sky130_fd_sc_hd__inv_2
btap14 tap14_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 14) < 0.5) ? {vdd} : 0
vtap14 tap14_in tap14_dc dc 0
rtap14 tap14_in tap14_a 100
xbuf_tap14 tap14_a 0 0 vddd vddd tap14 sky130_fd_sc_hd__buf_2
xinv_tap14 tap14_a 0 0 vddd vddd tapb14 sky130_fd_sc_hd__inv_2
btap15 tap15_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 15) < 0.5) ? {vdd} : 0
vtap15 tap15_in tap15_dc dc 0
rtap15 tap15_in tap15_a 100
xbuf_tap15 tap15_a 0 0 vddd vddd tap15 sky130_fd_sc_hd__buf_2
xinv_tap15 tap15_a 0 0 vddd vddd tapb15 sky130_fd_sc_hd__inv_2
btap16 tap16_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 16) < 0.5) ? {vdd} : 0
vtap16 tap16_in tap16_dc dc 0
rtap16 tap16_in tap16_a 100
xbuf_tap16 tap16_a 0 0 vddd vddd tap16 sky130_fd_sc_hd__buf_2
xinv_tap16 tap16_a 0 0 vddd vddd tapb16 sky130_fd_sc_hd__inv_2
btap17 tap17_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 17) < 0.5) ? {vdd} : 0
vtap17 tap17_in tap17_dc dc 0
rtap17 tap17_in tap17_a 100
xbuf_tap17 tap17_a 0 0 vddd vddd tap17 sky130_fd_sc_hd__buf_2
xinv_tap17 tap17_a 0 0 vddd vddd tapb17 sky130_fd_sc_hd__inv_2
btap18 tap18_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 18) < 0.5) ? {vdd} : 0
vtap18 tap18_in tap18_dc dc 0
rtap18 tap18_in tap18_a 100
xbuf_tap18 tap18_a 0 0 vddd vddd tap18 sky130_fd_sc_hd__buf_2
xinv_tap18 tap18_a 0 0 vddd vddd tapb18 sky130_fd_sc_hd__inv_2
btap19 tap19_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 19) < 0.5) ? {vdd} : 0
vtap19 tap19_in tap19_dc dc 0
rtap19 tap19_in tap19_a 100
xbuf_tap19 tap19_a 0 0 vddd vddd tap19 sky130_fd_sc_hd__buf_2
xinv_tap19 tap19_a 0 0 vddd vddd tapb19 sky130_fd_sc_hd__inv_2
btap20 tap20_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 20) < 0.5) ? {vdd} : 0
vtap20 tap20_in tap20_dc dc 0
rtap20 tap20_in tap20_a 100
xbuf_tap20 tap20_a 0 0 vddd vddd tap20 sky130_fd_sc_hd__buf_2
xinv_tap20 tap20_a 0 0 vddd vddd tapb20 sky130_fd_sc_hd__inv_2
btap21 tap21_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 21) < 0.5) ? {vdd} : 0
vtap21 tap21_in tap21_dc dc 0
rtap21 tap21_in tap21_a 100
xbuf_tap21 tap21_a 0 0 vddd vddd tap21 sky130_fd_sc_hd__buf_2
xinv_tap21 tap21_a 0 0 vddd vddd tapb21 sky130_fd_sc_hd__inv_2
btap22 tap22_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 22) < 0.5) ? {vdd} : 0
vtap22 tap22_in tap22_dc dc 0
rtap22 tap22_in tap22_a 100
xbuf_tap22 tap22_a 0 0 vddd vddd tap22 sky130_fd_sc_hd__buf_2
xinv_tap22 tap22_a 0 0 vddd vddd tapb22 sky130_fd_sc_hd__inv_2
btap23 tap23_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 23) < 0.5) ? {vdd} : 0
vtap23 tap23_in tap23_dc dc 0
rtap23 tap23_in tap23_a 100
xbuf_tap23 tap23_a 0 0 vddd vddd tap23 sky130_fd_sc_hd__buf_2
xinv_tap23 tap23_a 0 0 vddd vddd tapb23 sky130_fd_sc_hd__inv_2
btap24 tap24_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 24) < 0.5) ? {vdd} : 0
vtap24 tap24_in tap24_dc dc 0
rtap24 tap24_in tap24_a 100
xbuf_tap24 tap24_a 0 0 vddd vddd tap24 sky130_fd_sc_hd__buf_2
xinv_tap24 tap24_a 0 0 vddd vddd tapb24 sky130_fd_sc_hd__inv_2
btap25 tap25_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 25) < 0.5) ? {vdd} : 0
vtap25 tap25_in tap25_dc dc 0
rtap25 tap25_in tap25_a 100
xbuf_tap25 tap25_a 0 0 vddd vddd tap25 sky130_fd_sc_hd__buf_2
xinv_tap25 tap25_a 0 0 vddd vddd tapb25 sky130_fd_sc_hd__inv_2
btap26 tap26_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 26) < 0.5) ? {vdd} : 0
vtap26 tap26_in tap26_dc dc 0
rtap26 tap26_in tap26_a 100
xbuf_tap26 tap26_a 0 0 vddd vddd tap26 sky130_fd_sc_hd__buf_2
xinv_tap26 tap26_a 0 0 vddd vddd tapb26 sky130_fd_sc_hd__inv_2
btap27 tap27_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 27) < 0.5) ? {vdd} : 0
vtap27 tap27_in tap27_dc dc 0
rtap27 tap27_in tap27_a 100
xbuf_tap27 tap27_a 0 0 vddd vddd tap27 sky130_fd_sc_hd__buf_2
xinv_tap27 tap27_a 0 0 vddd vddd tapb27 sky130_fd_sc_hd__inv_2
btap28 tap28_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 28) < 0.5) ? {vdd} : 0
vtap28 tap28_in tap28_dc dc 0
rtap28 tap28_in tap28_a 100
xbuf_tap28 tap28_a 0 0 vddd vddd tap28 sky130_fd_sc_hd__buf_2
xinv_tap28 tap28_a 0 0 vddd vddd tapb28 sky130_fd_sc_hd__inv_2
btap29 tap29_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 29) < 0.5) ? {vdd} : 0
vtap29 tap29_in tap29_dc dc 0
rtap29 tap29_in tap29_a 100
xbuf_tap29 tap29_a 0 0 vddd vddd tap29 sky130_fd_sc_hd__buf_2
xinv_tap29 tap29_a 0 0 vddd vddd tapb29 sky130_fd_sc_hd__inv_2
btap30 tap30_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 30) < 0.5) ? {vdd} : 0
vtap30 tap30_in tap30_dc dc 0
rtap30 tap30_in tap30_a 100
xbuf_tap30 tap30_a 0 0 vddd vddd tap30 sky130_fd_sc_hd__buf_2
xinv_tap30 tap30_a 0 0 vddd vddd tapb30 sky130_fd_sc_hd__inv_2
btap31 tap31_dc 0 v = (v(n) > -0.5 && abs(floor(v(n) + 1/64) - 32*floor(v(n)/32 + 1/64) - 31) < 0.5) ? {vdd} : 0
vtap31 tap31_in tap31_dc dc 0 pwl(0n {vdd} 22n {vdd} 22.2n 0 50n 0 50.2n {vdd} 80n {vdd} 80.2n 0)
rtap31 tap31_in tap31_a 100
xbuf_tap31 tap31_a 0 0 vddd vddd tap31 sky130_fd_sc_hd__buf_2
xinv_tap31 tap31_a 0 0 vddd vddd tapb31 sky130_fd_sc_hd__inv_2

.control
let tap_error_lsb = 0
let switch_ratio = 0
let ladder_power_mw = 0
let boundary_settle_ns = 0

* STATIC TAPS
dc vn 0 319 1
let lsb = (v(refh) - v(refl))/1088
let level = v(n)
foreach i 0 1 2 3
  let error = abs(v(out$i) - v(refl) - (256*$i + level)*lsb)/lsb
  if vecmax(error) > tap_error_lsb
    let tap_error_lsb = vecmax(error)
  end
end
let ladder_power_mw = vecmax((v(refh)*(-i(vrefh)) + v(refl)*(-i(vrefl)))*1e3)

* OUTER SWITCHES
* Switch drop over the drop of a mid inner unit, which carries the same current.
foreach i 0 1 2 3
  foreach j 0 1 2 3 4 5 6 7 8 9
    let p = 32*$j
    let c0 = 8*$i + $j
    let c1 = c0 + 1
    set tb = "$&c0"
    set tn = "$&c1"
    let unit = v(xramp{$i}.f16)[p] - v(xramp{$i}.f15)[p]
    let bottom = (v(xramp{$i}.nb)[p] - v(t$tb)[p])/unit
    let top = (v(t$tn)[p] - v(xramp{$i}.nt)[p])/unit
    if bottom > switch_ratio
      let switch_ratio = bottom
    end
    if top > switch_ratio
      let switch_ratio = top
    end
  end
end

* SEGMENT BOUNDARIES
* Settling is timed from the later select edge to the last time out is 0.5 LSB off.
alter vn dc = -100
let high = v(vddd)[0]
set vh = "$&high"
alter vseg0 dc = $vh
alter vtap31 dc = $vh
tran 0.1n 130n
linearize
let lsb = (v(refh)[0] - v(refl)[0])/1088
foreach i 0 1 2 3
  let final1 = v(out$i)[480]
  let final2 = v(out$i)[1280]
  let off1 = (abs(v(out$i) - final1) gt 0.5*lsb) and (time gt 20n) and (time lt 48n)
  let off2 = (abs(v(out$i) - final2) gt 0.5*lsb) and (time gt 80n) and (time lt 128n)
  let late1 = vecmax(off1*(time - 22n))
  let late2 = vecmax(off2*(time - 82n))
  if late1 > boundary_settle_ns*1e-9
    let boundary_settle_ns = late1*1e9
  end
  if late2 > boundary_settle_ns*1e-9
    let boundary_settle_ns = late2*1e9
  end
end

print tap_error_lsb switch_ratio ladder_power_mw boundary_settle_ns
.endc
.end
