# hulref macro: the leaves' GDS placed and wired on metal 2 and metal 3

drc off
snap internal

source [file join [file dirname [info script]] draw.tcl]

# Leaves come in as GDS, read-only, so that every leaf is written back byte for byte. The
# generators name a device cell by a hash of its parameters, so a cell that two leaves share
# is the same device and the first copy read is kept.
gds readonly true
gds noduplicates true

set leaves {hulref_ota hulref_core hulref_trim hulref_range hulref_buffer hulref_bias hulref_startup hulref_phase}
foreach leaf $leaves {
    if {![file exists build/layout/$leaf.gds]} { error "build/layout/$leaf.gds is missing" }
    gds read build/layout/$leaf.gds
}

# Reading a kit cell drawn on a finer grid can rescale Magic's units, so draw.tcl's um follows
# whatever the grid now is.
set unit [expr {1.0 / round(1.0 / [cif scale out])}]
proc um {x} { global unit; return [expr {int(round($x / $unit))}] }

# each leaf's own extent and port labels, in um
foreach leaf $leaves {
    load $leaf
    select top cell
    set extent($leaf) [lmap v [box values] {expr {$v * $unit}}]
    set netlist [open cells/$leaf.spice]
    regexp -line {^\.subckt\s+\S+\s+(.*)$} [read $netlist] line ports
    close $netlist
    foreach name $ports {
        select clear
        box values -1 -1 -1 -1
        findlabel $name
        if {[box values] eq {-1 -1 -1 -1}} { error "$leaf has no label $name" }
        set label($leaf,$name) [lmap v [lrange [box values] 0 1] {expr {$v * $unit}}]
    }
}

proc leaf_size {leaf} {
    global extent
    lassign $extent($leaf) x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

load hulref
box values 0 0 0 0
select clear

# Places a leaf with its lower-left corner at (x, y), as drawn (plain), upside down (flip),
# turned half round (turn) or on its side with its x axis up (transpose).
proc put {leaf name x y {orient plain}} {
    global frame
    lassign [leaf_size $leaf] w h
    if {$orient eq "transpose"} { lassign [list $h $w] w h }
    set frame($leaf) [list $x $y [expr {$x + $w}] [expr {$y + $h}] $orient]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $leaf
    identify $name
    switch $orient {
        flip { upsidedown }
        turn { upsidedown; sideways }
        transpose { clockwise 90; upsidedown }
    }
    select cell $name
    set b [box values]
    move [expr {[um $x] - [lindex $b 0]}] [expr {[um $y] - [lindex $b 1]}]
    select clear
}

# a point of a leaf's own layout, in the macro
proc at {leaf x y} {
    global extent frame
    lassign $extent($leaf) x1 y1 x2 y2
    lassign $frame($leaf) px py qx qy orient
    set u [expr {$x - $x1}]
    set v [expr {$y - $y1}]
    switch $orient {
        plain { return [list [expr {$px + $u}] [expr {$py + $v}]] }
        flip { return [list [expr {$px + $u}] [expr {$qy - $v}]] }
        turn { return [list [expr {$qx - $u}] [expr {$qy - $v}]] }
        transpose { return [list [expr {$px + $v}] [expr {$py + $u}]] }
    }
}
proc side_of {leaf side} {
    global frame
    return [lindex $frame($leaf) [lsearch {left bottom right top} $side]]
}

# a leaf's port label, in the macro
proc pin_at {leaf name} {
    global label
    return [at $leaf {*}$label($leaf,$name)]
}

# Wires through a list of corners, x1 y1 x2 y2 ...; the ends run on by half the width.
proc run {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}
proc m2 {args} { run met2 0.4 $args }
proc m3 {args} { run met3 0.4 $args }

# met3 from (x1, y1) to the met2 lane at y, across it to x2, and met3 on to (x2, y2)
proc bridge {x1 y1 y x2 y2} {
    via2 $x1 $y1
    m3 $x1 $y1 $x1 $y
    via2 $x1 $y
    m2 $x1 $y $x2 $y
    via2 $x2 $y
    m3 $x2 $y $x2 $y2
    via2 $x2 $y2
}

# via2 cuts over the overlap of two straps
proc via2_field {x1 y1 x2 y2} {
    for {set x [expr {$x1 + 0.4}]} {$x <= $x2 - 0.4} {set x [expr {$x + 0.8}]} {
        for {set y [expr {$y1 + 0.4}]} {$y <= $y2 - 0.4} {set y [expr {$y + 0.8}]} {
            via2 $x $y
        }
    }
}

proc edge_pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# Floorplan
#
#   +--------------+   +-------------+ +
#   | hulref_ota   | | | hulref_bias | | startup, on its side
#   |              | | |             | +
#   +--------------+ | +-------------+
#   === vdd, vss straps; sw, swb, tail, top, ph1 ===
#      +---------+   | +-----------+
#      | core    |   | | phase     |
#   +--+---------+-+ | +-----------+
#   | hulref_trim  | | +-----------+
#   +--------------+ | | buffer    |
#   | hulref_range | | |           |
#   +--------------+ | +-----------+
#   trim pins, vref    vertical straps and the buffer's inputs
#
# The core is turned upside down so that its input pair and switches face the amplifier, and
# the phase generator sits beside the core's switches, away from its input pair. The phase
# generator is turned half round, so that its clock inputs face the right edge and its sw and
# swb columns run up into the strap band. The start-up stands on its side right of the bias, its
# sense end level with the bias's sense output and its gate on the amplifier's gate line.

set margin 8.0
set gap 12.0
set pin_band 12.0
set strap_band 24.0
set column_gap 14.5

put hulref_range xrange $margin $pin_band
put hulref_trim xtrim $margin [expr {[side_of hulref_range top] + $gap}]

# The core's d1 and d2 vias sit under the amplifier's d1 and d2 spines.
lassign $label(hulref_ota,d1) ota_d1_x
lassign $label(hulref_core,d1) core_d1_x core_d1_y
lassign $label(hulref_core,d2) - core_d2_y
set core_d1_via [expr {$core_d1_x - 3.0}]
set core_d2_via [expr {$core_d1_x - 2.0}]
set ota_x $margin
set core_x [expr {$ota_x + $ota_d1_x - [lindex $extent(hulref_ota) 0] - ($core_d1_via - [lindex $extent(hulref_core) 0])}]
put hulref_core xcore $core_x [expr {[side_of hulref_trim top] + $gap}] flip

set vx [side_of hulref_trim right]
set rx [expr {$vx + $column_gap}]
put hulref_buffer xbuf $rx $pin_band

# The phase generator's ph2 output sits level with the core's ph2 line.
lassign [at hulref_core 0 [lindex $label(hulref_core,ph2) 1]] - ph2_y
set ph2_y [expr {$ph2_y - 1.2}]
lassign $extent(hulref_phase) - phase_y1
lassign [leaf_size hulref_phase] - phase_h
set phase_bottom [expr {$ph2_y + [lindex $label(hulref_phase,ph2) 1] - $phase_y1 - $phase_h}]
if {$phase_bottom < [side_of hulref_buffer top] + 8.0} { error "phase generator runs into the buffer" }
put hulref_phase xphase $rx $phase_bottom turn

set channel [expr {max([side_of hulref_core top], [side_of hulref_phase top])}]
set ob [expr {$channel + $strap_band}]
put hulref_ota xota $ota_x $ob
put hulref_bias xbias $rx $ob
set xr [side_of hulref_bias right]

# start-up: its gate label on the amplifier's gate line
lassign [pin_at hulref_ota gate] - gate_y
lassign $extent(hulref_startup) startup_x1
put hulref_startup xstart [expr {$xr + 3.0}] [expr {$gate_y - ([lindex $label(hulref_startup,gate) 0] - $startup_x1)}] transpose

set macro_right [expr {[side_of hulref_startup right] + 3.0}]
set macro_top [expr {max([side_of hulref_ota top], [side_of hulref_bias top], [side_of hulref_startup top]) + $margin}]

# tracks
set swb_y [expr {$ob - 2.0}]
set sw_y [expr {$ob - 3.0}]
set vdd_h [list [expr {$ob - 7.5}] [expr {$ob - 4.5}]]
set vss_h [list [expr {$ob - 12.0}] [expr {$ob - 9.0}]]
set tail_y [expr {$ob - 14.0}]
set top_y [expr {$ob - 16.0}]
set ph1_y [expr {$channel + 2.0}]
set vss_v [list [expr {$vx + 1.5}] [expr {$vx + 3.5}]]
set vdd_v [list [expr {$vx + 4.5}] [expr {$vx + 6.5}]]
set vbp_x [expr {$vx + 8.5}]
set range_sel_x [expr {$vx + 9.5}]
set fb_x [expr {$vx + 10.5}]
set vtrim_x [expr {$vx + 11.5}]
set vref_y 6.0
set hi_y [expr {[side_of hulref_core bottom] - 4.0}]
set lo_y [expr {[side_of hulref_core bottom] - 6.0}]

# Supply straps: met2 across the whole width, met3 up the whole height between the columns
rect met2 0 {*}[lindex $vdd_h 0] $macro_right {*}[lindex $vdd_h 1]
rect met2 0 {*}[lindex $vss_h 0] $macro_right {*}[lindex $vss_h 1]
set strap_low [expr {$pin_band + 2.0}]
rect met3 [lindex $vss_v 0] $strap_low [lindex $vss_v 1] $macro_top
rect met3 [lindex $vdd_v 0] $strap_low [lindex $vdd_v 1] $macro_top
via2_field [lindex $vss_v 0] [lindex $vss_h 0] [lindex $vss_v 1] [lindex $vss_h 1]
via2_field [lindex $vdd_v 0] [lindex $vdd_h 0] [lindex $vdd_v 1] [lindex $vdd_h 1]
set vss_strap [expr {([lindex $vss_v 0] + [lindex $vss_v 1]) / 2.0}]
set vdd_strap [expr {([lindex $vdd_v 0] + [lindex $vdd_v 1]) / 2.0}]

# A met2 supply tap from x, y across to a vertical strap, with two cuts on it.
proc tap {x y strap} {
    m2 $x $y [expr {$strap + 0.8}] $y
    via2 [expr {$strap - 0.5}] $y
    via2 [expr {$strap + 0.5}] $y
}

# amplifier spines
lassign [pin_at hulref_ota vdd] x y
m3 $x $y $x [expr {[lindex $vdd_h 0] + 0.5}]
via2 $x [expr {[lindex $vdd_h 0] + 1.0}]
via2 $x [expr {[lindex $vdd_h 1] - 1.0}]
lassign [pin_at hulref_ota vss] x y
m3 $x $y $x [expr {[lindex $vss_h 0] + 0.5}]
via2 $x [expr {[lindex $vss_h 0] + 1.0}]
via2 $x [expr {[lindex $vss_h 1] - 1.0}]

# leaves to the straps
lassign [at hulref_core 160.3 [lindex $label(hulref_core,vss) 1]] x y
tap $x $y $vss_strap
lassign [at hulref_trim 217.4 [lindex $label(hulref_trim,vdd) 1]] x y
tap $x $y $vdd_strap
lassign [at hulref_trim 208.0 [lindex $label(hulref_trim,vss) 1]] x y
tap $x $y $vss_strap
lassign [at hulref_range 215.5 [lindex $label(hulref_range,vdd) 1]] x y
via1 $x $y
tap $x $y $vdd_strap
lassign [at hulref_range 215.5 [lindex $label(hulref_range,vss) 1]] x y
via1 $x $y
tap $x $y $vss_strap
lassign [at hulref_buffer 0.5 [lindex $label(hulref_buffer,vdd) 1]] x y
via1 $x $y
tap $x $y $vdd_strap
lassign [at hulref_buffer 0.5 [lindex $label(hulref_buffer,vss) 1]] x y
via1 $x $y
tap $x $y $vss_strap

# d1, d2: amplifier spines straight down onto the core's pair tracks
foreach net {d1 d2} via [list $core_d1_via $core_d2_via] track [list $core_d1_y $core_d2_y] {
    lassign [pin_at hulref_ota $net] x y
    lassign [at hulref_core $via $track] cx cy
    if {abs($cx - $x) > 0.001} { error "$net: core via at $cx, spine at $x" }
    m3 $x $y $x $cy
    via2 $x $cy
}

# tail: down from the amplifier's tail bus, along the strap band, down onto the pair's tail track
lassign [at hulref_ota 145.0 [lindex $label(hulref_ota,tail) 1]] ax ay
lassign [at hulref_core 71.3 [lindex $label(hulref_core,tail) 1]] cx cy
bridge $ax $ay $tail_y $cx $cy

# sw, swb: spines down to their tracks, east, then down the phase generator's columns
foreach net {sw swb} y [list $sw_y $swb_y] {
    lassign [pin_at hulref_ota $net] x spine_y
    lassign [pin_at hulref_phase $net] px py
    m3 $x $spine_y $x $y
    via2 $x $y
    m2 $x $y $px $y
    via2 $px $y
    m3 $px $y $px $py
    via2 $px $py
}
lassign [pin_at hulref_phase sw] sw_x
lassign [pin_at hulref_phase swb] swb_x
if {$sw_x >= $swb_x} { error "sw must reach the phase generator left of swb" }

# ph1, ph2: from the core's switch gate tracks east. ph2 runs straight into the phase generator's
# left end; ph1 climbs beside it, crosses above it and drops onto its right end.
foreach net {ph1 ph2} via {101.6 109.6} jog {1.2 -1.2} reach {3.0 4.5} {
    lassign [at hulref_core $via [lindex $label(hulref_core,$net) 1]] x y
    set turn [expr {[side_of hulref_core right] + $reach}]
    via2 $x $y
    m3 $x $y $x [expr {$y + $jog}] $turn [expr {$y + $jog}]
    via2 $turn [expr {$y + $jog}]
    set ph_line($net) [list $turn [expr {$y + $jog}]]
}
lassign $ph_line(ph2) x y
lassign [pin_at hulref_phase ph2] px py
if {abs($py - $y) > 0.001} { error "ph2: phase generator at $py, core line at $y" }
m2 $x $y $px $py
lassign $ph_line(ph1) x y
lassign [pin_at hulref_phase ph1] px py
set climb [expr {$rx - 2.0}]
m2 $x $y $climb $y
bridge $climb $y $ph1_y $px $py

# top: from the core's top track up through the core to the strap band, east, and up into the
# bias beside its pass device's drain line
lassign [at hulref_core 91.2 [lindex $label(hulref_core,top) 1]] x y
lassign [pin_at hulref_bias top] tx ty
set tx [expr {$tx - 0.85}]
bridge $x $y $top_y $tx $ty

# trim_hi, trim_lo: core tracks down to the channel, over to the ends of the trim's row
lassign [at hulref_core 93.7 [lindex $label(hulref_core,trim_hi) 1]] cx cy
lassign [at hulref_trim 200.5 3.36] tx ty
bridge $cx $cy $hi_y $tx $ty
via1 $tx $ty
lassign [at hulref_core 74.5 [lindex $label(hulref_core,trim_lo) 1]] cx cy
lassign [at hulref_trim 6.0 -3.4] tx ty
bridge $cx $cy $lo_y $tx $ty
via1 $tx $ty

# vtrim: east over the trim, across the straps, up to the buffer's inp
lassign [at hulref_trim 156.4 [lindex $label(hulref_trim,vtrim) 1]] x y
lassign [pin_at hulref_buffer inp] - inp_y
via2 $x $y
m3 $x $y [expr {$vx + 0.5}] $y
via2 [expr {$vx + 0.5}] $y
m2 [expr {$vx + 0.5}] $y $vtrim_x $y
via2 $vtrim_x $y
m3 $vtrim_x $y $vtrim_x $inp_y [expr {$rx + 1.0}] $inp_y

# fb: up out of the range's select, across the straps, up to the buffer's inn
lassign [at hulref_range 208.0 3.0] x y
lassign [pin_at hulref_buffer inn] - inn_y
set fb_y [expr {[side_of hulref_range top] + 4.0}]
m3 $x $y $x $fb_y
via2 $x $fb_y
m2 $x $fb_y $fb_x $fb_y
via2 $fb_x $fb_y
m3 $fb_x $fb_y $fb_x $inn_y
via2 $fb_x $inn_y
m2 $fb_x $inn_y [expr {$rx + 1.0}] $inn_y

# Bias lines: the amplifier's lines east, each down or up a met3 jog left of the bias onto its own
# lane's height, and along that lane into the bias. vbp also runs down the column to the buffer.
lassign [at hulref_ota 146.0 [lindex $label(hulref_ota,vbp) 1]] x y
lassign [pin_at hulref_buffer vbp] - buffer_vbp_y
via2 $vbp_x $y
m3 $vbp_x $y $vbp_x $buffer_vbp_y
via2 $vbp_x $buffer_vbp_y
m2 $vbp_x $buffer_vbp_y [expr {$rx + 1.0}] $buffer_vbp_y
foreach net {vbn vbnc vbp vbpc} from {159.9 140.2 146.0 131.9} jog {4.84 4.04 3.24 2.44} {
    lassign [at hulref_ota $from [lindex $label(hulref_ota,$net) 1]] x y
    lassign [pin_at hulref_bias $net] lane_x lane_y
    set jog_x [expr {$rx - $jog}]
    m2 $x $y $jog_x $y
    via2 $jog_x $y
    m3 $jog_x $y $jog_x $lane_y
    via2 $jog_x $lane_y
    m2 $jog_x $lane_y $lane_x $lane_y
}

# gate: off the filter's end, east over the bias to the start-up, with a drop onto the top of the
# bias's gate spine
lassign [pin_at hulref_ota gate] x y
lassign [pin_at hulref_startup gate] sx sy
if {abs($sy - $y) > 0.001} { error "gate: start-up at $sy, amplifier at $y" }
set turn [expr {[side_of hulref_ota right] + 2.0}]
m3 $x $y $turn $y
via2 $turn $y
m2 $turn $y $sx $y
lassign [at hulref_bias 45.6 27.68] bx by
via2 $bx $y
m3 $bx $y $bx $by

# vbn: out of the bias's lane end, up between bias and start-up, and in over the start-up's gate
lassign [pin_at hulref_bias vbn] x y
lassign [pin_at hulref_startup vbn] sx sy
set riser [expr {$xr + 2.0}]
m2 $x $y $riser $y
via2 $riser $y
m3 $riser $y $riser $sy $sx $sy
via2 $sx $sy

# sense: bias to start-up
lassign [pin_at hulref_bias sense] x y
lassign [pin_at hulref_startup sense] sx sy
m2 $x $y $sx $y $sx $sy

# Wires that end on the edge stop half their width short of it.
set edge_end [expr {$macro_right - 0.2}]

# range_sel and en: the buffer's lines out to the right edge; range_sel around to the range
lassign [at hulref_buffer 107.8 [lindex $label(hulref_buffer,range_sel) 1]] x range_sel_y
m2 $x $range_sel_y $edge_end $range_sel_y
lassign [at hulref_buffer 107.8 [lindex $label(hulref_buffer,en) 1]] x en_y
m2 $x $en_y $edge_end $en_y
set around_x [expr {$xr + 2.0}]
set around_y [expr {[side_of hulref_buffer top] + 5.0}]
lassign [at hulref_range 216.3 [lindex $label(hulref_range,range_sel) 1]] rs_x rs_y
bridge $around_x $range_sel_y $around_y $range_sel_x $rs_y
m2 $range_sel_x $rs_y $rs_x $rs_y

# en: up under the start-up's en input, with branches west to the phase generator and the bias
lassign [pin_at hulref_startup en] en_x startup_en_y
set en_top [expr {[side_of hulref_startup bottom] - 0.6}]
via2 $en_x $en_y
m3 $en_x $en_y $en_x $en_top
via2 $en_x $en_top
m2 $en_x $en_top $en_x $startup_en_y
foreach leaf {hulref_phase hulref_bias} {
    lassign [pin_at $leaf en] x y
    via2 $en_x $y
    m2 $en_x $y $x $y
}

# clk, clkdiv in from the right edge to the phase generator's inputs
lassign [pin_at hulref_phase clk] x clk_y
m2 $x $clk_y $edge_end $clk_y
lassign [pin_at hulref_phase clkdiv] x clkdiv_y
m2 $x $clkdiv_y $edge_end $clkdiv_y

# supplies of the bias, start-up and phase generator, each down or up to its horizontal strap
proc drop {x y strap} {
    lassign $strap low high
    set middle [expr {($low + $high) / 2.0}]
    run met3 1.0 [list $x $y $x $middle]
    rect met3 [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
    foreach dy {-0.9 0 0.9} { via2 $x [expr {$middle + $dy}] }
}
lassign [pin_at hulref_bias vdd] x y
set x [expr {$x - 0.3}]
via1 $x $y
m2 $x $y [expr {$xr + 0.6}] $y
via2 [expr {$xr + 0.6}] $y
drop [expr {$xr + 0.6}] $y $vdd_h
foreach at_x {112.0 120.0} {
    lassign [at hulref_bias $at_x [lindex $label(hulref_bias,vss) 1]] x y
    stack $x $y
    drop $x $y $vss_h
}
foreach net {vdd vss} strap [list $vdd_h $vss_h] {
    lassign [pin_at hulref_startup $net] x y
    stack $x $y
    drop $x $y $strap
}

# The phase generator's rails end in vertical met1 bars at its sides, tapped at their labels.
lassign [pin_at hulref_phase vdd] x y
via1 $x $y
m2 $x $y [expr {$rx - 0.9}] $y
via2 [expr {$rx - 0.9}] $y
drop [expr {$rx - 0.9}] $y $vdd_h
lassign [pin_at hulref_phase vss] x y
set phase_right [side_of hulref_phase right]
via1 $x $y
m2 $x $y [expr {$phase_right + 0.9}] $y
via2 [expr {$phase_right + 0.9}] $y
drop [expr {$phase_right + 0.9}] $y $vss_h
# vref: the buffer's output plates straight down to the pin, the range's top end along the pin band
lassign [at hulref_buffer 5.0 -59.5] vref_x -
rect met3 [expr {$vref_x - 1.0}] 0 [expr {$vref_x + 1.0}] [expr {[side_of hulref_buffer bottom] + 1.5}]
lassign [at hulref_range 200.0 [lindex $label(hulref_range,out) 1]] x y
via2 $x $y
run met3 1.0 [list $x $y $x $vref_y $vref_x $vref_y]

# trim bits: down over the trim and the range to the bottom edge
set bit_pins {}
foreach bit {0 1 2 3 4} from {148.0 151.0 154.0 157.0 160.0} {
    lassign [at hulref_trim $from [lindex $label(hulref_trim,trim$bit) 1]] x y
    via2 $x $y
    m3 $x $y $x 0.2
    lappend bit_pins $x
}

# Pins, in the schematic's order
edge_pin vdd met2 0 {*}[lindex $vdd_h 0] 2.0 {*}[lindex $vdd_h 1]
edge_pin vss met2 0 {*}[lindex $vss_h 0] 2.0 {*}[lindex $vss_h 1]
edge_pin clk met2 [expr {$macro_right - 1.0}] [expr {$clk_y - 0.2}] $macro_right [expr {$clk_y + 0.2}]
edge_pin en met2 [expr {$macro_right - 1.0}] [expr {$en_y - 0.2}] $macro_right [expr {$en_y + 0.2}]
edge_pin clkdiv met2 [expr {$macro_right - 1.0}] [expr {$clkdiv_y - 0.2}] $macro_right [expr {$clkdiv_y + 0.2}]
foreach bit {0 1 2 3 4} x $bit_pins {
    edge_pin trim$bit met3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
}
edge_pin range_sel met2 [expr {$macro_right - 1.0}] [expr {$range_sel_y - 0.2}] $macro_right [expr {$range_sel_y + 0.2}]
edge_pin vref met3 [expr {$vref_x - 1.0}] 0 [expr {$vref_x + 1.0}] 1.0

set index 0
foreach name {vdd vss clk en clkdiv trim0 trim1 trim2 trim3 trim4 range_sel vref} {
    select clear
    findlabel $name
    port make [incr index]
    switch $name {
        vdd { port use power; port class inout }
        vss { port use ground; port class inout }
        vref { port use signal; port class output }
        default { port use signal; port class input }
    }
}

# outline of the macro, for the LEF's size
select clear
box values 0 0 [um $macro_right] [um $macro_top]
property FIXED_BBOX "0 0 [um $macro_right] [um $macro_top]"
puts [format "macro %.2f x %.2f um" $macro_right $macro_top]

write_gds hulref
lef write build/layout/hulref.lef -pinonly
quit -noprompt
