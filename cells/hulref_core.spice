* hulref_core: Kuijk bandgap core with the chopped input pair
.subckt hulref_core vss top trim_hi trim_lo tail d1 d2 ph1 ph2

* PNP array, 5 x 5 common centroid
XQ1 vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2a vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2b vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2c vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2d vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2e vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2f vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2g vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2h vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd01 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd02 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd03 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd04 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd05 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd06 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd07 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd08 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd09 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd10 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd11 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd12 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd13 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd14 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd15 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
XQd16 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68

* PTAT resistor R3, 4 units
XR3_01 b r3_1 vss sky130_fd_pr__res_high_po W=1.41 L=24.06  ; unit 5.8 kohm shared by R1, R2, R3 for ratio tracking
XR3_02 r3_1 r3_2 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR3_03 r3_2 r3_3 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR3_04 r3_3 e2 vss sky130_fd_pr__res_high_po W=1.41 L=24.06

* R2, 30 units and the fine part
XR2_01 top r2_1 vss sky130_fd_pr__res_high_po W=1.41 L=24.06  ; same unit as R3
XR2_02 r2_1 r2_2 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_03 r2_2 r2_3 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_04 r2_3 r2_4 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_05 r2_4 r2_5 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_06 r2_5 r2_6 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_07 r2_6 r2_7 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_08 r2_7 r2_8 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_09 r2_8 r2_9 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_12 r2_11 r2_12 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_13 r2_12 r2_13 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_14 r2_13 r2_14 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_15 r2_14 r2_15 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_16 r2_15 r2_16 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_17 r2_16 r2_17 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_18 r2_17 r2_18 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_19 r2_18 r2_19 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_20 r2_19 r2_20 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_21 r2_20 r2_21 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_22 r2_21 r2_22 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_23 r2_22 r2_23 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_24 r2_23 r2_24 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_25 r2_24 r2_25 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_26 r2_25 r2_26 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_27 r2_26 r2_27 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_28 r2_27 r2_28 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_29 r2_28 r2_29 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2_30 r2_29 r2f vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR2f r2f b vss sky130_fd_pr__res_high_po W=1.41 L=40.4  ; R1f plus the 31 trim segments less one unit, so R2 equals R1

* R1a, top to trim_hi
XR1a_01 top trim_hi vss sky130_fd_pr__res_high_po W=1.41 L=24.06  ; same unit

* R1b and R1f, trim_lo to a
XR1b_01 trim_lo r1b_1 vss sky130_fd_pr__res_high_po W=1.41 L=24.06  ; same unit
XR1b_02 r1b_1 r1b_2 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_03 r1b_2 r1b_3 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_04 r1b_3 r1b_4 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_05 r1b_4 r1b_5 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_06 r1b_5 r1b_6 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_07 r1b_6 r1b_7 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_08 r1b_7 r1b_8 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_09 r1b_8 r1b_9 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_10 r1b_9 r1b_10 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_11 r1b_10 r1b_11 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_12 r1b_11 r1b_12 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_13 r1b_12 r1b_13 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_14 r1b_13 r1b_14 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_15 r1b_14 r1b_15 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_16 r1b_15 r1b_16 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_17 r1b_16 r1b_17 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_18 r1b_17 r1b_18 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_19 r1b_18 r1b_19 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_20 r1b_19 r1b_20 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_21 r1b_20 r1b_21 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_22 r1b_21 r1b_22 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_23 r1b_22 r1b_23 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_24 r1b_23 r1b_24 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_25 r1b_24 r1b_25 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_26 r1b_25 r1b_26 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_27 r1b_26 r1b_27 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1b_28 r1b_27 r1f vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XR1f r1f a vss sky130_fd_pr__res_high_po W=1.41 L=19.9  ; centres code 16 on 1.200 V at tt

* input chopper
XMc1 a ph1 g2 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; smallest drawable, since every edge's charge reaches a and b, whose impedances differ
XMc2 b ph1 g1 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc3 a ph2 g1 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc4 b ph2 g2 vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair in its own well
XMp1 d1 g1 tail tail sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; large for 1/f and offset, weak inversion at 1 uA
XMp2 d2 g2 tail tail sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends hulref_core
