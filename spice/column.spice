.subckt column vin line0 line1 line2 line3 samp sel0 sel1 sel2 sel3 az out vbn vddc vddd vss

* PHASE DRIVERS
XDsamp samp vss vss vddd vddd sampd sky130_fd_sc_hd__buf_2
XDsel0 sel0 vss vss vddd vddd sel0d sky130_fd_sc_hd__buf_2
XDsel1 sel1 vss vss vddd vddd sel1d sky130_fd_sc_hd__buf_2
XDsel2 sel2 vss vss vddd vddd sel2d sky130_fd_sc_hd__buf_2
XDsel3 sel3 vss vss vddd vddd sel3d sky130_fd_sc_hd__buf_2
XDaz az vss vss vddd vddd azd sky130_fd_sc_hd__buf_2

* SWITCHES AND COMPARATOR
XSELECT vin x line0 line1 line2 line3 sampd sel0d sel1d sel2d sel3d vddc vss ramp_select
XCOMPARATOR x azd out vbn vddc vss comparator
.ends column
