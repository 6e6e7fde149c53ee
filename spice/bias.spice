.subckt bias iref ib0 ib1 ib2 ib3 vbn vdd vss

* REFERENCE
* 10 uA from the bench into iref. L = 2 on every mirror because the outputs sit at other
* drain voltages than their diodes.
xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* PMOS-INPUT BUFFERS
* sink 10 uA each from the buffer's own pMOS diode
xmnib0 ib0 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmnib1 ib1 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* PMOS REFERENCE
xmnp pref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmp0 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* NMOS-INPUT BUFFERS
* source 10 uA each into the buffer's own nMOS diode
xmpib2 ib2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmpib3 ib3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* COMPARATOR BIAS
* 10 uA into a 10 um by 1 um diode, so a comparator device of the same L carries 1 uA per um
xmpvbn vbn pref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmnvbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* WIRING ESTIMATES
* bias lines run the length of the generator
cwib0 ib0 vss 50f
cwib1 ib1 vss 50f
cwib2 ib2 vss 50f
cwib3 ib3 vss 50f
cwvbn vbn vss 200f
.ends bias
