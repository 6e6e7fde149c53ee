.subckt ramp_buffer_p in out ibias vdd vss

* BIAS
* 10 uA drawn by the bias cell. Every L = 1 pMOS on ibias and pg runs at 0.31 uA/sq.
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* 100 kohm and 0.8 pF, so that the diode and bias cell noise stays off the references
xrpg ibias pg vss sky130_fd_pr__res_high_po w=0.35 l=100
xcpg pg vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmpf1 nb pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmpf2 nc pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* sink diode, 1/5 of a sink, 3.3 uA/sq
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* sink gate filter, 100 kohm and 0.8 pF
xrnb nb ng vss sky130_fd_pr__res_high_po w=0.35 l=100
xcnb ng vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 10 uA into the mirror cascode diode and into the output source diode
xmnp pc nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmnq pd nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Each cascode gate is a diode at its cascode's density lifted by 10 uA times R. The fold nodes
* sit 0.22 to 0.34 V above vss and the mirror drains 0.17 to 0.26 V below vdd over the corners.
* 0.5 uA/sq as m5
xmnc nc nc sc vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 29 kohm
xrnc sc vss vss sky130_fd_pr__res_high_po w=0.69 l=60
xcsc sc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 0.625 uA/sq as m7. The lvt cascodes keep pc above 0.6 V at ss_cold, where a standard pMOS
* left the reference sink in triode.
xmpc pc pc sp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 22 kohm
xrpc vdd sp vss sky130_fd_pr__res_high_po w=0.69 l=45
xcsp sp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* INPUT PAIR
* 60 uA tail on the unfiltered gate. It keeps 0.15 V of VSD (VDSAT 0.086 V) at in = 0.825 V
* and ss_cold. A tail on pg took kicks from the tail swing into the slow filter.
xmtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=1 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54
* 30 uA each, wells on tail. L = 0.65 holds the pair's output resistance at ff_hot, where it
* keeps only 0.34 V of VSD at in = 0.375 V and sets the common-mode rejection of the loop. The
* gate area stays near 100 um2 because the tail swing at the end of slewing couples through
* Cgs into the 24 kohm ladder output.
xm1 f1 out tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=0.65 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48
xm2 f2 in tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=0.65 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48

* FOLDED BRANCHES
* 50 uA sinks, long and at high density for low gm
xm3 f1 ng vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm4 f2 ng vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* 20 uA cascodes. The return slews o1 at twice this current into the Miller capacitor: at 10 uA
* the extracted buffer still slewed 80 ns after a 320 LSB return at ff, 105 C, 1.62 V.
xm5 d nc f1 vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm6 o1 nc f2 vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* low-voltage cascode mirror
xm7 d pc x1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm8 o1 pc x2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm9 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xm10 x2 d vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* When the falling return steers the whole tail into f2, the 10 uA that m4 cannot sink would
* lift f2 until m2 left saturation. These diodes pass it to f1 and on through the mirror to o1.
* They carry nothing while f1 and f2 sit together.
xmk1 f2 f2 f1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmk2 f1 f1 f2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* OUTPUT STAGE
* 150 uA, 2.3 uA/sq. It keeps the fold cascodes clear of the output swing.
xmo out o1 vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* The source has its own diode at 2.5 uA/sq and a filtered gate. At this density its gm, and
* so its noise, is lower than on pg, and its smaller Cgd kicks the filter less.
xmpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrpd pd pg2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcpd pg2 vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 16 diode units, sized for 150 uA at tt
xmos out pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22

* COMPENSATION
* Miller, 6.3 pF with 0.85 kohm, about 10 MHz of loop bandwidth
xrz o1 z vss sky130_fd_pr__res_high_po w=1.41 l=2.5
xcc z out sky130_fd_pr__cap_mim_m3_1 w=56 l=56
* 1.6 pF on the output lowers the output stage's noise on the line by about 15 %
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

.ends ramp_buffer_p
