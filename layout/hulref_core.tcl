# hulref_core layout from the kit's device generators

# sizes
set switch_w 0.42
set switch_l 0.5
set pair_w 8.0      ;# half of each W=16 input device
set pair_l 16.0
set unit_l 24.06
set r1f_l 19.9
set r2f_l 40.4

set res_pitch 2.4
set pnp_pitch 3.72  ;# abutted collector rings
set track_pitch 0.7

drc off
snap internal
load hulref_core

source [file join [file dirname [info script]] draw.tcl]

# Two-layer channel: met1 stubs from each pin to its net's met2 track.
# A pin is {x y net}. Track k lies at ybase + k * step. Returns net -> track y.
proc route {pins ybase step} {
    set span [dict create]
    foreach pin $pins {
        lassign $pin x y net
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] lo hi
            dict set span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    set order [lsort -real -index 1 [lmap net [dict keys $span] {list $net [lindex [dict get $span $net] 0]}]]

    # left-edge track assignment
    set ends {}
    set tracks [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $span $net] lo hi
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 0.8 > $lo} { incr k }
        if {$k == [llength $ends]} { lappend ends $hi } else { lset ends $k $hi }
        dict set tracks $net [expr {$ybase + $k * $step}]
    }

    # stubs of different nets must not overlap
    foreach p $pins {
        foreach q $pins {
            lassign $p xp yp np
            lassign $q xq yq nq
            if {$np eq $nq || abs($xp - $xq) >= 0.6} continue
            set tp [dict get $tracks $np]
            set tq [dict get $tracks $nq]
            if {min(max($yp, $tp), max($yq, $tq)) > max(min($yp, $tp), min($yq, $tq)) - 0.5} {
                error "stubs of $np and $nq collide near x = $xp"
            }
        }
    }

    dict for {net y} $tracks {
        lassign [dict get $span $net] lo hi
        hwire met2 $y [expr {$lo - 0.16}] [expr {max($hi, $lo + 1.0) + 0.16}]
    }
    foreach pin $pins {
        lassign $pin x y net
        set ty [dict get $tracks $net]
        vwire met1 $x $y $ty
        via1 $x $ty
    }
    return $tracks
}

proc res_half {l} { return [expr {($l + 4.16) / 2.0}] }

# resistor row: R1 and R2 interleaved, R3 in the middle, a dummy at each end
set row {D}
for {set i 0} {$i < 15} {incr i} { lappend row R2 R1 }
lappend row R2f R3 R3 R3 R3 R1f
for {set i 0} {$i < 14} {incr i} { lappend row R2 R1 }
lappend row R2 D

# chain order: each chain starts near the middle, runs out, and comes back from the far side
set r2_slots {}
set r1_slots {}
set r3_slots {}
for {set p 0} {$p < [llength $row]} {incr p} {
    switch [lindex $row $p] {
        R2 { lappend r2_slots $p }
        R1 { lappend r1_slots $p }
        R3 { lappend r3_slots $p }
        R2f { set r2f_slot $p }
        R1f { set r1f_slot $p }
    }
}
set r2_left [lrange $r2_slots 0 14]
set r2_right [lrange $r2_slots 15 end]
set r1_left [lrange $r1_slots 0 14]
set r1_right [lrange $r1_slots 15 end]
set r2_chain [concat $r2_right $r2_left [list $r2f_slot]]
set r1a_slot [lindex $r1_right 0]
set r1b_chain [concat [lreverse $r1_left] [lreverse [lrange $r1_right 1 end]] [list $r1f_slot]]

# ends of each element: slot -> {bottom_net top_net}
set ends [dict create]
proc chain {slots first last prefix start_on_top} {
    upvar ends ends
    set count [llength $slots]
    set net_in $first
    for {set k 1} {$k <= $count} {incr k} {
        set net_out [expr {$k == $count ? $last : "${prefix}_$k"}]
        set in_top [expr {($k % 2 == 1) == $start_on_top}]
        set slot [lindex $slots [expr {$k - 1}]]
        if {$in_top} {
            dict set ends $slot [list $net_out $net_in]
        } else {
            dict set ends $slot [list $net_in $net_out]
        }
        set net_in $net_out
    }
}
chain $r2_chain top b r2 1
chain $r1b_chain trim_lo a r1b 1
chain [list $r1a_slot] top trim_hi r1a 1
chain $r3_slots b e2 r3 0

set res_x0 2.0
set bottom_pins {}
set top_pins {}
set hmax [res_half $r2f_l]
for {set p 0} {$p < [llength $row]} {incr p} {
    set kind [lindex $row $p]
    set x [expr {$res_x0 + $p * $res_pitch}]
    set l [expr {$kind eq "R2f" ? $r2f_l : ($kind eq "R1f" ? $r1f_l : $unit_l)}]
    place sky130_fd_pr__res_high_po_1p41 res$p $x 0 w 1.41 l $l guard 0
    set pad [expr {[res_half $l] - 1.0}]
    if {$kind eq "D"} {
        vwire met1 $x -$pad $pad
        lappend bottom_pins [list $x -$pad vss]
    } else {
        lassign [dict get $ends $p] net_bottom net_top
        lappend bottom_pins [list $x -$pad $net_bottom]
        lappend top_pins [list $x $pad $net_top]
    }
}

# The long fine part R2f reaches into both channels; the tracks pass over it.
set channel_start [expr {[res_half $unit_l] + 0.6}]
set top_tracks [route $top_pins $channel_start $track_pitch]
set bottom_tracks [route $bottom_pins -$channel_start -$track_pitch]
set bottom_edge [expr {min([tcl::mathfunc::min {*}[dict values $bottom_tracks]], -$hmax) - 0.6}]

# device band below the resistor channel
set device_nets {a b e2 vss g1 g2 ph1 ph2}
set device_channel [expr {$bottom_edge - 0.4}]
set device_top [expr {$device_channel - [llength $device_nets] * $track_pitch}]
set device_pins {}
foreach net {a b e2 vss} slot [list $r1f_slot $r2f_slot [lindex $r3_slots end] [expr {[llength $row] - 1}]] {
    lappend device_pins [list [expr {$res_x0 + $slot * $res_pitch}] [dict get $bottom_tracks $net] $net]
}

# input pair, ABBA in one well, rings overlapped
set pair_step [expr {$pair_l + 1.63}]
set pair_y [expr {$device_top - $pair_w / 2.0 - 1.5}]
set pair_x0 [expr {$pair_l / 2.0 + 3.0}]
set strip [expr {$pair_l / 2.0 + 0.145}]
set ring [expr {$pair_l / 2.0 + 0.815}]
set tail_y [expr {$pair_y + 0.3 * $pair_w}]
set d1_y $pair_y
set d2_y [expr {$pair_y - 0.3 * $pair_w}]
set pair_gates {g1 g2 g2 g1}
set pair_sides {{tail d1} {d2 tail} {tail d2} {d1 tail}}
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$pair_x0 + $k * $pair_step}]
    place sky130_fd_pr__pfet_g5v0d10v5 pair$k $x $pair_y w $pair_w l $pair_l nf 1 guard 1
    lappend device_pins [list $x [expr {$pair_y + $pair_w / 2.0 + 0.32}] [lindex $pair_gates $k]]  ;# top gate contact
    foreach net [lindex $pair_sides $k] side {-1 1} {
        via1 [expr {$x + $side * $strip}] [set ${net}_y]
    }
}
set pair_x3 [expr {$pair_x0 + 3 * $pair_step}]
hwire met2 $tail_y [expr {$pair_x0 - $ring - 0.16}] [expr {$pair_x3 + $strip + 0.16}]
hwire met2 $d1_y [expr {$pair_x0 + $strip - 0.16}] [expr {$pair_x3 - $strip + 0.16}]
hwire met2 $d2_y [expr {$pair_x0 + $pair_step - $strip - 0.16}] [expr {$pair_x0 + 2 * $pair_step + $strip + 0.16}]
mcon [expr {$pair_x0 - $ring}] $tail_y
via1 [expr {$pair_x0 - $ring}] $tail_y
pin_label tail met2 [expr {$pair_x3 + $strip - 0.6}] $tail_y
pin_label d1 met2 [expr {$pair_x3 - $strip - 0.6}] $d1_y
pin_label d2 met2 [expr {$pair_x0 + 2 * $pair_step + $strip - 0.6}] $d2_y

# input switches
set switch_y [expr {$device_top - $switch_w / 2.0 - 1.5}]
# The switches sit to the right of the a, b and e2 drops from the resistor channel.
set switch_x0 [expr {$pair_x3 + $pair_l / 2.0 + 26.0}]
set switch_nets {{a ph1 g2} {b ph1 g1} {a ph2 g1} {b ph2 g2}}
set jog_in [expr {$switch_l / 2.0 + 0.03}]
set jog_pin [expr {$switch_l / 2.0 + 0.55}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$switch_x0 + $k * ($switch_l + 3.5)}]
    place sky130_fd_pr__nfet_g5v0d10v5 switch$k $x $switch_y w $switch_w l $switch_l nf 1 guard 1
    lassign [lindex $switch_nets $k] left gate right
    foreach net [list $left $right] side {-1 1} {
        rect met1 [expr {$x + $side * $jog_in}] [expr {$switch_y - $switch_w / 2.0}] \
            [expr {$x + $side * ($jog_pin + 0.16)}] [expr {$switch_y + $switch_w / 2.0}]
        lappend device_pins [list [expr {$x + $side * $jog_pin}] $switch_y $net]
    }
    lappend device_pins [list $x [expr {$switch_y + $switch_w / 2.0 + 0.275}] $gate]  ;# top gate contact
}

# PNP array: Q1 in the middle, Q2 around it, dummies outside
set pnp_x0 [expr {$switch_x0 + 4 * ($switch_l + 3.5) + 4.0}]
set pnp_y0 [expr {$device_top - 5 * $pnp_pitch - 0.6}]
for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {$pnp_x0 + $i * $pnp_pitch + 1.99}]
        set y [expr {$pnp_y0 + $j * $pnp_pitch + 1.99}]
        place sky130_fd_pr__pnp_05v5_W0p68L0p68 pnp${i}_$j $x $y
        set inner [expr {$i >= 1 && $i <= 3 && $j >= 1 && $j <= 3}]
        # base to collector, and for a dummy the emitter too, in li
        set bar_top [expr {$inner ? -1.0 : -0.35}]
        rect li [expr {$x - 0.2}] [expr {$y - 1.39}] [expr {$x + 0.2}] [expr {$y + $bar_top}]
    }
}
proc pnp_x {i} { global pnp_x0 pnp_pitch; return [expr {$pnp_x0 + $i * $pnp_pitch + 1.99}] }
proc pnp_y {j} { global pnp_y0 pnp_pitch; return [expr {$pnp_y0 + $j * $pnp_pitch + 1.99}] }
foreach j {1 3} { hwire met1 [pnp_y $j] [expr {[pnp_x 1] - 0.16}] [expr {[pnp_x 3] + 0.16}] }
foreach i {1 3} { vwire met1 [pnp_x $i] [pnp_y 1] [pnp_y 3] }
set pnp_top [expr {$pnp_y0 + 5 * $pnp_pitch + 0.6}]
set e2_x [expr {([pnp_x 1] + [pnp_x 2]) / 2.0}]
lappend device_pins [list $e2_x [pnp_y 3] e2]
via1 [pnp_x 2] [pnp_y 2]
vwire met2 [pnp_x 2] [pnp_y 2] $pnp_top
via1 [pnp_x 2] $pnp_top
lappend device_pins [list [pnp_x 2] $pnp_top a]
mcon [pnp_x 4] [expr {[pnp_y 4] + 1.6}]
lappend device_pins [list [pnp_x 4] [expr {[pnp_y 4] + 1.6}] vss]

set device_tracks [route $device_pins $device_channel -$track_pitch]

# labels
proc track_label {name tracks pins} {
    set xs [lmap p $pins {expr {[lindex $p 2] eq $name ? [lindex $p 0] : [continue]}}]
    pin_label $name met2 [expr {[lindex [lsort -real $xs] 0] + 0.6}] [dict get $tracks $name]
}
track_label top $top_tracks $top_pins
track_label trim_lo $top_tracks $top_pins
track_label trim_hi $bottom_tracks $bottom_pins
foreach name {vss ph1 ph2 a b e2} { track_label $name $device_tracks $device_pins }
foreach name {vss top trim_hi trim_lo tail d1 d2 ph1 ph2} index {1 2 3 4 5 6 7 8 9} {
    select clear
    findlabel $name
    port make $index
}

write_gds hulref_core
quit -noprompt
