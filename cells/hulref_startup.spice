* hulref_startup: pulls the pass gate down until the core conducts
.subckt hulref_startup vdd vss en sense gate vbn

* sense mirror
XMsd sense sense vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsm1 kick sense vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; four copies, so kick stays low at 3.6 V and -40 C, where the pull-up grows and the sense shrinks
XMsm2 kick sense vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsm3 kick sense vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsm4 kick sense vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weak pull-up on kick
XMu1 u1 enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; four in series give about 0.4 uA, so kick falls once the sense passes about 0.1 uA; the first is cut in power-down
XMu2 u2 vss u1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMu3 u3 vss u2 vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMu4 kick vss u3 vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* kick inverter
XMip kickb kick vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin kickb kick vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
* kick is held low while en is low, so the start-up neither fights the gate pull-up nor draws its pull-up current, and it starts again from there when en rises.
XMenp enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMok kick enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick devices
XMkg gate kick vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; long so the pull-down stays near 10 uA
XMkb vbn kickb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends hulref_startup
