# hulref_bias layout from the kit's device generators

drc off
snap internal
load hulref_bias

source [file join [file dirname [info script]] draw.tcl]

# rows of the transistor block, right of the 1.41 x 240 strings
set vss_rail -6.0
set n_bottom 1.5
set p_bottom 19.0
set vdd_rail 25.0
set copy_bottom 28.0
set block_x0 50.0
# The HV wells of two devices must stand 2 um apart, and each reaches about 0.48 um past its ring.
set gap 3.0

# met2 lanes between the NMOS and PMOS rows, NMOS gate nets below PMOS gate nets
set lane_nets {vbn vbnc vbm enb en vbp vbpc gate}
proc lane_y {net} {
    global lane_nets
    return [expr {11.4 + [lsearch $lane_nets $net] * 0.8}]
}
set lane_lo [dict create]
set lane_hi [dict create]
proc reach {net x} { widen lane_lo lane_hi $net $x }

# met3 spines between the strings and the transistors, for nets that cross the rails
set spine [dict create vdd 44.0 dpc 44.8 gate 45.6 vbn 46.4 vbm 47.2]

# 1.41 x 240 strings: Rdn, Rdnc and Rdpc in one row with a dummy at each end

set big_l 240.0
set big_pad [expr {$big_l / 2.0 + 1.0}]
set big_y $big_pad
proc big_x {slot} { return [expr {1.5 + $slot * 2.4}] }
for {set slot 0} {$slot < 18} {incr slot} {
    place sky130_fd_pr__res_high_po_1p41 rd$slot [big_x $slot] $big_y w 1.41 l $big_l guard 0
}
# each string starts and ends at the bottom, joined top first
proc big_string {first last} {
    global big_y big_pad
    for {set slot $first} {$slot < $last} {incr slot} {
        set y [expr {($slot - $first) % 2 == 0 ? $big_y + $big_pad : $big_y - $big_pad}]
        hwire met1 $y [expr {[big_x $slot] - 0.16}] [expr {[big_x [expr {$slot + 1}]] + 0.16}]
    }
}
big_string 1 6
big_string 7 12
big_string 13 16
foreach slot {0 17} {
    vwire met1 [big_x $slot] 0 [expr {2 * $big_pad}]
}

# bottom ends: vss straight down to the rail, the others to channel tracks
set channel [dict create vdd -2.0 dn -2.8 dnc -3.6 dpc -4.4]
foreach slot {0 6 12 17} {
    vwire met1 [big_x $slot] $vss_rail 0
}
foreach {slot net} {1 dn 7 dnc 13 vdd 16 dpc} {
    set y [dict get $channel $net]
    vwire met1 [big_x $slot] $y 0
    via1 [big_x $slot] $y
}

# NMOS row, gates up: diodes for vbn, vbnc and vbm, the PMOS bias sinks, power-down

proc ring_left {x nf l} { return [expr {$x - [ring_x $nf $l]}] }
proc next_x {x nf l nf2 l2} { global gap; return [expr {$x + [ring_x $nf $l] + $gap + [ring_x $nf2 $l2]}] }

set mdn_x [expr {$block_x0 + [ring_x 1 16]}]
set mdnc_x [next_x $mdn_x 1 16 1 4]
set mdm_x [next_x $mdnc_x 1 4 1 2]
set msp_x [next_x $mdm_x 1 2 1 2]
set mspc_x [next_x $msp_x 1 2 1 2]
set menn_x [next_x $mspc_x 1 2 1 0.5]
set mon_x [next_x $menn_x 1 0.5 1 1]
set monc_x [next_x $mon_x 1 1 1 1]

set vss_ring [expr {$n_bottom - 0.655}]
proc nmos {name x w l} {
    global n_bottom
    fet n $name $x [expr {$n_bottom + $w / 2.0}] $w $l 1 top
}
proc n_pad {w} { global n_bottom; return [expr {$n_bottom + $w + [pad_offset n]}] }
proc n_gate {x w net} {
    riser $x [n_pad $w] [lane_y $net]
    reach $net $x
}
proc n_drain {x w l net} {
    global n_bottom
    set xd [strip_x $x 1 $l 1]
    set y [expr {$n_bottom + $w / 2.0}]
    stack $xd $y
    vwire3 $xd [expr {$y - 0.2}] [expr {[lane_y $net] + 0.2}]
    via2 $xd [lane_y $net]
    reach $net $xd
}
proc n_diode {x w l net} {
    global n_bottom
    set xd [strip_x $x 1 $l 1]
    set pad [n_pad $w]
    rect met1 [expr {$xd - 0.115}] [expr {$n_bottom + $w}] [expr {$xd + 0.115}] [expr {$pad + 0.115}]
    rect met1 $x [expr {$pad - 0.115}] [expr {$xd + 0.115}] [expr {$pad + 0.115}]
    n_gate $x $w $net
}
proc n_vss {x l} {
    global n_bottom vss_ring vss_rail
    to_rail [strip_x $x 1 $l 0] $n_bottom $vss_ring $vss_rail
}

nmos mdn $mdn_x 8 16
nmos mdnc $mdnc_x 2 4
nmos mdm $mdm_x 2 2
nmos msp $msp_x 2 2
nmos mspc $mspc_x 2 2
nmos menn $menn_x 1 0.5
nmos mon $mon_x 1 1
nmos monc $monc_x 1 1

n_diode $mdn_x 8 16 vbn
n_diode $mdnc_x 2 4 vbnc
n_diode $mdm_x 2 2 vbm
n_gate $msp_x 2 vbm
n_gate $mspc_x 2 vbm
n_gate $menn_x 1 en
n_gate $mon_x 1 enb
n_gate $monc_x 1 enb
n_drain $msp_x 2 2 vbp
n_drain $mspc_x 2 2 vbpc
n_drain $menn_x 1 0.5 enb
n_drain $mon_x 1 1 vbn
n_drain $monc_x 1 1 vbnc
foreach x [list $mdm_x $msp_x $mspc_x] { n_vss $x 2 }
n_vss $menn_x 0.5
n_vss $mon_x 1
n_vss $monc_x 1

# the diode strings' ends, and the rings of those two to vss
foreach {x l net} [list $mdn_x 16 dn $mdnc_x 4 dnc] {
    set xs [strip_x $x 1 $l 0]
    set y [dict get $channel $net]
    vwire met1 $xs $y $n_bottom
    via1 $xs $y
    hwire met2 $y [expr {[big_x [expr {$net eq "dn" ? 1 : 7}]] - 0.16}] [expr {$xs + 0.16}]
    mcon $x $vss_ring
    vwire met1 $x $vss_rail $vss_ring
}

# PMOS row, gates down, wells on vdd

set mdpc_x [expr {$block_x0 + [ring_x 1 8]}]
set mdp_x [next_x $mdpc_x 1 8 1 2]
set mcnc_x [next_x $mdp_x 1 2 1 2]
set menp_x [next_x $mcnc_x 1 2 1 0.5]
set mog_x [next_x $menp_x 1 0.5 1 1]
set mop_x [next_x $mog_x 1 1 1 1]
set mopc_x [next_x $mop_x 1 1 1 1]

proc pmos {name x w l} {
    global p_bottom
    fet p $name $x [expr {$p_bottom + $w / 2.0}] $w $l 1 bottom
}
proc p_pad {} { global p_bottom; return [expr {$p_bottom - [pad_offset p]}] }
proc p_gate {x net} {
    riser $x [p_pad] [lane_y $net]
    reach $net $x
}
proc p_drain {x w l net} {
    global p_bottom
    set xd [strip_x $x 1 $l 1]
    set y [expr {$p_bottom + $w / 2.0}]
    stack $xd $y
    vwire3 $xd [expr {[lane_y $net] - 0.2}] [expr {$y + 0.2}]
    via2 $xd [lane_y $net]
    reach $net $xd
}
proc p_diode {x l net} {
    global p_bottom
    set xd [strip_x $x 1 $l 1]
    set pad [p_pad]
    rect met1 [expr {$xd - 0.115}] [expr {$pad - 0.115}] [expr {$xd + 0.115}] $p_bottom
    rect met1 $x [expr {$pad - 0.115}] [expr {$xd + 0.115}] [expr {$pad + 0.115}]
    p_gate $x $net
}
proc p_vdd {x w l} {
    global p_bottom vdd_rail
    set top [expr {$p_bottom + $w}]
    to_rail [strip_x $x 1 $l 0] $top [expr {$top + 0.655}] $vdd_rail
}

pmos mdpc $mdpc_x 2 8
pmos mdp $mdp_x 4 2
pmos mcnc $mcnc_x 4 2
pmos menp $menp_x 1 0.5
pmos mog $mog_x 1 1
pmos mop $mop_x 1 1
pmos mopc $mopc_x 1 1

p_diode $mdpc_x 8 vbpc
p_diode $mdp_x 2 vbp
p_gate $mcnc_x vbp
foreach x [list $menp_x $mog_x $mop_x $mopc_x] { p_gate $x en }
p_drain $mcnc_x 4 2 vbnc
p_drain $menp_x 1 0.5 enb
p_drain $mog_x 1 1 gate
p_drain $mop_x 1 1 vbp
p_drain $mopc_x 1 1 vbpc
p_vdd $mdp_x 4 2
p_vdd $mcnc_x 4 2
p_vdd $menp_x 1 0.5
foreach x [list $mog_x $mop_x $mopc_x] { p_vdd $x 1 1 }

# Mdpc's source is dpc, so its ring goes to vdd on its own
set mdpc_ring [expr {$p_bottom + 2.655}]
mcon $mdpc_x $mdpc_ring
vwire met1 $mdpc_x $mdpc_ring $vdd_rail
set dpc_y [expr {$p_bottom + 1.0}]
set dpc_strip [strip_x $mdpc_x 1 8 0]
via1 $dpc_strip $dpc_y
hwire met2 $dpc_y [expr {[dict get $spine dpc] - 0.185}] [expr {$dpc_strip + 0.16}]
via2 [dict get $spine dpc] $dpc_y
vwire3 [dict get $spine dpc] [expr {[dict get $channel dpc] - 0.2}] [expr {$dpc_y + 0.2}]
via2 [dict get $spine dpc] [dict get $channel dpc]
hwire met2 [dict get $channel dpc] [expr {[big_x 16] - 0.16}] [expr {[dict get $spine dpc] + 0.185}]

# Pass device and copies, gates down, each in its own well tied to its source.
# 12 um fingers, five for the pass device, two each for Mcn and Mcm and one for Msense

set copy_w 12.0
set copy_l 6.0
set copies {mcn 2 mpass 5 mcm 2 msense 1}
set copy_x [dict create]
set x $block_x0
foreach {name nf} $copies {
    set x [expr {$x + [ring_x $nf $copy_l]}]
    dict set copy_x $name $x
    fet p $name $x [expr {$copy_bottom + $copy_w / 2.0}] $copy_w $copy_l $nf bottom
    set x [expr {$x + [ring_x $nf $copy_l] + $gap}]
}
set copies_right [expr {$x - $gap}]

# gate: one bar along all gate pads, out to its spine
set copy_pad [expr {$copy_bottom - [pad_offset p]}]
set gate_x [dict get $spine gate]
rect met1 [expr {$gate_x - 0.16}] [expr {$copy_pad - 0.115}] \
    [expr {[finger_x [dict get $copy_x msense] 1 $copy_l 0] + $copy_l / 2.0 - 0.02}] [expr {$copy_pad + 0.115}]
stack $gate_x $copy_pad

# sources on met2 across the top of each diffusion, tied to the ring on the left
set source_y [expr {$copy_bottom + $copy_w - 2.0}]
foreach {name nf} $copies {
    set x [dict get $copy_x $name]
    set ring [ring_left $x $nf $copy_l]
    set first [strip_x $x $nf $copy_l 0]
    mcon $ring $source_y
    rect met1 [expr {$ring - 0.16}] [expr {$source_y - 0.16}] [expr {$first + 0.115}] [expr {$source_y + 0.16}]
    for {set k 0} {$k <= $nf} {incr k 2} { via1 [strip_x $x $nf $copy_l $k] $source_y }
    hwire met2 $source_y [expr {$first - 0.16}] [expr {[strip_x $x $nf $copy_l [expr {$nf - $nf % 2}]] + 0.16}]
}

# drains on met2 across the bottom, each device at its own height so that vbn and vbm pass to their spines
set drain_y [dict create mcn 30.0 mpass 31.0 mcm 32.0 msense 30.0]
foreach {name nf} $copies {
    set x [dict get $copy_x $name]
    set y [dict get $drain_y $name]
    set last [expr {$nf - 1 + $nf % 2}]
    for {set k 1} {$k <= $nf} {incr k 2} { via1 [strip_x $x $nf $copy_l $k] $y }
    hwire met2 $y [expr {[strip_x $x $nf $copy_l 1] - 0.16}] [expr {[strip_x $x $nf $copy_l $last] + 1.5}]
}
foreach {name net} {mcn vbn mcm vbm} {
    set xs [dict get $spine $net]
    set y [dict get $drain_y $name]
    hwire met2 $y [expr {$xs - 0.185}] [strip_x [dict get $copy_x $name] 2 $copy_l 1]
    via2 $xs $y
    vwire3 $xs [expr {[lane_y $net] - 0.2}] [expr {$y + 0.2}]
    via2 $xs [lane_y $net]
    reach $net $xs
}
vwire3 $gate_x [expr {[lane_y gate] - 0.2}] [expr {$copy_pad + 0.2}]
via2 $gate_x [lane_y gate]
reach gate $gate_x

# 0.35 x 40 row: Rn (5), Rp (2), Rm (5) and Rs (10) with a dummy at each end.
# The odd strings start on vdd at the top and the even ones at the bottom, so every string ends at the bottom.

set small_l 40.0
set small_pad [expr {$small_l / 2.0 + 1.0}]
set small_y [expr {47.0 + $small_pad}]
set small_bottom [expr {$small_y - $small_pad}]
set small_top [expr {$small_y + $small_pad}]
proc small_x {slot} { return [expr {52.0 + $slot * 2.0}] }
for {set slot 0} {$slot < 24} {incr slot} {
    place sky130_fd_pr__res_high_po_0p35 rs$slot [small_x $slot] $small_y w 0.35 l $small_l guard 0
}
proc small_string {first last start} {
    global small_bottom small_top
    for {set slot $first} {$slot < $last} {incr slot} {
        set at_top [expr {($slot - $first) % 2 == 0}]
        if {$start eq "top"} { set at_top [expr {!$at_top}] }
        set y [expr {$at_top ? $small_top : $small_bottom}]
        hwire met1 $y [expr {[small_x $slot] - 0.16}] [expr {[small_x [expr {$slot + 1}]] + 0.16}]
    }
}
small_string 1 5 top
small_string 6 7 bottom
small_string 8 12 top
small_string 13 22 bottom
foreach slot {0 23} {
    vwire met1 [small_x $slot] $small_bottom $small_top
}

# vdd above and below the row, both to the vdd spine
set vdd_top [expr {$small_top + 1.5}]
set vdd_bottom 42.0
foreach slot {0 1 8 23} {
    vwire met1 [small_x $slot] $small_top $vdd_top
    via1 [small_x $slot] $vdd_top
}
foreach slot {6 13} {
    vwire met1 [small_x $slot] $vdd_bottom $small_bottom
    via1 [small_x $slot] $vdd_bottom
}
set vdd_x [dict get $spine vdd]
hwire met2 $vdd_top [expr {$vdd_x - 0.185}] [expr {[small_x 23] + 0.16}]
hwire met2 $vdd_bottom [expr {$vdd_x - 0.185}] [expr {[small_x 13] + 0.16}]
hwire met2 [dict get $channel vdd] [expr {[big_x 13] - 0.16}] [expr {$vdd_x + 0.185}]
foreach y [list [dict get $channel vdd] $vdd_bottom $vdd_top] { via2 $vdd_x $y }
stack $vdd_x $vdd_rail
vwire3 $vdd_x [expr {[dict get $channel vdd] - 0.2}] [expr {$vdd_top + 0.2}]

# each string's end down to its device's sources
foreach {slot name y} {5 mcn 42.8 7 mpass 43.6 12 mcm 44.4 22 msense 45.2} {
    set x [small_x $slot]
    vwire met1 $x $y $small_bottom
    via1 $x $y
    set drop [strip_x [dict get $copy_x $name] [dict get $copies $name] $copy_l 0]
    hwire met2 $y [expr {min($x, $drop) - 0.185}] [expr {max($x, $drop) + 0.185}]
    via2 $drop $y
    vwire3 $drop [expr {$source_y - 0.2}] [expr {$y + 0.2}]
    via2 $drop $source_y
}

# rails
set right_x [expr {$copies_right + 1.0}]
rect met1 0 [expr {$vss_rail - 0.5}] $right_x [expr {$vss_rail + 0.5}]
rect met1 [expr {$vdd_x - 0.5}] [expr {$vdd_rail - 0.5}] $right_x [expr {$vdd_rail + 0.5}]

# lanes
foreach net $lane_nets {
    hwire met2 [lane_y $net] [expr {[dict get $lane_lo $net] - 0.185}] [expr {[dict get $lane_hi $net] + 0.185}]
}

# ports in the schematic's order
pin_label vdd met1 [expr {$right_x - 0.5}] $vdd_rail
pin_label vss met1 [expr {$right_x - 0.5}] $vss_rail
pin_label en met2 [dict get $lane_hi en] [lane_y en]
pin_label gate met2 [dict get $lane_hi gate] [lane_y gate]
pin_label top met2 [expr {[strip_x [dict get $copy_x mpass] 5 $copy_l 5] + 1.2}] [dict get $drain_y mpass]
foreach net {vbp vbpc vbn vbnc} {
    pin_label $net met2 [dict get $lane_hi $net] [lane_y $net]
}
pin_label sense met2 [expr {[strip_x [dict get $copy_x msense] 1 $copy_l 1] + 1.2}] [dict get $drain_y msense]
pin_label enb met2 [dict get $lane_hi enb] [lane_y enb]
foreach name {vdd vss en gate top vbp vbpc vbn vbnc sense} index {1 2 3 4 5 6 7 8 9 10} {
    select clear
    findlabel $name
    port make $index
}

write_gds hulref_bias
quit -noprompt
