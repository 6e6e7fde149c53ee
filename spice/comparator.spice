.subckt comparator x az out vbn vdd vss

* INPUT CAPACITORS
* 0.5 pF keeps kT/C near 0.12 LSB rms; top plate on the floating gate side
XCIN g1 x sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
* reference side matches the signal side, so switch charge cancels in the pair
XCREF g2 vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* STAGE 1
* 20 uA tail, because the auto-zero must return 0.4 pC from a 1024 LSB row-to-row step within 125 ns
XM0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* lvt pair for headroom; at ss_cold d1 sits at 0.64 V and the tail still ends in triode
XM1 d1 g1 tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 d2 g2 tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* short loads hold the stage gain near 20, so its pole stays under about 10 ns
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Auto-zero uses nMOS switches only, since a pMOS half injected three times the charge and
* left 1.2 LSB of offset. The switches and their dummies sit in a p-well on the tail, over a deep
* n-well on vdd. Against vss the body effect left a 3 um switch almost off at 105 C, where d1 is
* high, and the sampling error after a black row was 0.3 LSB at ss_hot.
XMZ1 g1 az d1 tail sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMZ2 g2 az d2 tail sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Dummies of 0.3 of the switch, not half, because the tail is near triode at ss_cold and turns
* the common-mode step into offset there; half-size dummies left 0.2 LSB late at ss_cold.
XMD1 g1 azb g1 tail sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMD2 g2 azb g2 tail sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMAZP azb az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMAZN azb az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STAGE 2
* 100 fF coupling halves the step that the stage 2 switch charge makes at g5, the main offset at ff_cold
XC2 g5 d2 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* standard-threshold pMOS, because lvt leaked enough at ff_hot to hold stage 3 mid-rail
XM5 d5 g5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 d5 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Stage 2 has no partner to cancel its switch charge, so a half-size dummy takes it back;
* without it the trip point sat 0.6 LSB late at tt.
XMZ3 g5 az d5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD3 g5 azb g5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STAGE 3
* replica of stage 2, so its trip point is the level stage 2 auto-zeroes to
XM7 d7 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 d7 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OUTPUT
XM9P o1 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM9N o1 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM10P out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XM10N out o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* WIRE LOAD ESTIMATES
C1 g1 vss 3f
C2 g2 vss 3f
C3 d2 vss 2f
C4 g5 vss 2f
C5 out vss 2f
* p-well of the auto-zero switches over the deep n-well
C6 tail vdd 21f
.ends
