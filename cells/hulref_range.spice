* hulref_range: range divider and feedback select
.subckt hulref_range vdd vss out fb range_sel

* upper half, 41 units
XRu01 out u1 vss sky130_fd_pr__res_high_po W=1.41 L=24.06  ; same unit in both halves for ratio tracking
XRu02 u1 u2 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu03 u2 u3 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu04 u3 u4 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu05 u4 u5 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu06 u5 u6 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu07 u6 u7 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu08 u7 u8 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu09 u8 u9 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu10 u9 u10 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu11 u10 u11 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu12 u11 u12 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu13 u12 u13 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu14 u13 u14 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu15 u14 u15 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu16 u15 u16 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu17 u16 u17 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu18 u17 u18 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu19 u18 u19 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu20 u19 u20 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu21 u20 u21 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu22 u21 u22 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu23 u22 u23 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu24 u23 u24 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu25 u24 u25 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu26 u25 u26 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu27 u26 u27 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu28 u27 u28 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu29 u28 u29 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu30 u29 u30 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu31 u30 u31 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu32 u31 u32 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu33 u32 u33 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu34 u33 u34 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu35 u34 u35 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu36 u35 u36 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu37 u36 u37 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu38 u37 u38 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu39 u38 u39 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu40 u39 u40 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRu41 u40 mid vss sky130_fd_pr__res_high_po W=1.41 L=24.06

* lower half, 41 units
XRl01 mid l1 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl02 l1 l2 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl03 l2 l3 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl04 l3 l4 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl05 l4 l5 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl06 l5 l6 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl07 l6 l7 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl08 l7 l8 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl09 l8 l9 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl10 l9 l10 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl11 l10 l11 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl12 l11 l12 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl13 l12 l13 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl14 l13 l14 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl15 l14 l15 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl16 l15 l16 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl17 l16 l17 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl18 l17 l18 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl19 l18 l19 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl20 l19 l20 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl21 l20 l21 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl22 l21 l22 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl23 l22 l23 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl24 l23 l24 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl25 l24 l25 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl26 l25 l26 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl27 l26 l27 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl28 l27 l28 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl29 l28 l29 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl30 l29 l30 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl31 l30 l31 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl32 l31 l32 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl33 l32 l33 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl34 l33 l34 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl35 l34 l35 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl36 l35 l36 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl37 l36 l37 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl38 l37 l38 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl39 l38 l39 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl40 l39 l40 vss sky130_fd_pr__res_high_po W=1.41 L=24.06
XRl41 l40 vss vss sky130_fd_pr__res_high_po W=1.41 L=24.06

* feedback select
XMfn out range_b fb vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfp out range_sel fb vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmn mid range_sel fb vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmp mid range_b fb vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* range_sel inverter
XMinvp range_b range_sel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn range_b range_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hulref_range
