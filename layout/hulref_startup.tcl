# hulref_startup layout from the kit's device generators

drc off
snap internal
load hulref_startup

source [file join [file dirname [info script]] draw.tcl]

# rows and lanes
set n_bottom 3.0
set p_bottom 12.5
set vss_rail 0.5
set vdd_rail 15.8
set vss_ring [expr {$n_bottom - 0.655}]
set n_mid 3.5
set p_mid [expr {$p_bottom + 0.21}]
set lane_kick 7.0
set lane_enb 7.8
set lane_en 8.6
set lane_kickb 9.4

# NMOS row with gates up, PMOS row with gates down above it.
# The HV wells of two devices must stand 2 um apart, and each reaches about 0.48 um past its ring.
set gap 3.0
set mirror_x 7.4
set clamp_x [expr {$mirror_x + [ring_x 5 2] + $gap + [ring_x 1 1]}]
set kick_inv_x [expr {$clamp_x + [ring_x 1 1] + $gap + [ring_x 1 1]}]
set en_inv_x [expr {$kick_inv_x + [ring_x 1 1] + $gap + [ring_x 1 0.5]}]
set kick_dev_x [expr {$en_inv_x + [ring_x 1 0.5] + $gap + [ring_x 1 8]}]
set chain_x [expr {$kick_dev_x + [ring_x 1 8] + $gap + [ring_x 4 20]}]
set right_x [expr {$chain_x + [ring_x 4 20] + 1.0}]

fet n msense $mirror_x [expr {$n_bottom + 1.0}] 2 2 5 top
fet n mok $clamp_x [expr {$n_bottom + 0.5}] 1 1 1 top
fet n min $kick_inv_x [expr {$n_bottom + 0.5}] 1 1 1 top
fet n menn $en_inv_x [expr {$n_bottom + 0.5}] 1 0.5 1 top
fet n mkg $kick_dev_x [expr {$n_bottom + 0.21}] 0.42 8 1 top
fet p mip $kick_inv_x [expr {$p_bottom + 0.5}] 1 1 1 bottom
fet p menp $en_inv_x [expr {$p_bottom + 0.5}] 1 0.5 1 bottom
fet p mkb $kick_dev_x $p_mid 0.42 8 1 bottom
# pull-up chain as one diffusion from kick to vdd, its last finger on enb
fet p mu $chain_x $p_mid 0.42 20 4 bottom

# rails
rect met1 0 [expr {$vss_rail - 0.5}] $right_x [expr {$vss_rail + 0.5}]
rect met1 0 [expr {$vdd_rail - 0.5}] $right_x [expr {$vdd_rail + 0.5}]
foreach k {1 3 5} { to_rail [strip_x $mirror_x 5 2 $k] $n_bottom $vss_ring $vss_rail }
foreach x [list $clamp_x $kick_inv_x] { to_rail [strip_x $x 1 1 0] $n_bottom $vss_ring $vss_rail }
to_rail [strip_x $en_inv_x 1 0.5 0] $n_bottom $vss_ring $vss_rail
to_rail [strip_x $kick_dev_x 1 8 0] $n_bottom $vss_ring $vss_rail
foreach x [list $kick_inv_x] { to_rail [strip_x $x 1 1 0] [expr {$p_bottom + 1.0}] [expr {$p_bottom + 1.655}] $vdd_rail }
to_rail [strip_x $en_inv_x 1 0.5 0] [expr {$p_bottom + 1.0}] [expr {$p_bottom + 1.655}] $vdd_rail
to_rail [strip_x $kick_dev_x 1 8 0] [expr {$p_bottom + 0.42}] [expr {$p_bottom + 1.075}] $vdd_rail
to_rail [strip_x $chain_x 4 20 4] [expr {$p_bottom + 0.42}] [expr {$p_bottom + 1.075}] $vdd_rail

# sense: diode strip up to the gate pads of all five fingers
set pad_n2 [expr {$n_bottom + 2.0 + [pad_offset n]}]
set sense_x [strip_x $mirror_x 5 2 0]
rect met1 [expr {[finger_x $mirror_x 5 2 0] - 0.98}] [expr {$pad_n2 - 0.115}] \
    [expr {[finger_x $mirror_x 5 2 4] + 0.98}] [expr {$pad_n2 + 0.115}]
rect met1 [expr {$sense_x - 0.115}] [expr {$n_bottom + 2.0}] [expr {$sense_x + 0.115}] [expr {$pad_n2 + 0.115}]
rect met1 [expr {$sense_x - 0.115}] [expr {$pad_n2 - 0.115}] [finger_x $mirror_x 5 2 0] [expr {$pad_n2 + 0.115}]
via1 $sense_x $n_mid
hwire met2 $n_mid 0 $sense_x

# kick: mirror drains and clamp drain, up to the lane
set clamp_drain [strip_x $clamp_x 1 1 1]
foreach k {2 4} { via1 [strip_x $mirror_x 5 2 $k] $n_mid }
via1 $clamp_drain $n_mid
hwire met2 $n_mid [expr {[strip_x $mirror_x 5 2 2] - 0.16}] [expr {$clamp_drain + 0.16}]
via2 $clamp_drain $n_mid
vwire3 $clamp_drain [expr {$n_mid - 0.2}] [expr {$lane_kick + 0.2}]
via2 $clamp_drain $lane_kick

# kick: over to the chain's first strip
set chain_kick [strip_x $chain_x 4 20 0]
set kick_drop [expr {$chain_x - [ring_x 4 20] - $gap / 2.0}]
hwire met2 $lane_kick [expr {$clamp_drain - 0.185}] [expr {$kick_drop + 0.185}]
via2 $kick_drop $lane_kick
vwire3 $kick_drop [expr {$lane_kick - 0.2}] [expr {$p_mid + 0.2}]
via2 $kick_drop $p_mid
via1 $chain_kick $p_mid
hwire met2 $p_mid [expr {$kick_drop - 0.185}] [expr {$chain_kick + 0.16}]
pin_label kick met2 [expr {$kick_drop - 1.0}] $lane_kick

# inverter gates, pad to pad
set pad_n1 [expr {$n_bottom + 1.0 + [pad_offset n]}]
set pad_p [expr {$p_bottom - [pad_offset p]}]
foreach x [list $kick_inv_x $en_inv_x] {
    rect met1 [expr {$x - 0.23}] [expr {$pad_n1 - 0.115}] [expr {$x + 0.23}] [expr {$pad_p + 0.115}]
}
via1 $kick_inv_x $lane_kick
set pad_kg [expr {$n_bottom + 0.42 + [pad_offset n]}]
riser $kick_dev_x $pad_kg $lane_kick

# inverter drains as via stacks joined in metal 3
set kickb_x [strip_x $kick_inv_x 1 1 1]
set enb_x [strip_x $en_inv_x 1 0.5 1]
foreach x [list $kickb_x $enb_x] {
    stack $x $n_mid
    stack $x [expr {$p_bottom + 0.5}]
    vwire3 $x $n_mid [expr {$p_bottom + 0.5}]
}

# enb to the clamp gate and the chain's last finger
riser $clamp_x $pad_n1 $lane_enb
via2 $enb_x $lane_enb
set chain_enb [finger_x $chain_x 4 20 3]
hwire met2 $lane_enb [expr {$clamp_x - 0.16}] [expr {$chain_enb + 0.16}]
rect met1 [expr {$chain_enb - 0.115}] $lane_enb [expr {$chain_enb + 0.115}] $pad_p
via1 $chain_enb $lane_enb
pin_label enb met3 $enb_x [expr {$lane_enb + 1.2}]

# vss on the chain's other three gates, straight down to the rail
rect met1 [expr {[finger_x $chain_x 4 20 0] - 9.98}] [expr {$pad_p - 0.115}] \
    [expr {[finger_x $chain_x 4 20 2] + 9.98}] [expr {$pad_p + 0.115}]
set chain_vss [finger_x $chain_x 4 20 1]
rect met1 [expr {$chain_vss - 0.115}] $vss_rail [expr {$chain_vss + 0.115}] $pad_p

# en along its lane to the left edge
via1 $en_inv_x $lane_en
hwire met2 $lane_en 0 [expr {$en_inv_x + 0.16}]

# kickb to the kick device's PMOS gate
via2 $kickb_x $lane_kickb
hwire met2 $lane_kickb [expr {$kickb_x - 0.185}] [expr {$kick_dev_x + 0.16}]
riser $kick_dev_x $pad_p $lane_kickb

# gate and vbn out of the kick devices' drains
set gate_x [strip_x $kick_dev_x 1 8 1]
via1 $gate_x [expr {$n_bottom + 0.21}]
hwire met2 [expr {$n_bottom + 0.21}] [expr {$gate_x - 0.16}] [expr {$gate_x + 1.5}]
via1 $gate_x $p_mid
hwire met2 $p_mid [expr {$gate_x - 0.16}] [expr {$gate_x + 1.5}]

# ports in the schematic's order
pin_label vdd met1 0.5 $vdd_rail
pin_label vss met1 0.5 $vss_rail
pin_label en met2 0.3 $lane_en
pin_label sense met2 0.3 $n_mid
pin_label gate met2 [expr {$gate_x + 1.2}] [expr {$n_bottom + 0.21}]
pin_label vbn met2 [expr {$gate_x + 1.2}] $p_mid
foreach name {vdd vss en sense gate vbn} index {1 2 3 4 5 6} {
    select clear
    findlabel $name
    port make $index
}

write_gds hulref_startup
quit -noprompt
