.subckt ramp_buffer_n in out ibias vdd vss

* BIAS
* 10 uA pushed in by the bias cell, 0.625 uA/sq
xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmnf1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmnf2 pc ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* source reference, 1/4 of a fold source
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmpf nc pb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* Each cascode gate is a diode at its cascode's density lifted by 10 uA times R. The fold nodes
* then sit 0.19 V below vdd and the mirror drains 0.3 V above vss, at every corner.
* half of m5, 0.5 uA/sq
xmpc pc pc sp vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 18.6 kohm
xrpc vdd sp vss sky130_fd_pr__res_high_po w=0.69 l=38
* bypass, so that kicks on pc see only the diode
xcsp sp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* half of m7, 1.25 uA/sq
xmnc nc nc sc vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 29 kohm
xrnc sc vss vss sky130_fd_pr__res_high_po w=0.69 l=60
* bypass, so that kicks on nc see only the diode
xcsc sc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* INPUT PAIR
* 40 uA tail. At in = 0.775 V and ss_cold it keeps 0.23 V of VDS.
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* 20 uA each at 0.05 uA/sq. The nMOS pair has more gm/Id than the pMOS one, so it needs less
* current for the same 20 MHz. VGS is 0.54 V at ss_cold. Gate area stays at 100 um2 to
* keep the kick into the ladder output small.
xm1 f1 in tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xm2 f2 out tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* FOLDED BRANCHES
* 40 uA sources, 0.31 uA/sq, saturated at 0.19 V. L = 2 for output resistance.
xm3 f1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9
xm4 f2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9
* 20 uA cascodes, 0.5 uA/sq. They keep 0.23 V of VSD at out = 1.225 V and ss_cold.
xm5 d pc f1 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm6 out pc f2 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* low-voltage cascode mirror, 1.25 uA/sq, 0.3 V on m9 and m10
xm7 d nc x1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm8 out nc x2 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm9 x1 d vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm10 x2 d vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* WIRING ESTIMATES
cwf1 f1 vss 10f
cwf2 f2 vss 10f
cwd d vss 10f
cwtail tail vss 10f
.ends ramp_buffer_n
