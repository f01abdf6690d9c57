# hulref_range layout from the kit's device generators

drc off
snap internal
load hulref_range

source [file join [file dirname [info script]] draw.tcl]

# divider node that feeds the 2.4 V range back
set feedback_tap mid

# Divider row: the upper half (U) on odd slots runs from out on the left to
# mid on the right, the lower half (L) on even slots back from mid to vss.
set units 41
set pitch 2.4
set row_x0 2.0
set last [expr {2 * $units + 1}]
proc slot_x {p} { global row_x0 pitch; return [expr {$row_x0 + $p * $pitch}] }
set pad 13.03

# Hop tracks: U hops nearest the row, L hops beyond them; vss and out at the bottom.
set top_u 15.0
set top_l 15.8
set bottom_u -15.0
set bottom_l -15.8
set vss_y -16.6
set out_y -17.4

for {set p 0} {$p <= $last} {incr p} {
    place sky130_fd_pr__res_high_po_1p41 unit$p [slot_x $p] 0 w 1.41 l 24.06 guard 0
}

# net at each end of each unit, and each hop's track and span
set hops [dict create]
proc hop {net y p q} {
    upvar hops hops
    dict set hops $net [list $y [slot_x $p] [slot_x $q]]
}
proc stub {p side y} {
    global pad
    set x [slot_x $p]
    vwire met1 $x [expr {$side * $pad}] $y
    via1 $x $y
}
for {set k 1} {$k <= $units} {incr k} {
    set p [expr {2 * $k - 1}]
    set q [expr {$p + 2}]
    if {$k < $units} {
        if {$k % 2 == 1} {
            hop u$k $top_u $p $q
            stub $p 1 $top_u
            stub $q 1 $top_u
        } else {
            hop u$k $bottom_u $p $q
            stub $p -1 $bottom_u
            stub $q -1 $bottom_u
        }
    }
    set p [expr {2 * ($units + 1 - $k)}]
    set q [expr {$p - 2}]
    if {$k < $units} {
        if {$k % 2 == 1} {
            hop l$k $bottom_l $q $p
            stub $p -1 $bottom_l
            stub $q -1 $bottom_l
        } else {
            hop l$k $top_l $q $p
            stub $p 1 $top_l
            stub $q 1 $top_l
        }
    }
}
hop mid $top_u [expr {$last - 2}] [expr {$last - 1}]
stub [expr {$last - 2}] 1 $top_u
stub [expr {$last - 1}] 1 $top_u
stub 1 -1 $out_y
stub 2 -1 $vss_y

# dummies at both ends, both terminals on vss
foreach p [list 0 $last] {
    vwire met1 [slot_x $p] -$pad $pad
    stub $p -1 $vss_y
}

dict for {net track} $hops {
    lassign $track y x1 x2
    hwire met2 $y [expr {$x1 - 0.16}] [expr {$x2 + 0.16}]
}
lassign [dict get $hops mid] y x1 x2
pin_label mid met2 [expr {$x1 + 1.2}] $y
lassign [dict get $hops u40] y x1 x2
pin_label u40 met2 [expr {$x1 + 1.2}] $y

# Feedback select: two transmission gates sharing fb, and the range_sel inverter.
# NMOS below with gates up, PMOS above with gates down.
set gate_x [expr {[slot_x $last] + 6.8}]
set inv_x [expr {$gate_x + [ring_x 2 0.5] + 3.0 + [ring_x 1 0.5]}]
set n_bottom -6.0
set p_bottom 2.0
set gate_n [expr {$n_bottom + 1.0}]
set gate_p [expr {$p_bottom + 1.0}]
set inv_n [expr {$n_bottom + 0.5}]
set inv_p [expr {$p_bottom + 0.5}]
fet n tgn $gate_x $gate_n 2 0.5 2 top
fet p tgp $gate_x $gate_p 2 0.5 2 bottom
fet n invn $inv_x $inv_n 1 0.5 1 top
fet p invp $inv_x $inv_p 1 0.5 1 bottom

# rails
set vss_ring [expr {$n_bottom - 0.655}]
set vss_rail -7.8
set vdd_rail 5.8
set right_x [expr {$inv_x + 3.0}]
set left_x [expr {[slot_x $last] + 3.8}]
rect met1 $left_x [expr {$vss_rail - 0.5}] $right_x [expr {$vss_rail + 0.5}]
rect met1 [expr {$gate_x - 2.0}] [expr {$vdd_rail - 0.5}] $right_x [expr {$vdd_rail + 0.5}]
mcon $gate_x $vss_ring
rect met1 [expr {$gate_x - 0.115}] $vss_rail [expr {$gate_x + 0.115}] $vss_ring
set tg_vdd_ring [expr {$gate_p + 1.0 + 0.655}]
mcon $gate_x $tg_vdd_ring
rect met1 [expr {$gate_x - 0.115}] $tg_vdd_ring [expr {$gate_x + 0.115}] $vdd_rail
set inv_source [strip_x $inv_x 1 0.5 0]
to_rail $inv_source $n_bottom $vss_ring $vss_rail
to_rail $inv_source [expr {$p_bottom + 1.0}] [expr {$p_bottom + 1.0 + 0.655}] $vdd_rail

# vss track up to the rail
hwire met2 $vss_y [expr {[slot_x 0] - 0.16}] [expr {$left_x + 0.16}]
via1 $left_x $vss_y
vwire met1 $left_x $vss_y $vss_rail

# out, fb and the tap as metal 3 columns over both gates
set out_x [strip_x $gate_x 2 0.5 0]
set fb_x [strip_x $gate_x 2 0.5 1]
set tap_x [strip_x $gate_x 2 0.5 2]
foreach x [list $out_x $fb_x $tap_x] {
    stack $x $gate_n
    stack $x $gate_p
}
vwire3 $out_x [expr {$out_y - 0.2}] $gate_p
via2 $out_x $out_y
hwire met2 $out_y [expr {[slot_x 1] - 0.16}] [expr {$out_x + 0.2}]
vwire3 $fb_x $gate_n $gate_p

lassign [dict get $hops $feedback_tap] tap_y x1 x2
hwire met2 $tap_y $x2 [expr {$tap_x + 0.2}]
via2 $tap_x $tap_y
vwire3 $tap_x [expr {min($tap_y, $gate_n) - 0.2}] [expr {max($tap_y, $gate_p) + 0.2}]

# inverter output
set range_b_x [strip_x $inv_x 1 0.5 1]
stack $range_b_x $inv_n
stack $range_b_x $inv_p
vwire3 $range_b_x $inv_n $inv_p
pin_label range_b met3 $range_b_x [expr {$inv_n + 2.0}]

# gates: the out gate takes range_b below and range_sel above, the tap gate the reverse
set lane_b_low -2.6
set lane_sel -1.4
set lane_b_high -0.2
set pad_n [expr {$gate_n + 1.0 + [pad_offset n]}]
set pad_p [expr {$gate_p - 1.0 - [pad_offset p]}]
set out_gate [finger_x $gate_x 2 0.5 0]
set tap_gate [finger_x $gate_x 2 0.5 1]
riser $out_gate $pad_n $lane_b_low
riser $tap_gate $pad_n $lane_sel
riser $out_gate $pad_p $lane_sel
riser $tap_gate $pad_p $lane_b_high
hwire met2 $lane_b_low [expr {$out_gate - 0.16}] $range_b_x
hwire met2 $lane_b_high [expr {$tap_gate - 0.16}] $range_b_x
via2 $range_b_x $lane_b_low
via2 $range_b_x $lane_b_high

set inv_pad_n [expr {$inv_n + 0.5 + [pad_offset n]}]
set inv_pad_p [expr {$inv_p - 0.5 - [pad_offset p]}]
rect met1 [expr {$inv_x - 0.23}] [expr {$inv_pad_n - 0.115}] [expr {$inv_x + 0.23}] [expr {$inv_pad_p + 0.115}]
via1 $inv_x $lane_sel
hwire met2 $lane_sel [expr {$out_gate - 0.16}] $right_x

# ports in the schematic's order
pin_label vdd met1 [expr {$right_x - 0.5}] $vdd_rail
pin_label vss met1 [expr {$right_x - 0.5}] $vss_rail
pin_label out met2 [expr {[slot_x 1] + 1.2}] $out_y
pin_label fb met3 $fb_x [expr {$gate_n + 2.0}]
pin_label range_sel met2 [expr {$right_x - 0.3}] $lane_sel
foreach name {vdd vss out fb range_sel} index {1 2 3 4 5} {
    select clear
    findlabel $name
    port make $index
}

write_gds hulref_range
quit -noprompt
