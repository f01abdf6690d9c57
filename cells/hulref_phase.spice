* hulref_phase: non-overlapping phases for the input chopper, crossing drive for the output chopper
.subckt hulref_phase vdd vss clk en clkdiv ph1 ph2 sw swb

* Schmitt trigger input, gated by en
XMsn0 sn0 en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; wide so the trip point barely moves
XMsn1 sn clk sn0 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; long to keep the crowbar current low on slow edges
XMsn2 s clk sn vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsn3 vdd s sn vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsp1 sp clk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsp2 s clk sp vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsp3 vss s sp vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsp0 s en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsc1 sn0 en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; inner nodes held at vdd in power-down, so clk only meets fixed nodes
XMsc2 sn en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsc3 sp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* divider clear while en or clkdiv is low
XMr1n clr en rm vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2n rm clkdiv vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1p clr en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2p clr clkdiv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr3n run clr vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMr3p run clr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr4n clkdivb clkdiv vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMr4p clkdivb clkdiv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider clock
XMkn ck s vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMkp ck s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider master, open while clk is low
XMm1n dqb s dm1 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMm1p dqb ck dm1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMm2n dm2 dm1 dmm vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMm3n dmm run vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMm2p dm2 dm1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMm3p dm2 run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMm4n dmf dm2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMm4p dmf dm2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMm5n dmf ck dm1 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMm5p dmf s dm1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider slave, open while clk is high
XMn1n dm2 ck dn1 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn1p dm2 s dn1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2n dq dn1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn3n dq clr vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn2p dnm dn1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn3p dq clr dnm vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn4n dqb dq vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn4p dqb dq vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn5n dqb s dn1 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMn5p dqb ck dn1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock select
* An AOI22 takes the place of the input inverter, so the normal path stays one gate long. Its
* stacks are twice the inverter's width, with the select devices of the normal path next to the rails.
XMx1n c s xa vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx2n xa clkdivb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx3n c dqb xb vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx4n xb clkdiv vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx1p c s xc vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMx2p c clkdivb xc vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMx3p xc dqb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMx4p xc clkdiv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* true and complement clock
XMan c vdd a vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; pass gate matches the delay of the inverter below
XMap c vss a vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbbn b c vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbbp b c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 NAND, en holds ph1 low
XMg1n1 x1 a g1m vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1n2 g1m f2 g1e vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1n3 g1e en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; wide so the gap barely moves
XMg1p1 x1 a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1p2 x1 f2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1p3 x1 en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 NAND, en holds ph2 low
XMg2n1 x2 b g2m vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2n2 g2m f1 g2e vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2n3 g2e en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg2p1 x2 b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2p2 x2 f1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2p3 x2 en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 split
XMt1n x1 vdd t1 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; pass gate against the inverter so ph1 and ph1b switch together
XMt1p x1 vss t1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n u1 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi1p u1 x1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 split
XMt2n x2 vdd t2 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt2p x2 vss t2 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n u2 x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi2p u2 x2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output drivers
XMd1n ph1 t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1p ph1 t1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd1bn ph1b u1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1bp ph1b u1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2n ph2 t2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2p ph2 t2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2bn ph2b u2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2bp ph2b u2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 1 feedback delay
XMe1n1 e1a ph1b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; tapped after the driver so the gap covers the driver delay, L=10 sets about 30 ns
XMe1p1 e1a ph1b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe1n2 e1b e1a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe1p2 e1b e1a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe1n3 e1c e1b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe1p3 e1c e1b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe1n4 f1 e1c vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe1p4 f1 e1c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 feedback delay
XMe2n1 e2a ph2b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe2p1 e2a ph2b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2n2 e2b e2a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe2p2 e2b e2a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2n3 e2c e2b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe2p3 e2c e2b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2n4 f2 e2c vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMe2p4 f2 e2c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output chopper delay
* Half the pull-down of the e1a stage into a similar gate load puts the fall of k1 and k2 near the middle of the gap.
XMk1n k1 ph1b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMk1p k1 ph1b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk1c vss k1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk2n k2 ph2b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMk2p k2 ph2b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk2c vss k2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output chopper set and reset
XMsr1 sr1 b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsr2 set k2 sr1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsr3 set b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsr4 set k2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrr1 rr1 a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrr2 reset k1 rr1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrr3 reset a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrr4 reset k1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output chopper latch
* set needs clk high and ph2 low for half a gap, reset the same for clk low and ph1, so q only moves inside a gap.
XMlq1 lq1 reset vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlq2 q qb lq1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlq3 q reset vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlq4 q qb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlb1 lb1 set vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlb2 qb q lb1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlb3 qb set vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlb4 qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output chopper split
XMt3n q vdd t3 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; pass gate against the inverter so sw and swb cross together
XMt3p q vss t3 vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi3n u3 q vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi3p u3 q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdsn sw u3 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdsp sw u3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdsbn swb t3 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdsbp swb t3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
