* hulref_bias: degenerated pass device, PTAT copies and amplifier biases
.subckt hulref_bias vdd vss gate top vbp vbpc vbn vbnc sense

* pass device, 5 uA into the core
XRp1 vdd rp1 vss sky130_fd_pr__res_high_po W=0.35 L=54  ; unit of every degeneration string, 51 kohm
XRp2 rp1 sp vss sky130_fd_pr__res_high_po W=0.35 L=54
XMpass top gate sp vdd sky130_fd_pr__pfet_g5v0d10v5 W=30 L=6 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; long for output resistance, which sets the supply rejection at slow_cold

* copy for vbn, 2 uA
XRn1 vdd rn1 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRn2 rn1 rn2 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRn3 rn2 rn3 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRn4 rn3 rn4 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRn5 rn4 rn5 vss sky130_fd_pr__res_high_po W=0.35 L=54
XMcn vbn gate rn5 vdd sky130_fd_pr__pfet_g5v0d10v5 W=12 L=6 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 2/5 of the pass device, 5/2 of its resistor
XMdn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy for vbnc, 2 uA
XRnc1 vdd rnc1 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRnc2 rnc1 rnc2 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRnc3 rnc2 rnc3 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRnc4 rnc3 rnc4 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRnc5 rnc4 rnc5 vss sky130_fd_pr__res_high_po W=0.35 L=54
XMcnc vbnc gate rnc5 vdd sky130_fd_pr__pfet_g5v0d10v5 W=12 L=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMdnc vbnc vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; weak diode puts vbnc 0.25 V above vbn for the cascodes

* PMOS biases from vbn
XMsp vbp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMspc vbpc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; weak diode puts vbpc low enough for the weak mirror

* sense copy for the start-up, 1 uA
XRs01 vdd rs1 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRs02 rs1 rs2 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRs03 rs2 rs3 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRs04 rs3 rs4 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRs05 rs4 rs5 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRs06 rs5 rs6 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRs07 rs6 rs7 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRs08 rs7 rs8 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRs09 rs8 rs9 vss sky130_fd_pr__res_high_po W=0.35 L=54
XRs10 rs9 rs10 vss sky130_fd_pr__res_high_po W=0.35 L=54
XMsense sense gate rs10 vdd sky130_fd_pr__pfet_g5v0d10v5 W=6 L=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire load estimate
Cw_gate gate vss 20f
Cw_top top vss 20f
Cw_vbn vbn vss 10f
Cw_vbnc vbnc vss 10f
Cw_vbp vbp vss 10f
Cw_vbpc vbpc vss 10f

.ends hulref_bias
