* hulref_bias: degenerated pass device, PTAT copies and amplifier biases
.subckt hulref_bias vdd vss en gate top vbp vbpc vbn vbnc sense

* The pass device and its copies each sit in their own well tied to their source, and are wide for
* their current. The length of their degeneration unit sets the pass gate's level: at 3.0 V and
* 85 C the gate sits at 1.38 V or more, 0.34 V above the source of the amplifier's NMOS output
* cascode, and at 3.6 V at most 2.06 V, 0.54 V below the PMOS cascode's source (extracted
* operating points). Shorter units make ngspice's dynamic gmin stepping fail on the whole circuit
* (doc/failures.rst, "Amplifier output cascode out of saturation at 3.0 V and 85 C").

* pass device, 5 uA into the core
XRp1 vdd rp1 vss sky130_fd_pr__res_high_po W=0.35 L=40  ; unit of every copy's degeneration, 41 kohm, its length set as above
XRp2 rp1 sp vss sky130_fd_pr__res_high_po W=0.35 L=40
XMpass top gate sp sp sky130_fd_pr__pfet_g5v0d10v5 W=60 L=6 ad=17.4 as=17.4 pd=120.58 ps=120.58  ; long for output resistance, which sets the supply rejection at slow_cold

* copy for vbn, 2 uA
XRn1 vdd rn1 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRn2 rn1 rn2 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRn3 rn2 rn3 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRn4 rn3 rn4 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRn5 rn4 rn5 vss sky130_fd_pr__res_high_po W=0.35 L=40
XMcn vbn gate rn5 rn5 sky130_fd_pr__pfet_g5v0d10v5 W=24 L=6 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; 2/5 of the pass device, 5/2 of its resistor

* vbn diode, built as the folding sinks
XMdn vbn vbn dn vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRdn_1 dn dn_1 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRdn_2 dn_1 dn_2 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRdn_3 dn_2 dn_3 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRdn_4 dn_3 dn_4 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRdn_5 dn_4 dn_5 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRdn_6 dn_5 vss vss sky130_fd_pr__res_high_po W=1.41 L=240

* copy for the PMOS biases, 2 uA
XRm1 vdd rm1 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRm2 rm1 rm2 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRm3 rm2 rm3 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRm4 rm3 rm4 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRm5 rm4 rm5 vss sky130_fd_pr__res_high_po W=0.35 L=40
XMcm vbm gate rm5 rm5 sky130_fd_pr__pfet_g5v0d10v5 W=24 L=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMdm vbm vbm vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; plain diode, since copies of the degenerated vbn would carry several times their current

* PMOS biases
XMsp vbp vbm vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMspc vbpc vbm vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdpc vbpc vbpc dpc vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; weak diode puts vbpc low enough for the mirror below its degeneration
XRdpc_1 vdd dpc_1 vss sky130_fd_pr__res_high_po W=1.41 L=240  ; half the mirror's degeneration at twice its current
XRdpc_2 dpc_1 dpc_2 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRdpc_3 dpc_2 dpc_3 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRdpc_4 dpc_3 dpc vss sky130_fd_pr__res_high_po W=1.41 L=240

* vbnc diode, 2 uA from a vbp copy
XMcnc vbnc vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; undegenerated, since vbnc reaches 2.2 V at 85 C, too near a degenerated copy's source at 3.0 V
XMdnc vbnc vbnc dnc vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; weak diode puts the sink drains about 0.2 V above their degeneration
XRdnc_1 dnc dnc_1 vss sky130_fd_pr__res_high_po W=1.41 L=240  ; same string as the sinks, so the sink drains track it
XRdnc_2 dnc_1 dnc_2 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRdnc_3 dnc_2 dnc_3 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRdnc_4 dnc_3 dnc_4 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRdnc_5 dnc_4 dnc_5 vss sky130_fd_pr__res_high_po W=1.41 L=240
XRdnc_6 dnc_5 vss vss sky130_fd_pr__res_high_po W=1.41 L=240

* sense copy for the start-up, 1 uA
XRs01 vdd rs1 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRs02 rs1 rs2 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRs03 rs2 rs3 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRs04 rs3 rs4 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRs05 rs4 rs5 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRs06 rs5 rs6 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRs07 rs6 rs7 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRs08 rs7 rs8 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRs09 rs8 rs9 vss sky130_fd_pr__res_high_po W=0.35 L=40
XRs10 rs9 rs10 vss sky130_fd_pr__res_high_po W=0.35 L=40
XMsense sense gate rs10 rs10 sky130_fd_pr__pfet_g5v0d10v5 W=12 L=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* power-down
* With en low the pass gate and the PMOS biases go to vdd and the NMOS biases to vss, so every copy and the amplifier stop.
XMenp enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMog gate en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; off-leakage 1.8 pA at fast_hot, pd bench
XMop vbp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMopc vbpc en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMon vbn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; off-leakage 15 pA at fast_hot, pd bench
XMonc vbnc enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hulref_bias
