.subckt cal_ref t9 t10 t17 t18 t25 t26 ov0 ov1 ov2 e0 e1 e2 e3 e4 e5 e6 e7 out vdd vss ov2b e0b e1b e2b e3b e4b e5b e6b e7b

* STRINGS
* 32 units of 685 ohm across each segment move the coarse taps by about 0.14 LSB, and the mid node
* sees 5.6 kohm. Units of 1.4 kohm gave 18 ns into the real test column at ss_hot.
* above T9
xra0_0 t9 a0_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.87 $ 685 ohm
xra0_1 a0_1 a0_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra0_2 a0_2 a0_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra0_3 a0_3 a0_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra0_4 a0_4 a0_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra0_5 a0_5 a0_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra0_6 a0_6 a0_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra0_7 a0_7 a0_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra0_8 a0_8 a0_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra0_9 a0_9 a0_10 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra0_10 a0_10 a0_11 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra0_11 a0_11 a0_12 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra0_12 a0_12 a0_13 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra0_13 a0_13 a0_14 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra0_14 a0_14 a0_15 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra0_15 a0_15 d0_0 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrd0_0a d0_0 d0_1 vss sky130_fd_pr__res_high_po w=5.73 l=1.78 $ two in parallel make one eighth of a unit
xrd0_0b d0_0 d0_1 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd0_1a d0_1 d0_2 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd0_1b d0_1 d0_2 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd0_2a d0_2 d0_3 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd0_2b d0_2 d0_3 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd0_3a d0_3 d0_4 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd0_3b d0_3 d0_4 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd0_4a d0_4 d0_5 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd0_4b d0_4 d0_5 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd0_5a d0_5 d0_6 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd0_5b d0_5 d0_6 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd0_6a d0_6 d0_7 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd0_6b d0_6 d0_7 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd0_7a d0_7 d0_8 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd0_7b d0_7 d0_8 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrb0_0 d0_8 b0_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb0_1 b0_1 b0_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb0_2 b0_2 b0_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb0_3 b0_3 b0_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb0_4 b0_4 b0_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb0_5 b0_5 b0_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb0_6 b0_6 b0_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb0_7 b0_7 b0_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb0_8 b0_8 b0_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb0_9 b0_9 b0_10 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb0_10 b0_10 b0_11 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb0_11 b0_11 b0_12 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb0_12 b0_12 b0_13 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb0_13 b0_13 b0_14 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb0_14 b0_14 t10 vss sky130_fd_pr__res_high_po w=2.85 l=4.87

* above T17
xra1_0 t17 a1_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra1_1 a1_1 a1_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra1_2 a1_2 a1_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra1_3 a1_3 a1_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra1_4 a1_4 a1_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra1_5 a1_5 a1_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra1_6 a1_6 a1_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra1_7 a1_7 a1_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra1_8 a1_8 a1_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra1_9 a1_9 a1_10 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra1_10 a1_10 a1_11 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra1_11 a1_11 a1_12 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra1_12 a1_12 a1_13 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra1_13 a1_13 a1_14 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra1_14 a1_14 a1_15 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra1_15 a1_15 d1_0 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrd1_0a d1_0 d1_1 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd1_0b d1_0 d1_1 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd1_1a d1_1 d1_2 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd1_1b d1_1 d1_2 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd1_2a d1_2 d1_3 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd1_2b d1_2 d1_3 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd1_3a d1_3 d1_4 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd1_3b d1_3 d1_4 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd1_4a d1_4 d1_5 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd1_4b d1_4 d1_5 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd1_5a d1_5 d1_6 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd1_5b d1_5 d1_6 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd1_6a d1_6 d1_7 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd1_6b d1_6 d1_7 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd1_7a d1_7 d1_8 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd1_7b d1_7 d1_8 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrb1_0 d1_8 b1_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb1_1 b1_1 b1_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb1_2 b1_2 b1_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb1_3 b1_3 b1_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb1_4 b1_4 b1_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb1_5 b1_5 b1_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb1_6 b1_6 b1_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb1_7 b1_7 b1_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb1_8 b1_8 b1_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb1_9 b1_9 b1_10 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb1_10 b1_10 b1_11 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb1_11 b1_11 b1_12 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb1_12 b1_12 b1_13 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb1_13 b1_13 b1_14 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb1_14 b1_14 t18 vss sky130_fd_pr__res_high_po w=2.85 l=4.87

* above T25
xra2_0 t25 a2_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra2_1 a2_1 a2_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra2_2 a2_2 a2_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra2_3 a2_3 a2_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra2_4 a2_4 a2_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra2_5 a2_5 a2_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra2_6 a2_6 a2_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra2_7 a2_7 a2_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra2_8 a2_8 a2_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra2_9 a2_9 a2_10 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra2_10 a2_10 a2_11 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra2_11 a2_11 a2_12 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra2_12 a2_12 a2_13 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra2_13 a2_13 a2_14 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra2_14 a2_14 a2_15 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xra2_15 a2_15 d2_0 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrd2_0a d2_0 d2_1 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd2_0b d2_0 d2_1 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd2_1a d2_1 d2_2 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd2_1b d2_1 d2_2 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd2_2a d2_2 d2_3 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd2_2b d2_2 d2_3 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd2_3a d2_3 d2_4 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd2_3b d2_3 d2_4 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd2_4a d2_4 d2_5 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd2_4b d2_4 d2_5 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd2_5a d2_5 d2_6 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd2_5b d2_5 d2_6 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd2_6a d2_6 d2_7 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd2_6b d2_6 d2_7 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd2_7a d2_7 d2_8 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrd2_7b d2_7 d2_8 vss sky130_fd_pr__res_high_po w=5.73 l=1.78
xrb2_0 d2_8 b2_1 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb2_1 b2_1 b2_2 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb2_2 b2_2 b2_3 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb2_3 b2_3 b2_4 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb2_4 b2_4 b2_5 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb2_5 b2_5 b2_6 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb2_6 b2_6 b2_7 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb2_7 b2_7 b2_8 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb2_8 b2_8 b2_9 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb2_9 b2_9 b2_10 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb2_10 b2_10 b2_11 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb2_11 b2_11 b2_12 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb2_12 b2_12 b2_13 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb2_13 b2_13 b2_14 vss sky130_fd_pr__res_high_po w=2.85 l=4.87
xrb2_14 b2_14 t26 vss sky130_fd_pr__res_high_po w=2.85 l=4.87

* STEP SWITCHES
* nMOS near T9 and T17. Near T25 an nMOS has no overdrive at ss_cold, so pMOS are used with
* their well on t26, which sits above every node they pass.
xme0_0 g0 e0 d0_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.7 kohm at 0.61 V and ss_hot
xme0_1 g0 e1 d0_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme0_2 g0 e2 d0_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme0_3 g0 e3 d0_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme0_4 g0 e4 d0_4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme0_5 g0 e5 d0_5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme0_6 g0 e6 d0_6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme0_7 g0 e7 d0_7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme1_0 g1 e0 d1_0 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.8 kohm at 0.81 V and ss_cold, VGS 0.81 V
xme1_1 g1 e1 d1_1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xme1_2 g1 e2 d1_2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xme1_3 g1 e3 d1_3 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xme1_4 g1 e4 d1_4 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xme1_5 g1 e5 d1_5 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xme1_6 g1 e6 d1_6 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xme1_7 g1 e7 d1_7 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xme2_0 g2 e0b d2_0 t26 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.1 kohm at 1.01 V and ss_hot
xme2_1 g2 e1b d2_1 t26 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xme2_2 g2 e2b d2_2 t26 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xme2_3 g2 e3b d2_3 t26 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xme2_4 g2 e4b d2_4 t26 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xme2_5 g2 e5b d2_5 t26 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xme2_6 g2 e6b d2_6 t26 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xme2_7 g2 e7b d2_7 t26 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OVERLAP SWITCHES
xmov0 out ov0 g0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the step switch resistance
xmov1 out ov1 g1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmov2 out ov2b g2 t26 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* WIRE ESTIMATES
cg0 g0 vss 8f $ estimate, bus along eight step switches
cg1 g1 vss 8f
cg2 g2 vss 8f
cout out vss 10f
.ends cal_ref
