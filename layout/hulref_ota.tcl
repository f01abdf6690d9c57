# hulref_ota layout from the kit's device generators

drc off
snap internal
load hulref_ota

source [file join [file dirname [info script]] draw.tcl]

# local helpers

# A gate contact strip is too close to the drain and source strips for a via, so the via sits
# beyond it (by default 0.35 um) and a met1 piece joins them.
proc gate_via {x strip_y dir {y ""}} {
    if {$y eq ""} { set y [expr {$strip_y + $dir * 0.35}] }
    rect met1 [expr {$x - 0.16}] [expr {min($strip_y, $y) - 0.115}] [expr {$x + 0.16}] [expr {max($strip_y, $y) + 0.115}]
    via1 $x $y
    return $y
}

# contact to a guard ring's li, up to met2
proc ring_via {x y} {
    mcon $x $y
    via1 $x $y
}

# Resistor rows

set unit_l 240.0
set res_pitch 2.4
set res_pad [expr {$unit_l / 2.0 + 1.0}]

# The mirror strings (8 units each, A and B) and the sink strings (6 each) are laid ABBA so that
# both centroids coincide, with a dummy unit at each end of a row.
set mirror_row {D A B B A A B B A A B B A A B B A D}
set sink_row {D A B B A A B B A A B B A D}
set mirror_x0 1.5
set sink_x0 [expr {$mirror_x0 + ([llength $mirror_row] + 1) * $res_pitch}]

proc slot_x {x0 slot} { global res_pitch; return [expr {$x0 + $slot * $res_pitch}] }

# Joins one string's units in order, alternating top and bottom. Neighbours join in met1 at
# the pads; others in met2 over the units between them.
proc string_jumpers {x0 slots} {
    global res_pad
    for {set j 0} {$j < [llength $slots] - 1} {incr j} {
        set xa [slot_x $x0 [lindex $slots $j]]
        set xb [slot_x $x0 [lindex $slots [expr {$j + 1}]]]
        set y [expr {$j % 2 == 0 ? $res_pad : -$res_pad}]
        if {abs([lindex $slots [expr {$j + 1}]] - [lindex $slots $j]) == 1} {
            hwire met1 $y [expr {min($xa, $xb) - 0.16}] [expr {max($xa, $xb) + 0.16}]
        } else {
            via1 $xa $y
            via1 $xb $y
            hwire met2 $y [expr {min($xa, $xb) - 0.16}] [expr {max($xa, $xb) + 0.16}]
        }
    }
}

proc resistor_row {prefix x0 row} {
    global unit_l res_pad
    set strings [dict create A {} B {}]
    for {set slot 0} {$slot < [llength $row]} {incr slot} {
        set x [slot_x $x0 $slot]
        place sky130_fd_pr__res_high_po_1p41 $prefix$slot $x 0 w 1.41 l $unit_l guard 0
        set kind [lindex $row $slot]
        if {$kind eq "D"} {
            vwire met1 $x -$res_pad $res_pad
        } else {
            dict lappend strings $kind $slot
        }
    }
    string_jumpers $x0 [dict get $strings A]
    string_jumpers $x0 [dict get $strings B]
}

resistor_row rm $mirror_x0 $mirror_row
resistor_row rs $sink_x0 $sink_row

# Both strings of a row start at its left end and finish at its right end, all on the bottom.
set mirror_last [expr {[llength $mirror_row] - 1}]
set sink_last [expr {[llength $sink_row] - 1}]
hwire met1 -$res_pad [expr {[slot_x $mirror_x0 1] - 0.16}] [expr {[slot_x $mirror_x0 2] + 0.16}]
hwire met1 -$res_pad [expr {[slot_x $sink_x0 [expr {$sink_last - 2}]] - 0.16}] [expr {[slot_x $sink_x0 $sink_last] + 0.16}]

# Spines: one met3 line a net, between the resistor rows and the transistors

# The vss and vdd spines keep sw and swb away from the unchopped side's d and p spines.
set spine_order {m1 m2 s1 s2 d1 d2 vss sw swb vdd p1 p2 x}
set spine_x0 81.5
set spine [dict create]
foreach net $spine_order {
    dict set spine $net [expr {$spine_x0 + [lsearch $spine_order $net] * 1.0}]
}
set spine_lo [dict create]
set spine_hi [dict create]
proc reach {net y} { widen spine_lo spine_hi $net $y }

# A met2 bus from a spine to the rightmost point x, with its via2 on the spine.
proc bus {net y x_right} {
    global spine
    set xs [dict get $spine $net]
    hwire met2 $y [expr {$xs - 0.185}] [expr {$x_right + 0.16}]
    via2 $xs $y
    reach $net $y
}

# Channel below the rows
set channel_y0 -123.2
set channel_nets {vss vdd m1 m2 s1 s2}
proc channel_y {net} {
    global channel_y0 channel_nets
    return [expr {$channel_y0 - [lsearch $channel_nets $net] * 0.8}]
}
set channel_pins [list \
    [list [slot_x $mirror_x0 0] vss] [list [slot_x $mirror_x0 1] vdd] \
    [list [slot_x $mirror_x0 [expr {$mirror_last - 2}]] m2] [list [slot_x $mirror_x0 [expr {$mirror_last - 1}]] m1] \
    [list [slot_x $mirror_x0 $mirror_last] vss] \
    [list [slot_x $sink_x0 0] vss] [list [slot_x $sink_x0 1] s1] [list [slot_x $sink_x0 2] s2] \
    [list [slot_x $sink_x0 $sink_last] vss]]
set channel_left [dict create]
foreach pin $channel_pins {
    lassign $pin x net
    set y [channel_y $net]
    vwire met1 $x [expr {-$res_pad}] [expr {$y + 0.16}]
    via1 $x $y
    if {![dict exists $channel_left $net] || $x < [dict get $channel_left $net]} {
        dict set channel_left $net $x
    }
}
foreach net $channel_nets {
    set y [channel_y $net]
    hwire met2 $y [expr {[dict get $channel_left $net] - 0.16}] [expr {[dict get $spine $net] + 0.185}]
    via2 [dict get $spine $net] $y
    reach $net $y
}

# Transistor rows, from vss up: sinks, NMOS switches and cascodes, PMOS switches and
# cascodes with the tail source, mirror

set switch_x0 98.0
# Neighbouring NMOS sit 0.02 um further apart than ring on ring, since their HV n-tip implants
# must be 0.7 um apart; the rings still overlap.
set switch_pitch 2.15
set switch_strip 0.395
set y_sink -118.0
set y_ncas -102.8
set y_pcas -81.2
set y_mirror -59.7

# folding sinks, ABBA, W = 8 as two halves
set sink_pitch 17.65
set sink_xs {}
foreach k {0 1 2 3} name {ms1a ms2a ms2b ms1b} {
    set x [expr {107.0 + $k * $sink_pitch}]
    lappend sink_xs $x
    place sky130_fd_pr__nfet_g5v0d10v5 $name $x $y_sink w 4 l 16 nf 1 guard 1
}
set sink_sides {{s1 d1} {s2 d2} {d2 s2} {d1 s1}}
set sink_bus {s1 -1.5 d1 -0.5 d2 0.5 s2 1.5}
foreach x $sink_xs sides $sink_sides {
    foreach net $sides side {-1 1} {
        via1 [expr {$x + $side * 8.145}] [expr {$y_sink + [dict get $sink_bus $net]}]
    }
    set vbn_y [gate_via $x [expr {$y_sink + 2.275}] 1]
}
set sink_right [expr {[lindex $sink_xs 3] + 8.145}]
foreach net {s1 d1 d2 s2} {
    bus $net [expr {$y_sink + [dict get $sink_bus $net]}] $sink_right
}
hwire met2 $vbn_y [expr {$spine_x0 - 0.6}] [expr {[lindex $sink_xs 3] + 0.16}]
set sink_ring_y [expr {$y_sink - 2.965}]
ring_via [lindex $sink_xs 0] $sink_ring_y
bus vss $sink_ring_y [lindex $sink_xs 0]

# Output chopper. An edge of sw or swb that reaches d1 and d2 (or p1 and p2) unequally is
# demodulated by the chopper itself into an offset: 1 fF of imbalance moved VREF by millivolts.
# The gate buses therefore run outside the switches' rings, and the rings, tied to vss or vdd on
# met2, shield every bus of the unchopped side from them.

# NMOS switches: gates sw swb swb sw, mirror-symmetric so that sw and swb see the same load
set switch_xs {}
for {set k 0} {$k < 4} {incr k} { lappend switch_xs [expr {$switch_x0 + $k * $switch_pitch}] }
foreach x $switch_xs name {mcn1 mcn3 mcn4 mcn2} {
    place sky130_fd_pr__nfet_g5v0d10v5 $name $x $y_ncas w 2 l 0.5 nf 1 guard 1
}
set nswitch_sides {{d1 n1} {d1 n2} {n1 d2} {n2 d2}}
set nswitch_gates {sw swb swb sw}
set ncas_bus {swb -2.6 n1 -0.75 d1 -0.25 d2 0.25 n2 0.75 sw 2.6 x -4.0 out 4.0}
foreach x $switch_xs sides $nswitch_sides gate $nswitch_gates {
    foreach net $sides side {-1 1} {
        via1 [expr {$x + $side * $switch_strip}] [expr {$y_ncas + [dict get $ncas_bus $net]}]
    }
    set dir [expr {$gate eq "sw" ? 1 : -1}]
    gate_via $x [expr {$y_ncas + $dir * 1.275}] $dir [expr {$y_ncas + [dict get $ncas_bus $gate]}]
}
set switch_right [expr {[lindex $switch_xs 3] + $switch_strip}]
foreach net {d1 d2} { bus $net [expr {$y_ncas + [dict get $ncas_bus $net]}] $switch_right }
# sw and swb buses start at the same point, so their lengths are equal
foreach net {sw swb} {
    set y [expr {$y_ncas + [dict get $ncas_bus $net]}]
    hwire met2 $y [expr {[dict get $spine sw] - 0.185}] [expr {$switch_right + 0.16}]
    via2 [dict get $spine $net] $y
    reach $net $y
}

# Shields on both sides of each gate bus: the ring, contacted between neighbouring switches
# where no gate connection passes, and an outer line that keeps x from swb.
proc gate_shields {net y0 ring outer} {
    global switch_xs switch_right
    foreach side {-1 1} {
        set y [expr {$y0 + $side * $ring}]
        foreach k {0 2} { ring_via [expr {[lindex $switch_xs $k] + 1.075}] $y }
        bus $net $y $switch_right
        bus $net [expr {$y0 + $side * $outer}] $switch_right
    }
}
gate_shields vss $y_ncas 1.965 3.3

# NMOS cascodes, ABBA, W = 32 as two halves. Their ring stands apart from the switches' ring,
# whose contacts lie on another pitch, and a met1 bridge joins the two.
set ncas_pitch 9.65
set ncas_x0 [expr {[lindex $switch_xs 3] + 6.9}]
set ncas_xs {}
foreach k {0 1 2 3} name {mnc1a mnc2a mnc2b mnc1b} {
    set x [expr {$ncas_x0 + $k * $ncas_pitch}]
    lappend ncas_xs $x
    place sky130_fd_pr__nfet_g5v0d10v5 $name $x $y_ncas w 16 l 8 nf 1 guard 1
}
set bridge_left [expr {[lindex $switch_xs 3] + 1.065}]
set bridge_right [expr {$ncas_x0 - 4.815}]
mcon $bridge_left $y_ncas
mcon $bridge_right $y_ncas
hwire met1 $y_ncas [expr {$bridge_left - 0.16}] [expr {$bridge_right + 0.16}]
set ncas_sides {{n1 x} {n2 out} {out n2} {x n1}}
foreach x $ncas_xs sides $ncas_sides {
    foreach net $sides side {-1 1} {
        via1 [expr {$x + $side * 4.145}] [expr {$y_ncas + [dict get $ncas_bus $net]}]
    }
    set vbnc_y [gate_via $x [expr {$y_ncas + 8.275}] 1]
}
set out_x 147.0
foreach net {n1 n2} {
    set y [expr {$y_ncas + [dict get $ncas_bus $net]}]
    hwire met2 $y [expr {[lindex $switch_xs 0] - 0.6}] [expr {[lindex $ncas_xs 3] + 4.145 + 0.16}]
}
bus x [expr {$y_ncas - 4.0}] [expr {[lindex $ncas_xs 3] - 4.145}]
set ncas_out_y [expr {$y_ncas + 4.0}]
hwire met2 $ncas_out_y [expr {[lindex $ncas_xs 1] + 4.145 - 0.16}] [expr {$out_x + 0.185}]
via2 $out_x $ncas_out_y
hwire met2 $vbnc_y [expr {$spine_x0 - 0.6}] [expr {[lindex $ncas_xs 3] + 0.16}]
set ncas_ring_y [expr {$y_ncas - 8.965}]
ring_via [lindex $ncas_xs 0] $ncas_ring_y
bus vss $ncas_ring_y [lindex $ncas_xs 0]

# PMOS switches: gates swb sw sw swb
foreach x $switch_xs name {mcp1 mcp3 mcp4 mcp2} {
    place sky130_fd_pr__pfet_g5v0d10v5 $name $x $y_pcas w 2 l 0.5 nf 1 guard 1
}
set pswitch_sides {{p1 c1} {p1 c2} {c1 p2} {c2 p2}}
set pswitch_gates {swb sw sw swb}
set pcas_bus {swb -2.65 p1 -0.75 c1 -0.25 c2 0.25 p2 0.75 sw 2.65 x -4.0 out 4.0}
foreach x $switch_xs sides $pswitch_sides gate $pswitch_gates {
    foreach net $sides side {-1 1} {
        via1 [expr {$x + $side * $switch_strip}] [expr {$y_pcas + [dict get $pcas_bus $net]}]
    }
    set dir [expr {$gate eq "sw" ? 1 : -1}]
    gate_via $x [expr {$y_pcas + $dir * 1.32}] $dir [expr {$y_pcas + [dict get $pcas_bus $gate]}]
}
foreach net {p1 p2} { bus $net [expr {$y_pcas + [dict get $pcas_bus $net]}] $switch_right }
foreach net {sw swb} {
    set y [expr {$y_pcas + [dict get $pcas_bus $net]}]
    hwire met2 $y [expr {[dict get $spine sw] - 0.185}] [expr {$switch_right + 0.16}]
    via2 [dict get $spine $net] $y
    reach $net $y
}

gate_shields vdd $y_pcas 2.01 3.35

# PMOS cascodes side by side, then the tail source, all in one vdd well with the switches
set pcas_x0 [expr {[lindex $switch_xs 3] + 1.065 + 8.815}]
set pcas_xs [list $pcas_x0 [expr {$pcas_x0 + 17.63}]]
foreach x $pcas_xs name {mpc1 mpc2} {
    place sky130_fd_pr__pfet_g5v0d10v5 $name $x $y_pcas w 16 l 16 nf 1 guard 1
}
set pcas_sides {{c1 x} {out c2}}
foreach x $pcas_xs sides $pcas_sides {
    foreach net $sides side {-1 1} {
        via1 [expr {$x + $side * 8.145}] [expr {$y_pcas + [dict get $pcas_bus $net]}]
    }
    set vbpc_y [gate_via $x [expr {$y_pcas + 8.32}] 1]
}
foreach net {c1 c2} {
    set y [expr {$y_pcas + [dict get $pcas_bus $net]}]
    hwire met2 $y [expr {[lindex $switch_xs 0] - 0.6}] [expr {[lindex $pcas_xs 1] + 8.145 + 0.16}]
}
bus x [expr {$y_pcas - 4.0}] [expr {[lindex $pcas_xs 0] + 8.145}]
set pcas_out_y [expr {$y_pcas + 4.0}]
hwire met2 $pcas_out_y [expr {[lindex $pcas_xs 1] - 8.145 - 0.16}] [expr {$out_x + 0.185}]
via2 $out_x $pcas_out_y
hwire met2 $vbpc_y [expr {$spine_x0 - 0.6}] [expr {[lindex $pcas_xs 1] + 0.16}]
set pcas_ring_y [expr {$y_pcas - 9.01}]
ring_via [lindex $pcas_xs 0] $pcas_ring_y
bus vdd $pcas_ring_y [lindex $pcas_xs 0]

set tail_x [expr {[lindex $pcas_xs 1] + 8.815 + 1.815}]
place sky130_fd_pr__pfet_g5v0d10v5 mtail $tail_x $y_pcas w 4 l 2 nf 1 guard 1
# source to the shared vdd ring
mcon [expr {$tail_x - 1.815}] $y_pcas
rect met1 [expr {$tail_x - 1.975}] [expr {$y_pcas - 0.16}] [expr {$tail_x - 1.03}] [expr {$y_pcas + 0.16}]
via1 [expr {$tail_x + 1.145}] $y_pcas
hwire met2 $y_pcas [expr {$tail_x + 0.985}] [expr {$tail_x + 3.5}]
set vbp_y [gate_via $tail_x [expr {$y_pcas + 2.32}] 1]
hwire met2 $vbp_y [expr {$tail_x - 0.16}] [expr {$tail_x + 3.5}]

# mirror, ABBA; each device's well is its own source, so A, BB and A sit in three wells
set mirror_xs {105.5 126.2 143.83 164.53}
foreach x $mirror_xs name {mm1a mm2a mm2b mm1b} {
    place sky130_fd_pr__pfet_g5v0d10v5 $name $x $y_mirror w 16 l 16 nf 1 guard 1
}
set mirror_sides {{m1 p1} {m2 p2} {p2 m2} {p1 m1}}
set mirror_bus {m1 -3.0 p1 -1.0 p2 1.0 m2 3.0}
foreach x $mirror_xs sides $mirror_sides source_side {-1 -1 1 1} {
    foreach net $sides side {-1 1} {
        via1 [expr {$x + $side * 8.145}] [expr {$y_mirror + [dict get $mirror_bus $net]}]
    }
    # source tied to its own well ring
    set ring_x [expr {$x + $source_side * 8.815}]
    mcon $ring_x $y_mirror
    rect met1 [expr {min($ring_x, $x + $source_side * 8.145) - 0.16}] [expr {$y_mirror - 0.16}] \
        [expr {max($ring_x, $x + $source_side * 8.145) + 0.16}] [expr {$y_mirror + 0.16}]
    set x_gate_y [gate_via $x [expr {$y_mirror + 8.32}] 1]
}
set mirror_right [expr {[lindex $mirror_xs 3] + 8.145}]
foreach net {m1 p1 p2 m2} {
    bus $net [expr {$y_mirror + [dict get $mirror_bus $net]}] $mirror_right
}
bus x $x_gate_y [lindex $mirror_xs 3]

# Capacitors: Cc (out) below Cf (gate), top plates on met4, bottom plates to vdd

proc cap_array {name x y w nx ny} {
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y w $w l $w nx $nx ny $ny
    set pitch_x [expr {$w + 3.06}]
    set half_w [expr {$nx * $pitch_x / 2.0 - 0.6}]
    set half_h [expr {$ny * ($w + 1.6) / 2.0}]
    set straps {}
    set stripes {}
    for {set i 0} {$i < $nx} {incr i} {
        set c [expr {$x - ($nx - 1) * $pitch_x / 2.0 - 0.73 + $i * $pitch_x}]
        lappend straps $c
        lappend stripes [expr {$c + $w / 2.0 + 1.4}]
    }
    return [list $straps $stripes [expr {$x - $half_w}] [expr {$x + $half_w}] [expr {$y - $half_h}] [expr {$y + $half_h}]]
}

# A met4 bar along one edge of an array joins the plates that reach that edge. A bar that takes
# a via3 lies 1.6 um out, since met3 must keep 1.34 um from a MIM's bottom plate.
proc edge_bar {xs edge dir x1 x2 {offset 0.35}} {
    set inner [expr {$edge + $dir * $offset}]
    set outer [expr {$edge + $dir * ($offset + 0.5)}]
    foreach x $xs { rect met4 [expr {$x - 0.26}] $edge [expr {$x + 0.26}] $outer }
    rect met4 $x1 [expr {min($inner, $outer)}] $x2 [expr {max($inner, $outer)}]
    return [expr {$edge + $dir * ($offset + 0.25)}]
}

set cap_x0 97.0
set cc_w 25.0
set cc_bottom -46.0
set cc_half_h [expr {2 * ($cc_w + 1.6) / 2.0}]
lassign [cap_array cc [expr {$cap_x0 + 2 * ($cc_w + 3.06) / 2.0 - 0.6}] [expr {$cc_bottom + $cc_half_h}] $cc_w 2 2] \
    cc_straps cc_stripes cc_left cc_right cc_bottom cc_top
set cf_w 23.3
set cf_half_h [expr {3 * ($cf_w + 1.6) / 2.0}]
lassign [cap_array cf [expr {$cap_x0 + 3 * ($cf_w + 3.06) / 2.0 - 0.6}] [expr {$cc_top + 3.0 + $cf_half_h}] $cf_w 3 3] \
    cf_straps cf_stripes cf_left cf_right cf_bottom cf_top

# ripple filter: ten units in a meander, both ends at the bottom
set filter_l 108.0
set filter_pitch 2.0
set filter_pad [expr {$filter_l / 2.0 + 1.0}]
set filter_x0 [expr {$cf_right + 4.0}]
set out_bar_y [expr {$cc_bottom - 1.85}]
set filter_y [expr {$out_bar_y + $filter_pad}]
set filter_xs {}
for {set k 0} {$k < 10} {incr k} {
    set x [expr {$filter_x0 + $k * $filter_pitch}]
    lappend filter_xs $x
    place sky130_fd_pr__res_high_po_0p35 rf[expr {$k + 1}] $x $filter_y w 0.35 l $filter_l guard 0
}
for {set k 1} {$k < 10} {incr k} {
    set y [expr {$k % 2 == 1 ? $filter_y + $filter_pad : $filter_y - $filter_pad}]
    set xa [lindex $filter_xs [expr {$k - 1}]]
    set xb [lindex $filter_xs $k]
    hwire met1 $y [expr {$xa - 0.16}] [expr {$xb + 0.16}]
    pin_label rf$k met1 [expr {($xa + $xb) / 2.0}] $y
}
set filter_in_x [lindex $filter_xs 0]
set filter_end_x [lindex $filter_xs 9]

# out: Cc's top plates along its bottom edge, over to the filter and down to the amplifier
edge_bar $cc_straps $cc_bottom -1 [expr {[lindex $cc_straps 0] - 0.26}] [expr {$filter_in_x + 0.2}] 1.6
via3 $filter_in_x $out_bar_y
via2 $filter_in_x $out_bar_y
rect met3 [expr {$filter_in_x - 0.2}] [expr {$out_bar_y - 0.35}] [expr {$filter_in_x + 0.2}] [expr {$out_bar_y + 0.35}]
via1 $filter_in_x $out_bar_y
via3 $out_x $out_bar_y
rect met3 [expr {$out_x - 0.2}] [expr {$ncas_out_y - 0.2}] [expr {$out_x + 0.2}] [expr {$out_bar_y + 0.2}]
pin_label out met3 $out_x [expr {$y_mirror + 10.0}]

# gate: Cf's top plates along its bottom edge, to the filter's far end
set gate_bar_y [edge_bar $cf_straps $cf_bottom -1 [expr {[lindex $cf_straps 0] - 0.26}] [expr {$filter_end_x + 0.2}]]
via3 $filter_end_x $gate_bar_y
rect met3 [expr {$filter_end_x - 0.2}] [expr {$out_bar_y - 0.2}] [expr {$filter_end_x + 0.2}] [expr {$gate_bar_y + 0.2}]
via2 $filter_end_x $out_bar_y
via1 $filter_end_x $out_bar_y

# vdd: the bottom plates along the other edges, to the vdd spine
set vdd_x [dict get $spine vdd]
set cc_vdd_y [edge_bar $cc_stripes $cc_top 1 [expr {$vdd_x - 0.2}] [expr {[lindex $cc_stripes end] + 0.26}]]
via3 $vdd_x $cc_vdd_y
reach vdd $cc_vdd_y
set cf_vdd_y [edge_bar $cf_stripes $cf_top 1 [expr {$vdd_x - 0.2}] [expr {[lindex $cf_stripes end] + 0.26}]]
via3 $vdd_x $cf_vdd_y
reach vdd $cf_vdd_y

# spines; vss runs on up beside sw so that m1 and m2 never face it
reach vss [expr {$y_pcas + 3.0}]
dict for {net x} $spine {
    rect met3 [expr {$x - 0.2}] [expr {[dict get $spine_lo $net] - 0.2}] [expr {$x + 0.2}] [expr {[dict get $spine_hi $net] + 0.2}]
}

# ports, in the schematic's order
foreach net {vdd vss d1 d2 sw swb} {
    pin_label $net met3 [dict get $spine $net] [expr {[dict get $spine_lo $net] + 0.6}]
}
pin_label tail met2 [expr {$tail_x + 3.0}] $y_pcas
pin_label gate met3 $filter_end_x [expr {$out_bar_y + 2.0}]
pin_label vbp met2 [expr {$tail_x + 3.0}] $vbp_y
pin_label vbpc met2 [expr {$spine_x0 - 0.4}] $vbpc_y
pin_label vbn met2 [expr {$spine_x0 - 0.4}] $vbn_y
pin_label vbnc met2 [expr {$spine_x0 - 0.4}] $vbnc_y
foreach name {vdd vss tail d1 d2 sw swb gate vbp vbpc vbn vbnc} index {1 2 3 4 5 6 7 8 9 10 11 12} {
    select clear
    findlabel $name
    port make $index
}

write_gds hulref_ota
quit -noprompt
