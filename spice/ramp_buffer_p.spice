.subckt ramp_buffer_p in out ibias vdd vss

* BIAS
* 10 uA drawn by the bias cell. Every pMOS on this gate runs at 0.625 uA/sq.
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmpf1 nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmpf2 nc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* sink reference, 1/5 of a sink
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmnp pc nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Each cascode gate is a diode at its cascode's density lifted by 10 uA times R. The fold nodes
* then sit 0.19 V above vss and the mirror drains 0.3 V below vdd, at every corner.
* half of m5, 0.5 uA/sq
xmnc nc nc sc vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 18.6 kohm
xrnc sc vss vss sky130_fd_pr__res_high_po w=0.69 l=38
* bypass, so that kicks on nc see only the diode
xcsc sc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* half of m7, 1.25 uA/sq
xmpc pc pc sp vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 29 kohm
xrpc vdd sp vss sky130_fd_pr__res_high_po w=0.69 l=60
* bypass, so that kicks on pc see only the diode
xcsp sp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* INPUT PAIR
* 60 uA tail, saturated on 0.23 V of VSD
xmtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
* 30 uA each at 0.05 uA/sq in weak inversion, wells on tail. |VGS| is 0.57 V at ss_cold and
* in = 0.825 V, leaving 0.23 V for the tail. Gate area stays at 150 um2 because a larger pair
* couples its drain swing back into the 24 kohm ladder output and slows the settling tail.
* Threshold mismatch is about 0.9 mV sigma a device.
xm1 f1 in tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38
xm2 f2 out tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38

* FOLDED BRANCHES
* 50 uA sinks, 0.625 uA/sq, saturated at 0.19 V. L = 2 for output resistance.
xm3 f1 nb vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
xm4 f2 nb vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
* 20 uA cascodes, 0.5 uA/sq. They keep 0.2 V of VDS at out = 0.375 V and ss_cold.
xm5 d nc f1 vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm6 out nc f2 vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* low-voltage cascode mirror, 1.25 uA/sq, 0.3 V on m9 and m10
xm7 d pc x1 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm8 out pc x2 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm9 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm10 x2 d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* WIRING ESTIMATES
cwf1 f1 vss 10f
cwf2 f2 vss 10f
cwd d vss 10f
cwtail tail vss 10f
.ends ramp_buffer_p
