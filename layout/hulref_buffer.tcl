# hulref_buffer layout from the kit's device generators

drc off
snap internal
load hulref_buffer

source [file join [file dirname [info script]] draw.tcl]

# gate pads of fingers first to last, joined at exactly the pad height
proc gate_bar {kind x y w l nf first last side} {
    set pad_y [expr {$y + $side * ($w / 2.0 + [pad_offset $kind])}]
    rect met1 [expr {[finger_x $x $nf $l $first] - $l / 2.0 + 0.02}] [expr {$pad_y - 0.115}] \
        [expr {[finger_x $x $nf $l $last] + $l / 2.0 - 0.02}] [expr {$pad_y + 0.115}]
    return $pad_y
}

# rows and rails
set nmos_y 8.3
set pair_y 25.0
set pmos_y 38.5
set nmos_w 12.0
set pmos_w 4.0
set right_x 107.5
rect met1 0 0 $right_x 1.0
rect met1 0 41.8 $right_x 42.8
set vss_ring [expr {$nmos_y - $nmos_w / 2.0 - 0.655}]
set vdd_ring [expr {$pmos_y + $pmos_w / 2.0 + 0.655}]

# mirror load and output sink
# Two NMOS rings laid over each other leave their HV n-tip implants 0.66 um
# apart (hvntm.2), so these rings stand 1.5 um apart.
set mirror_x 12.0
set sink_x [expr {$mirror_x + [ring_x 2 4] + 1.5 + [ring_x 12 4]}]
fet n mirror $mirror_x $nmos_y $nmos_w 4 2 top
fet n sink $sink_x $nmos_y $nmos_w 4 12 top
set nmos_bottom [expr {$nmos_y - $nmos_w / 2.0}]
set nmos_top [expr {$nmos_y + $nmos_w / 2.0}]

to_rail [strip_x $mirror_x 2 4 1] $nmos_bottom $vss_ring 0.5
set d1_x [strip_x $mirror_x 2 4 0]
set pad_y [gate_bar n $mirror_x $nmos_y $nmos_w 4 2 0 1 1]
rect met1 [expr {$d1_x - 0.115}] $nmos_top [expr {$d1_x + 0.115}] [expr {$pad_y + 0.115}]
rect met1 [expr {$d1_x - 0.115}] [expr {$pad_y - 0.115}] [finger_x $mirror_x 2 4 0] [expr {$pad_y + 0.115}]
set o1_mirror_x [strip_x $mirror_x 2 4 2]
via1 $o1_mirror_x [expr {$nmos_y + 4.0}]

set out_low_y [expr {$nmos_y + 3.0}]
for {set k 0} {$k <= 12} {incr k} {
    set x [strip_x $sink_x 12 4 $k]
    if {$k % 2 == 0} {
        to_rail $x $nmos_bottom $vss_ring 0.5
    } else {
        via1 $x $out_low_y
    }
}
hwire met2 $out_low_y [expr {[strip_x $sink_x 12 4 1] - 0.16}] [expr {[strip_x $sink_x 12 4 11] + 0.16}]

# Rz string, o1 at the bottom of the first unit
set rz_y 27.0
set rz_x {73.5 75.9 78.3}
foreach x $rz_x name {rz_a rz_b rz_c} {
    place sky130_fd_pr__res_high_po_1p41 $name $x $rz_y w 1.41 l 24.06 guard 0
}
set sink_pad_y [gate_bar n $sink_x $nmos_y $nmos_w 4 12 0 11 1]
rect met1 [finger_x $sink_x 12 4 11] [expr {$sink_pad_y - 0.115}] [lindex $rz_x 0] [expr {$sink_pad_y + 0.115}]
rect met1 [lindex $rz_x 0] [expr {$rz_y + 12.5}] [lindex $rz_x 1] [expr {$rz_y + 13.5}]
rect met1 [lindex $rz_x 1] [expr {$rz_y - 13.5}] [lindex $rz_x 2] [expr {$rz_y - 12.5}]
pin_label rz1 met1 [expr {[lindex $rz_x 0] + 1.2}] [expr {$rz_y + 13.0}]
pin_label rz2 met1 [expr {[lindex $rz_x 1] + 1.2}] [expr {$rz_y - 13.0}]

# input pair, ABBA in one well on tail
set pair_x 12.0
fet p pair $pair_x $pair_y 10 4 4 both
set pair_ring [expr {$pair_x - [ring_x 4 4]}]
set tail_y [expr {$pair_y + 3.0}]
set d1_y [expr {$pair_y - 3.0}]
foreach k {1 3} { via1 [strip_x $pair_x 4 4 $k] $tail_y }
foreach k {0 4} { via1 [strip_x $pair_x 4 4 $k] $d1_y }
mcon $pair_ring $tail_y
via1 $pair_ring $tail_y
hwire met2 $tail_y [expr {$pair_ring - 0.16}] [expr {[strip_x $pair_x 4 4 3] + 0.16}]
hwire met2 $d1_y [expr {[strip_x $pair_x 4 4 0] - 0.16}] [expr {[strip_x $pair_x 4 4 4] + 0.16}]
pin_label tail met2 [expr {$pair_ring + 0.6}] $tail_y
pin_label d1 met2 [expr {[strip_x $pair_x 4 4 4] - 0.6}] $d1_y

# A gates on top to inn, B gates below to inp
set inn_y [expr {$pair_y + 5.0 + [pad_offset p]}]
foreach k {0 3} { via1 [finger_x $pair_x 4 4 $k] $inn_y }
hwire met2 $inn_y 0 [expr {[finger_x $pair_x 4 4 3] + 0.16}]
set inp_y [gate_bar p $pair_x $pair_y 10 4 4 1 2 -1]
set inp_x [finger_x $pair_x 4 4 1]
stack $inp_x $inp_y
hwire3 $inp_y 0 [expr {$inp_x + 0.2}]

# d1 down to the mirror gates
vwire met2 $d1_x $d1_y $pad_y
via1 $d1_x $pad_y

# o1 from the pair's middle strip to the mirror, the sink gates and Rz
set o1_y 16.6
set o1_x [strip_x $pair_x 4 4 2]
stack $o1_x $pair_y
vwire3 $o1_x $o1_y $pair_y
via2 $o1_x $o1_y
set sink_gate_x [finger_x $sink_x 12 4 0]
hwire met2 $o1_y $o1_x [expr {$sink_gate_x + 0.16}]
vwire met2 $o1_mirror_x [expr {$nmos_y + 4.0}] $o1_y
vwire met2 $sink_gate_x $sink_pad_y $o1_y
via1 $sink_gate_x $sink_pad_y
pin_label o1 met2 [expr {$o1_x + 1.0}] $o1_y

# tail copies and output source share one well
set tail_x 12.0
set source_x [expr {$tail_x + [ring_x 3 2] + [ring_x 20 2]}]
fet p tailsrc $tail_x $pmos_y $pmos_w 2 3 bottom
fet p source $source_x $pmos_y $pmos_w 2 20 bottom
set pmos_top [expr {$pmos_y + $pmos_w / 2.0}]
foreach k {0 2} { to_rail [strip_x $tail_x 3 2 $k] $pmos_top $vdd_ring 42.3 }
foreach k {1 3} { via1 [strip_x $tail_x 3 2 $k] $pmos_y }
hwire met2 $pmos_y [expr {[strip_x $tail_x 3 2 1] - 0.16}] [expr {[strip_x $tail_x 3 2 3] + 0.16}]
set tail_drop [strip_x $tail_x 3 2 2]
via2 $tail_drop $pmos_y
vwire3 $tail_drop $tail_y $pmos_y
via2 $tail_drop $tail_y

for {set k 0} {$k <= 20} {incr k} {
    set x [strip_x $source_x 20 2 $k]
    if {$k % 2 == 0} {
        to_rail $x $pmos_top $vdd_ring 42.3
    } else {
        via1 $x $pmos_y
    }
}
hwire met2 $pmos_y [expr {[strip_x $source_x 20 2 1] - 0.16}] [expr {[strip_x $source_x 20 2 19] + 0.16}]

# vbp on the bottom gate pads of both
set vbp_y [gate_bar p $tail_x $pmos_y $pmos_w 2 3 0 2 -1]
gate_bar p $source_x $pmos_y $pmos_w 2 20 0 19 -1
rect met1 [finger_x $tail_x 3 2 2] [expr {$vbp_y - 0.115}] [finger_x $source_x 20 2 0] [expr {$vbp_y + 0.115}]
set vbp_x [finger_x $tail_x 3 2 0]
via1 $vbp_x $vbp_y
hwire met2 $vbp_y 0 $vbp_x

# out: sink to source, and on down into the bottom plates
set mim_top -3.3
foreach x {35.0 50.0} {
    via2 $x $out_low_y
    via2 $x $pmos_y
    vwire3 $x [expr {$mim_top - 1.0}] $pmos_y
}

# range switch, inverters and power-down switch: NMOS with gates up, PMOS with gates down
set small_x {83.0 88.3 93.6 98.9}
lassign $small_x switch_x inv_x en_x sd_x
set oo_x [expr {$sd_x + [ring_x 1 0.5] + 3.0 + [ring_x 1 1]}]
set small_n 3.0
set small_p 12.5
set switch_n 4.5
set switch_p 14.0
set small_vss_ring [expr {$small_n - 0.5 - 0.655}]
set small_vdd_ring [expr {$small_p + 0.5 + 0.655}]
set small_rail 17.3
rect met1 80.5 $small_rail $right_x [expr {$small_rail + 1.0}]
rect met1 [expr {$right_x - 1.0}] $small_rail $right_x 42.8

fet n msn $switch_x $switch_n 4 0.5 1 top
fet p msp $switch_x $switch_p 4 0.5 1 bottom
fet n minvn $inv_x $small_n 1 0.5 1 top
fet p minvp $inv_x $small_p 1 0.5 1 bottom
fet n menn $en_x $small_n 1 0.5 1 top
fet p menp $en_x $small_p 1 0.5 1 bottom
fet n msd $sd_x $small_n 1 0.5 1 top
fet n moo $oo_x $small_n 1 1 1 top

# supplies
foreach x [list $inv_x $en_x $sd_x] {
    to_rail [strip_x $x 1 0.5 0] [expr {$small_n - 0.5}] $small_vss_ring 0.5
}
to_rail [strip_x $oo_x 1 1 0] [expr {$small_n - 0.5}] $small_vss_ring 0.5
foreach x [list $inv_x $en_x] {
    to_rail [strip_x $x 1 0.5 0] [expr {$small_p + 0.5}] $small_vdd_ring [expr {$small_rail + 0.5}]
}
mcon $switch_x $small_vss_ring
rect met1 [expr {$switch_x - 0.115}] 0.5 [expr {$switch_x + 0.115}] $small_vss_ring
set switch_vdd_ring [expr {$switch_p + 2.0 + 0.655}]
mcon $switch_x $switch_vdd_ring
rect met1 [expr {$switch_x - 0.115}] $switch_vdd_ring [expr {$switch_x + 0.115}] [expr {$small_rail + 0.5}]

# drains as via stacks, joined in metal 3
set comp_x [strip_x $switch_x 1 0.5 0]
set csw_x [strip_x $switch_x 1 0.5 1]
set range_b_x [strip_x $inv_x 1 0.5 1]
set enb_x [strip_x $en_x 1 0.5 1]
set csw_sd_x [strip_x $sd_x 1 0.5 1]
set out_oo_x [strip_x $oo_x 1 1 1]
foreach x [list $comp_x $csw_x] {
    stack $x $switch_n
    stack $x $switch_p
}
foreach x [list $range_b_x $enb_x] {
    stack $x $small_n
    stack $x $small_p
    vwire3 $x $small_n $small_p
}
stack $csw_sd_x $small_n
stack $out_oo_x $small_n
set comp_low -1.3
set csw_low -0.6
vwire3 $comp_x [expr {$comp_low - 0.2}] [expr {$rz_y + 13.0}]
vwire3 $csw_x [expr {$csw_low - 0.2}] $switch_p
vwire3 $csw_sd_x [expr {$csw_low - 0.2}] $small_n
hwire3 $csw_low [expr {$csw_x - 0.2}] [expr {$csw_sd_x + 0.2}]
vwire3 $out_oo_x [expr {$mim_top - 1.0}] $small_n
set rz_top_x [lindex $rz_x 2]
stack $rz_top_x [expr {$rz_y + 13.0}]
hwire3 [expr {$rz_y + 13.0}] [expr {$rz_top_x - 0.2}] [expr {$comp_x + 0.2}]
pin_label comp met3 $comp_x 20.0
pin_label csw met3 [expr {$csw_x + 2.0}] $csw_low
pin_label range_b met3 $range_b_x [expr {$small_n + 3.0}]
pin_label enb met3 $enb_x [expr {$small_n + 3.0}]

# gates: range_b to the switch, range_sel along the inverter, en, enb to the power-down switch
set lane_b 8.6
set lane_sel 9.4
set lane_en 10.2
set small_pad_n [expr {$small_n + 0.5 + [pad_offset n]}]
set small_pad_p [expr {$small_p - 0.5 - [pad_offset p]}]
set switch_pad_n [expr {$switch_n + 2.0 + [pad_offset n]}]
riser $switch_x $switch_pad_n $lane_b
hwire met2 $lane_b $switch_x $range_b_x
via2 $range_b_x $lane_b

foreach x [list $inv_x $en_x] {
    rect met1 [expr {$x - 0.23}] [expr {$small_pad_n - 0.115}] [expr {$x + 0.23}] [expr {$small_pad_p + 0.115}]
}
rect met1 [expr {$switch_x - 0.23}] [expr {$small_pad_p - 0.115}] [expr {$inv_x + 0.23}] [expr {$small_pad_p + 0.115}]
via1 $inv_x $lane_sel
riser $sd_x $small_pad_n $lane_sel
hwire met2 $lane_sel $inv_x [expr {$right_x + 0.5}]
via1 $en_x $lane_en
hwire met2 $lane_en $en_x [expr {$right_x + 0.5}]

via2 $enb_x $lane_b
riser $oo_x $small_pad_n $lane_b
hwire met2 $lane_b $enb_x $oo_x

# Miller capacitors: two 2 x 2 MIM blocks with one bottom plate (out)
# The generator joins an array's plates along its columns only, so a metal 4
# bar joins each block's top plates and one metal 3 sheet all bottom plates.
set mim_y [expr {$mim_top - 28.3}]
set cc1_x 30.0
set cc2_x [expr {$cc1_x + 59.52 + 1.0}]
foreach name {cc1 cc2} x [list $cc1_x $cc2_x] {
    place sky130_fd_pr__cap_mim_m3_1 $name $x $mim_y w 27.3 l 27.3 nx 2 ny 2 bconnect 0 tconnect 1
    rect met4 [expr {$x - 29.365}] [expr {$mim_y + 28.6}] [expr {$x + 27.905}] [expr {$mim_y + 29.6}]
}
rect met3 [expr {$cc1_x - 29.76}] [expr {$mim_y - 28.3}] [expr {$cc2_x + 29.76}] $mim_top

# comp above cc2's top bar to cc1's, csw straight down to cc2's
set comp_drop 55.0
via3 $comp_x $comp_low
rect met4 $comp_drop [expr {$comp_low - 0.2}] [expr {$comp_x + 0.2}] [expr {$comp_low + 0.2}]
rect met4 $comp_drop [expr {$mim_y + 29.2}] [expr {$comp_drop + 0.4}] [expr {$comp_low + 0.2}]
set csw_drop 96.0
via3 $csw_drop $csw_low
rect met4 [expr {$csw_drop - 0.2}] [expr {$mim_y + 29.2}] [expr {$csw_drop + 0.2}] $csw_low

# ports in the schematic's order
pin_label vdd met1 1.0 42.3
pin_label vss met1 1.0 0.5
pin_label en met2 $right_x $lane_en
pin_label inp met3 0.3 $inp_y
pin_label inn met2 0.3 $inn_y
pin_label out met3 35.0 20.0
pin_label vbp met2 0.3 $vbp_y
pin_label range_sel met2 $right_x $lane_sel
foreach name {vdd vss en inp inn out vbp range_sel} index {1 2 3 4 5 6 7 8} {
    select clear
    findlabel $name
    port make $index
}

write_gds hulref_buffer
quit -noprompt
