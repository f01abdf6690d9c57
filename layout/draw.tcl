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
