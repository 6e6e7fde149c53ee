.subckt ramp_buffer_n in out ibias vdd vss

* BIAS
* 10 uA pushed in by the bias cell. Every L = 1 nMOS on ibias and ng runs at 0.31 uA/sq.
xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* tail gate filter, 100 kohm and 3.2 pF
xrng ibias ng vss sky130_fd_pr__res_high_po w=0.35 l=100
xcng ng vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* references for the source and cascode gates, 10 uA each
xmnf1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmnf2 pc ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* source diode, 1/4 of a fold source, 1.7 uA/sq
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* source gate filter, 50 kohm and 0.8 pF
xrpb pb pg vss sky130_fd_pr__res_high_po w=0.35 l=50
xcpb pg vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 10 uA into the mirror cascode diode and into the output sink diode
xmpn nc pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmpq nd pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* Each cascode gate is a diode at its cascode's density lifted by 10 uA times R. The fold nodes
* sit 0.28 to 0.42 V below vdd and the mirror drains 0.23 to 0.36 V above vss over the corners,
* degeneration included.
* 0.5 uA/sq as m5, lvt so that pc stays clear of vss at ss_cold
xmpc pc pc sp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 36 kohm
xrpc vdd sp vss sky130_fd_pr__res_high_po w=0.69 l=75
xcsp sp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 0.625 uA/sq as m7
xmnc nc nc sn vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 32 kohm, which covers the 0.1 V on the mirror degeneration
xrnc sn vss vss sky130_fd_pr__res_high_po w=0.69 l=66
xcsn sn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* INPUT PAIR
* 40 uA tail on the filtered gate. At in = 0.775 V and ss_cold it keeps 0.23 V of VDS.
xmtail tail ng vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
* 20 uA each. Gate area stays at 100 um2 to keep the kick into the ladder output small.
xm1 f1 out tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xm2 f2 in tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* FOLDED BRANCHES
* The 40 uA sources match the tail, so that f1 holds when the falling return steers the whole
* tail into m1, and o1 then slews on 40 uA.
xm3 f1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=4 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xm4 f2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=4 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
* 20 uA cascodes
xm5 d pc f1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm6 o1 pc f2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* low-voltage cascode mirror
xm7 d nc x1 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm8 o1 nc x2 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* 5.2 kohm in each source halves the mirror's share of the line noise
xm9 x1 d s9 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xrs9 s9 vss vss sky130_fd_pr__res_high_po w=0.69 l=10
xm10 x2 d s10 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xrs10 s10 vss vss sky130_fd_pr__res_high_po w=0.69 l=10

* OUTPUT STAGE
* 110 uA, L = 0.5 for a high second pole
xmo out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
* The sink has its own diode at 10 uA/sq, for low gm and a small Cgd, and a 50 kohm, 3.2 pF
* gate filter, so that the kick from the 0.25 V return stays under 1 mV.
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrnd nd ng2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xcnd ng2 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* 10 diode units, sized for 110 uA at tt
xmos out ng2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* COMPENSATION
* Miller, 6.3 pF with 1.1 kohm, about 11 MHz of loop bandwidth
xrz o1 z vss sky130_fd_pr__res_high_po w=1.41 l=3.5
xcc z out sky130_fd_pr__cap_mim_m3_1 w=56 l=56

* WIRING ESTIMATES
cwf1 f1 vss 10f
cwf2 f2 vss 10f
cwd d vss 10f
cwtail tail vss 10f
cwo1 o1 vss 10f
.ends ramp_buffer_n
