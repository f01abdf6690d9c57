* hulref_buffer, extracted by Magic
.subckt hulref_buffer vdd vss en inp inn out vbp range_sel
X0 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
X6 csw range_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X10 rz1 o1 vss sky130_fd_pr__res_high_po_1p41 l=24.06
X17 comp out sky130_fd_pr__cap_mim_m3_1 l=27.3 w=27.3
X42 enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X49 out enb vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=1
Cw3 comp out 2.7338e-13
.ends

* hulref_range
.subckt hulref_range vdd vss out fb range_sel
XMfn out range_b fb vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5  ; out gate
XMfp out range_sel fb vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XMmn mid range_sel fb vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XMmx mid range_sel fb vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
.ends hulref_range

* hulref_bias, extracted by Magic
.subckt hulref_bias vdd vss en gate top vbp vbpc vbn vbnc sense
X1 top gate sp sp sky130_fd_pr__pfet_g5v0d10v5 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=6
X11 enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X28 vbp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X29 vbn vbn dn vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=16
X42 gate en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X52 vbnc enb vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X55 vbn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X62 sp gate top sp sky130_fd_pr__pfet_g5v0d10v5 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=6
X65 rp1 sp vss sky130_fd_pr__res_high_po_0p35 l=54
.ends
