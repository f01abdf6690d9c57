* hulref_ota: chopped folded-cascode amplifier with its ripple filter
.subckt hulref_ota vdd vss tail d1 d2 sw swb gate vbp vbpc vbn vbnc

* tail source
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2 uA, copy of the vbp diode

* folding sinks
XMs1 d1 vbn s1 vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 2 uA, copy of the degenerated vbn diode, narrow since the chopped residual grew with the sinks' width
XMs2 d2 vbn s2 vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sink degeneration, 334 kohm each
XRs1_1 s1 s1_1 vss sky130_fd_pr__res_high_po W=1.41 L=240  ; 0.66 V at 27 C, which leaves the sinks about 1.2 mV sigma of the offset at VREF
XRs1_2 s1_1 s1_2 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRs1_3 s1_2 s1_3 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRs1_4 s1_3 s1_4 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRs1_5 s1_4 s1_5 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRs1_6 s1_5 vss vss sky130_fd_pr__res_high_po W=1.41 L=240
XRs2_1 s2 s2_1 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRs2_2 s2_1 s2_2 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRs2_3 s2_2 s2_3 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRs2_4 s2_3 s2_4 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRs2_5 s2_4 s2_5 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRs2_6 s2_5 vss vss sky130_fd_pr__res_high_po W=1.41 L=240

* output chopper, NMOS side
* sw and swb cross halfway through the input chopper's gap, so the cascode sources are never shorted for long.
XMcn1 d1 sw n1 vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcn2 d2 sw n2 vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcn3 d1 swb n2 vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcn4 d2 swb n1 vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascodes
XMnc1 x vbnc n1 vss sky130_fd_pr__nfet_g5v0d10v5 W=32 L=8 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; W/L 4 for headroom at 3.0 V and 85 C
XMnc2 out vbnc n2 vss sky130_fd_pr__nfet_g5v0d10v5 W=32 L=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* PMOS mirror
XMm1 p1 x m1 m1 sky130_fd_pr__pfet_g5v0d10v5 W=32 L=16 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; own well on its source, so x stays near the output level above the degeneration
XMm2 p2 x m2 m2 sky130_fd_pr__pfet_g5v0d10v5 W=32 L=16 ad=9.28 as=9.28 pd=64.58 ps=64.58

* mirror degeneration, 445 kohm each
XRm1_1 vdd m1_1 vss sky130_fd_pr__res_high_po W=1.41 L=240  ; 0.42 V at 27 C, same unit as the sinks
XRm1_2 m1_1 m1_2 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRm1_3 m1_2 m1_3 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRm1_4 m1_3 m1_4 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRm1_5 m1_4 m1_5 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRm1_6 m1_5 m1_6 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRm1_7 m1_6 m1_7 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRm1_8 m1_7 m1 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRm2_1 vdd m2_1 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRm2_2 m2_1 m2_2 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRm2_3 m2_2 m2_3 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRm2_4 m2_3 m2_4 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRm2_5 m2_4 m2_5 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRm2_6 m2_5 m2_6 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRm2_7 m2_6 m2_7 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRm2_8 m2_7 m2 vss sky130_fd_pr__res_high_po W=1.41 L=240

* output chopper, PMOS side
XMcp1 p1 swb c1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp2 p2 swb c2 vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp3 p1 sw c2 vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp4 p2 sw c1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascodes
XMpc1 x vbpc c1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMpc2 out vbpc c2 vdd sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* compensation, to vdd so the pass gate follows the supply
XCc1 out vdd sky130_fd_pr__cap_mim_m3_1 W=25 L=25  ; 5 pF in four units (the kit draws a MIM up to 30 um a side), the filter capacitor adds to it below the filter pole
XCc2 out vdd sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCc3 out vdd sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCc4 out vdd sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* ripple filter
XRf1 out rf1 vss sky130_fd_pr__res_high_po W=0.35 L=108  ; narrowest drawable width keeps 1 Mohm short
XRf2 rf1 rf2 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRf3 rf2 rf3 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRf4 rf3 rf4 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRf5 rf4 rf5 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRf6 rf5 rf6 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRf7 rf6 rf7 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRf8 rf7 rf8 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRf9 rf8 rf9 vss sky130_fd_pr__res_high_po W=0.35 L=108
XRf10 rf9 gate vss sky130_fd_pr__res_high_po W=0.35 L=108
XCf1 gate vdd sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3  ; 10 pF in nine units, pole near 16 kHz, three times the loop crossing
XCf2 gate vdd sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCf3 gate vdd sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCf4 gate vdd sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCf5 gate vdd sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCf6 gate vdd sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCf7 gate vdd sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCf8 gate vdd sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3
XCf9 gate vdd sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3

.ends hulref_ota
