# hulref_trim layout from the kit's device generators

# sizes
set segment_w 5.73
set segment_l 4.72
set switch_w 1.0
set switch_l 0.5

set pitch 6.5        ;# resistor slot, and one switch column per slot
set track 0.7
set pin 0.7          ;# source and drain jogs either side of a gate

drc off
snap internal
load hulref_trim

source [file join [file dirname [info script]] draw.tcl]

# Extents of the generated cells about their centres
set head_in 2.335    ;# met1 head of a segment, inner and outer edge
set head_out 4.38
set head_half 2.845
set segment_half 4.64
set nmos_half 1.795  ;# guard ring cells
set pmos_half 1.985
set nring 1.465      ;# middle of the ring's li, top and bottom
set pring 1.51
set ngate 0.775      ;# middle of the gate contacts
set pgate 0.82

# Pins of each net on a met2 track, drawn from the first to the last at the end
set tracks [dict create]
proc on_track {net y x} {
    global tracks
    dict lappend tracks "$net $y" $x
    via1 $x $y
}

proc draw_tracks {} {
    global tracks
    dict for {key xs} $tracks {
        lassign $key net y
        set xs [lsort -real $xs]
        hwire met2 $y [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
    }
}

# Source and drain strips jogged out to the pin columns
proc jogs {x y sides} {
    global switch_w pin
    foreach side $sides {
        rect met1 [expr {$x + $side * 0.28}] [expr {$y - $switch_w / 2.0}] \
            [expr {$x + $side * ($pin + 0.16)}] [expr {$y + $switch_w / 2.0}]
    }
}

# An inverter's source goes to its own guard ring in li
proc source_to_ring {x y} {
    rect li [expr {$x - 1.06}] [expr {$y - 0.085}] [expr {$x - 0.4}] [expr {$y + 0.085}]
}

# Tap string: D R0 .. R30 D, tap k between slots k and k + 1
for {set slot 0} {$slot < 33} {incr slot} {
    place sky130_fd_pr__res_high_po_5p73 segment$slot [expr {$slot * $pitch}] 0 \
        w $segment_w l $segment_l guard 0
}
proc gap {k} { global pitch; return [expr {($k + 0.5) * $pitch}] }

# Even taps join two heads at the bottom and odd taps at the top, so the taps are taken at the contacts
# and no resistor body is added. The odd taps come down in met2 over their gap. The end taps reach
# into the gap only and leave the dummies out.
set drop_top [expr {-$segment_half - 0.25}]
for {set k 0} {$k < 32} {incr k} {
    set g [gap $k]
    set left [expr {$k > 0 ? $g - $pitch / 2.0 + $head_half - 0.3 : $g - 0.16}]
    set right [expr {$k < 31 ? $g + $pitch / 2.0 - $head_half + 0.3 : $g + 0.16}]
    if {$k % 2 == 0} {
        rect met1 $left -$head_out $right -$head_in
    } else {
        rect met1 $left $head_in $right $head_out
        via1 $g [expr {($head_in + $head_out) / 2.0}]
        vwire met2 $g $drop_top [expr {($head_in + $head_out) / 2.0}]
        via1 $g $drop_top
    }
}

# Rows below the string: level-1 switches in A (n) and B (p), the other levels and inverters in C (n) and D (p).
# A transmission gate's two gates sit at the same x, so each gate net has two tracks, the n gates
# landing on the upper one and the p gates (suffix _p) on the lower one.
set vss_top [expr {$drop_top - 1.2}]
set row_a [expr {$vss_top - 0.5 - $nmos_half}]
set ab_top [expr {$row_a - $nmos_half - 0.4}]
set ab_tracks {trim0 trim0b trim0b_p trim0_p}
set row_b [expr {$ab_top - ([llength $ab_tracks] - 1) * $track - 0.4 - $pmos_half}]
set bc_top [expr {$row_b - $pmos_half - 0.4}]
set bc_tracks {vdd sel1 sel2 sel3 sel4 vtrim vss}
set row_c [expr {$bc_top - ([llength $bc_tracks] - 1) * $track - 0.5 - $nmos_half}]
set cd_top [expr {$row_c - $nmos_half - 0.4}]
set cd_tracks {trim1 trim1b trim2 trim2b trim3 trim3b trim4 trim4b trim4b_p trim4_p trim3b_p trim3_p trim2b_p trim2_p trim1b_p trim1_p}
set row_d [expr {$cd_top - ([llength $cd_tracks] - 1) * $track - 0.4 - $pmos_half}]
set vdd_bottom [expr {$row_d - $pmos_half - 0.5}]

proc track_y {tracks top name} {
    global track
    return [expr {$top - [lsearch -exact $tracks $name] * $track}]
}
foreach name $ab_tracks { set y_$name [track_y $ab_tracks $ab_top $name] }
foreach name $bc_tracks { set y_$name [track_y $bc_tracks $bc_top $name] }
foreach name $cd_tracks { set y_$name [track_y $cd_tracks $cd_top $name] }

# Level 1: one transmission gate under each tap, its source on the tap drop
proc gate_pair {bit odd} {
    if {$odd} { return [list trim$bit trim${bit}b_p] }
    return [list trim${bit}b trim${bit}_p]
}
for {set k 0} {$k < 32} {incr k} {
    set g [gap $k]
    set x [expr {$g + $pin}]
    place sky130_fd_pr__nfet_g5v0d10v5 n1_$k $x $row_a w $switch_w l $switch_l nf 1 guard 1
    place sky130_fd_pr__pfet_g5v0d10v5 p1_$k $x $row_b w $switch_w l $switch_l nf 1 guard 1
    jogs $x $row_a {-1 1}
    jogs $x $row_b {-1 1}

    set top [expr {$k % 2 == 0 ? -$head_out : $drop_top}]
    vwire met1 $g $top $row_b
    vwire met1 [expr {$x + $pin}] $row_a $y_sel1
    on_track sel1_[expr {$k / 2}] $y_sel1 [expr {$x + $pin}]

    lassign [gate_pair 0 [expr {$k % 2}]] ngate_net pgate_net
    vwire met1 $x [expr {$row_a - $ngate}] [set y_$ngate_net]
    on_track $ngate_net [set y_$ngate_net] $x
    vwire met1 $x [expr {$row_b + $pgate}] [set y_$pgate_net]
    on_track $pgate_net [set y_$pgate_net] $x

    mcon [expr {$x + $pin}] [expr {$row_a + $nring}]
    vwire met1 [expr {$x + $pin}] [expr {$row_a + $nring}] $vss_top
    on_track vss $vss_top [expr {$x + $pin}]
    mcon $g [expr {$row_b - $pring}]
    vwire met1 $g [expr {$row_b - $pring}] $y_vdd
    on_track vdd $y_vdd $g
}

# Levels 2 to 5: the switch fed by sel(L-1)_m sits in column m * 2^(L-1) + 2^(L-2) - 1, inside the span of its input.
# This leaves columns 15 and 31 free, and the slots of the dummies give -1 and 32.
proc column_x {j} { global pitch; return [expr {($j + 1) * $pitch}] }
proc node_net {level index} {
    if {$level == 5} { return vtrim }
    return sel${level}_$index
}
for {set level 2} {$level <= 5} {incr level} {
    set span [expr {1 << ($level - 1)}]
    set offset [expr {$span / 2 - 1}]
    for {set m 0} {$m < (32 >> ($level - 1))} {incr m} {
        set x [column_x [expr {$m * $span + $offset}]]
        set name ${level}_$m
        place sky130_fd_pr__nfet_g5v0d10v5 n$name $x $row_c w $switch_w l $switch_l nf 1 guard 1
        place sky130_fd_pr__pfet_g5v0d10v5 p$name $x $row_d w $switch_w l $switch_l nf 1 guard 1
        jogs $x $row_c {-1 1}
        jogs $x $row_d {-1 1}

        set input [node_net [expr {$level - 1}] $m]
        set output [node_net $level [expr {$m / 2}]]
        set y_in [set y_sel[expr {$level - 1}]]
        set y_out [expr {$level == 5 ? $y_vtrim : [set y_sel$level]}]
        vwire met1 [expr {$x - $pin}] $row_d $y_in
        on_track $input $y_in [expr {$x - $pin}]
        vwire met1 [expr {$x + $pin}] $row_d $y_out
        on_track $output $y_out [expr {$x + $pin}]

        lassign [gate_pair [expr {$level - 1}] [expr {$m % 2}]] ngate_net pgate_net
        vwire met1 $x [expr {$row_c - $ngate}] [set y_$ngate_net]
        on_track $ngate_net [set y_$ngate_net] $x
        vwire met1 $x [expr {$row_d + $pgate}] [set y_$pgate_net]
        on_track $pgate_net [set y_$pgate_net] $x
    }
}

# Bit inverters: bit 0 at the left end of rows A and B, bits 1 to 4 in the free columns of C and D.
# Gate and drain run straight from n to p and join both copies of each gate track.
proc inverter {bit x row_n row_p} {
    global pin ngate pgate switch_w switch_l
    place sky130_fd_pr__nfet_g5v0d10v5 ninv$bit $x $row_n w $switch_w l $switch_l nf 1 guard 1
    place sky130_fd_pr__pfet_g5v0d10v5 pinv$bit $x $row_p w $switch_w l $switch_l nf 1 guard 1
    jogs $x $row_n 1
    jogs $x $row_p 1
    source_to_ring $x $row_n
    source_to_ring $x $row_p
    vwire met1 $x [expr {$row_n - $ngate}] [expr {$row_p + $pgate}]
    vwire met1 [expr {$x + $pin}] $row_n $row_p
    foreach net [list trim$bit trim${bit}_p] {
        global y_$net
        on_track $net [set y_$net] $x
    }
    foreach net [list trim${bit}b trim${bit}b_p] {
        global y_$net
        on_track $net [set y_$net] [expr {$x + $pin}]
    }
}
set inverter_x0 [expr {[gap -1] + $pin}]
inverter 0 $inverter_x0 $row_a $row_b
foreach bit {1 2 3 4} column {-1 15 31 32} {
    inverter $bit [column_x $column] $row_c $row_d
}

# Rings of rows C and D
for {set column -1} {$column <= 32} {incr column} {
    set x [column_x $column]
    mcon $x [expr {$row_c + $nring}]
    vwire met1 $x [expr {$row_c + $nring}] $y_vss
    on_track vss $y_vss $x
    mcon $x [expr {$row_d - $pring}]
    vwire met1 $x [expr {$row_d - $pring}] $vdd_bottom
    on_track vdd $vdd_bottom $x
}

# Ring of the bit-0 inverter
mcon [expr {$inverter_x0 + $pin}] [expr {$row_a + $nring}]
vwire met1 [expr {$inverter_x0 + $pin}] [expr {$row_a + $nring}] $vss_top
on_track vss $vss_top [expr {$inverter_x0 + $pin}]
mcon [expr {$inverter_x0 - $pin}] [expr {$row_b - $pring}]
vwire met1 [expr {$inverter_x0 - $pin}] [expr {$row_b - $pring}] $y_vdd
on_track vdd $y_vdd [expr {$inverter_x0 - $pin}]

# Dummy segments: both heads to vss
foreach slot {0 32} {
    set x [expr {$slot * $pitch}]
    rect met1 [expr {$x - 0.5}] -$head_out [expr {$x + 0.5}] $head_out
    vwire met1 $x -$head_out $vss_top
    on_track vss $vss_top $x
}

# Supply joins at the ends
set x_vss [expr {$inverter_x0 - $pmos_half - 1.0}]
vwire met1 $x_vss $y_vss $vss_top
on_track vss $vss_top $x_vss
on_track vss $y_vss $x_vss
set x_vdd [expr {[column_x 32] + $pmos_half + 1.0}]
vwire met1 $x_vdd $vdd_bottom $y_vdd
on_track vdd $y_vdd $x_vdd
on_track vdd $vdd_bottom $x_vdd

draw_tracks

# labels
pin_label vdd met2 [expr {$x_vdd - 0.6}] $vdd_bottom
pin_label vss met2 [expr {$x_vss + 0.6}] $vss_top
pin_label trim_hi met1 [gap 31] [expr {$head_in + 0.3}]
pin_label trim_lo met1 [gap 0] [expr {-($head_in + $head_out) / 2.0}]
pin_label trim0 met2 [expr {$inverter_x0 + 0.35}] $y_trim0
foreach bit {1 2 3 4} column {-1 15 31 32} side {1 1 -1 -1} {
    pin_label trim$bit met2 [expr {[column_x $column] + $side * 0.35}] [set y_trim$bit]
}
pin_label vtrim met2 [expr {[column_x 7] + $pin + 1.0}] $y_vtrim
foreach name {vdd vss trim_hi trim_lo trim0 trim1 trim2 trim3 trim4 vtrim} index {1 2 3 4 5 6 7 8 9 10} {
    select clear
    findlabel $name
    port make $index
}

write_gds hulref_trim
quit -noprompt
