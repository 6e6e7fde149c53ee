.subckt fine_ladder_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 out vss top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10

* OUTER SWITCHES
* Body on vss. Width is set by T18 at ss_cold, where VGS is 0.795 V with 0.825 V of VSB.
* bottom bus
xmb0 nb seg0 c0 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9 $ 140 ohm at T18 and ss_cold, 0.089 Ru
xmb1 nb seg1 c1 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmb2 nb seg2 c2 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmb3 nb seg3 c3 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmb4 nb seg4 c4 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmb5 nb seg5 c5 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmb6 nb seg6 c6 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmb7 nb seg7 c7 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmb8 nb seg8 c8 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmb9 nb seg9 c9 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
* top bus, one switch on each coarse tap. The top bus sits on the bottom tap of the
* segment while tap 0 is read, so the ladder carries no current and every node is at that tap.
xmt0 nt top0 c0 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmt1 nt top1 c1 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmt2 nt top2 c2 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmt3 nt top3 c3 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmt4 nt top4 c4 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmt5 nt top5 c5 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmt6 nt top6 c6 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmt7 nt top7 c7 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmt8 nt top8 c8 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmt9 nt top9 c9 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
xmt10 nt top10 c10 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9

* OUTER UNITS
* Shortened by the mid-range switch resistance, so switch plus unit is one Ru.
xrb nb f1 vss sky130_fd_pr__res_high_po w=1.41 l=6.73 $ Ru less 60 ohm
xrt f31 nt vss sky130_fd_pr__res_high_po w=1.41 l=6.73

* INNER UNITS
xr1 f1 f2 vss sky130_fd_pr__res_high_po w=1.41 l=7.0 $ 1.89 kohm, 15 coarse segments
xr2 f2 f3 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr3 f3 f4 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr4 f4 f5 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr5 f5 f6 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr6 f6 f7 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr7 f7 f8 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr8 f8 f9 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr9 f9 f10 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr10 f10 f11 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr11 f11 f12 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr12 f12 f13 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr13 f13 f14 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr14 f14 f15 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr15 f15 f16 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr16 f16 f17 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr17 f17 f18 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr18 f18 f19 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr19 f19 f20 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr20 f20 f21 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr21 f21 f22 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr22 f22 f23 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr23 f23 f24 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr24 f24 f25 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr25 f25 f26 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr26 f26 f27 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr27 f27 f28 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr28 f28 f29 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr29 f29 f30 vss sky130_fd_pr__res_high_po w=1.41 l=7.0
xr30 f30 f31 vss sky130_fd_pr__res_high_po w=1.41 l=7.0

* TAP SWITCHES
xmp0 out tap0 f31 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on f31 beside tap 31, so that their charge cancels
xmp1 out tap1 f1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 kohm at T18 and ss_cold
xmp2 out tap2 f2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 out tap3 f3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4 out tap4 f4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5 out tap5 f5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6 out tap6 f6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp7 out tap7 f7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp8 out tap8 f8 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp9 out tap9 f9 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp10 out tap10 f10 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp11 out tap11 f11 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp12 out tap12 f12 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp13 out tap13 f13 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp14 out tap14 f14 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp15 out tap15 f15 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp16 out tap16 f16 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp17 out tap17 f17 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp18 out tap18 f18 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp19 out tap19 f19 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp20 out tap20 f20 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp21 out tap21 f21 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp22 out tap22 f22 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp23 out tap23 f23 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp24 out tap24 f24 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp25 out tap25 f25 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp26 out tap26 f26 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp27 out tap27 f27 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp28 out tap28 f28 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp29 out tap29 f29 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp30 out tap30 f30 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp31 out tap31 f31 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends fine_ladder_n
