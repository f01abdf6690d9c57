# Drawing helpers shared by the leaf scripts. Coordinates are in um on the 5 nm grid.

proc um {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect met1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect met2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect met2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect met3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect met1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

proc hwire {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

proc pin_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Places a generated device with its bounding box centred on (x, y).
proc place {device name x y args} {
    box values 0 0 0 0
    if {[magic::gencell sky130::$device $name {*}$args] != 0} {
        error "generator failed for $name"
    }
    select cell $name
    set b [box values]
    move [expr {[um $x] - ([lindex $b 0] + [lindex $b 2]) / 2}] \
         [expr {[um $y] - ([lindex $b 1] + [lindex $b 3]) / 2}]
    select clear
}

proc write_gds {cell} {
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
}

# Generated MOS geometry, relative to the centre of the diffusion: strip k is
# source or drain k, finger k the gate k.
proc diff_half {nf l} { return [expr {($nf * $l + ($nf - 1) * 0.29) / 2.0 + 0.29}] }
proc strip_x {x nf l k} { return [expr {$x - [diff_half $nf $l] + 0.145 + $k * ($l + 0.29)}] }
proc finger_x {x nf l k} { return [expr {$x - [diff_half $nf $l] + 0.29 + $l / 2.0 + $k * ($l + 0.29)}] }
proc ring_x {nf l} { return [expr {[diff_half $nf $l] + 0.525}] }
proc pad_offset {kind} { return [expr {$kind eq "n" ? 0.275 : 0.32}] }

# Places a transistor by the centre of its diffusion. With gate contacts on
# one side only, the generator centres the cell half a contact row away.
proc fet {kind name x y w l nf gates} {
    set device [expr {$kind eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set shift [expr {$kind eq "n" ? 0.155 : 0.18}]
    switch $gates {
        top    { place $device $name $x [expr {$y + $shift}] w $w l $l nf $nf guard 1 botc 0 }
        bottom { place $device $name $x [expr {$y - $shift}] w $w l $l nf $nf guard 1 topc 0 }
        both   { place $device $name $x $y w $w l $l nf $nf guard 1 }
    }
}

# a source strip run out to a rail, tied to the guard ring where it crosses it
proc to_rail {x from ring rail} {
    rect met1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $rail
    mcon $x $ring
}

proc via3 {x y} {
    rect met3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect met4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack {x y} { via1 $x $y; via2 $x $y }

proc riser {x from to} {
    rect met1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $to
    via1 $x $to
}

proc vwire3 {x y1 y2} { rect met3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }
proc hwire3 {y x1 x2} { rect met3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}] }

# widens the span that lo and hi (dicts named by the caller, global) hold for key to take value
proc widen {lo_name hi_name key value} {
    upvar #0 $lo_name lo $hi_name hi
    if {![dict exists $lo $key] || $value < [dict get $lo $key]} { dict set lo $key $value }
    if {![dict exists $hi $key] || $value > [dict get $hi $key]} { dict set hi $key $value }
}
