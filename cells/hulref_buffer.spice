* hulref_buffer: two-stage Miller reference buffer
.subckt hulref_buffer vdd vss en inp inn out vbp range_sel

* tail source, 6 uA
XMt1 tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; bias diode copies, 2 uA each
XMt2 tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt3 tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair in its own well
XMin1a d1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 80 um2 per side for offset
XMin1b d1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin2a o1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMin2b o1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load
XMl1 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; large, since its mismatch set most of the buffer offset
XMl2 o1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output stage
XMo01 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 12 mirror copies, matches the mirror VGS at 36 uA
XMo02 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo03 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo04 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo05 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo06 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo07 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo08 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo09 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo10 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo11 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMo12 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMp01 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 20 bias diode copies, 40 uA
XMp02 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp03 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp04 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp05 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp06 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp07 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp08 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp09 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp10 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp11 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp12 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp13 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp14 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp15 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp16 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp17 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp18 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp19 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp20 out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
XRz1 o1 rz1 vss sky130_fd_pr__res_high_po W=1.41 L=24.06  ; 17.5 kohm, well above 1/gm of the output stage for a left-half-plane zero
XRz2 rz1 rz2 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRz3 rz2 comp vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XCc1a comp out sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3  ; 6 pF in four units, always in
XCc1b comp out sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3
XCc1c comp out sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3
XCc1d comp out sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3
XCc2a csw out sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3  ; 6 pF in four units, 1.2 V range only
XCc2b csw out sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3
XCc2c csw out sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3
XCc2d csw out sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3

* range switch for Cc2
XMsn comp range_b csw vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsp comp range_sel csw vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsd csw range_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; parks the open plate at vss so Cc2 only loads out

* range_sel inverter
XMinvp range_b range_sel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn range_b range_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
XMenp enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoo out enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; off-leakage 15 pA at fast_hot in the 2.4 V range, pd bench

.ends hulref_buffer
