# hulref_phase layout from the kit's device generators

drc off
snap internal
load hulref_phase

source [file join [file dirname [info script]] draw.tcl]

# Four tiers, each from the bottom up: a channel of met2 tracks, an NMOS row with its gates
# down, the vss and vdd rails, a PMOS row with its gates up and its own channel. Tier 1 holds the
# Schmitt trigger and the divider, tier 2 the NAND, split and driver paths and the output
# chopper's latch, tier 3 the delay chains and tier 4 the output chopper's delay. Tiers 2 to 4
# are mirrored about x = 0, phase 1 on the left, so that both phases see the same loads.

set pitch 0.6
set w_max 2.0

# Tracks of each channel, nearest the devices first; nets that share a track must not overlap
set tracks(1n) {
    {en run dmf dqb dn1} {clk s} {clkdiv c dq} {sn0 sn clkdivb} {vdd clr} {ck} {dm1} {dm2}
}
set tracks(1p) {
    {en run dmf dqb dn1} {sn0 clk vss clkdiv c dq} {sn clkdivb} {sp clr} {s} {ck} {dm1 xc} {dm2}
}
# Tier 2 keeps mirrored nets on one track, and f1 and f2, q and qb swap tracks between the channels.
set tracks(2n) {
    {ph1 ph2 ph1b ph2b x1 x2 reset set swb sw} {t1 t2 a b} {u1 u2 vdd} {f1} {f2} {en}
    {k1 k2 t3 u3} {q} {qb} {c}
}
set tracks(2p) {
    {ph1 ph2 ph1b ph2b x1 x2 reset set swb sw} {t1 t2 a b} {u1 u2 vss} {f2} {f1} {en}
    {k1 k2 t3 u3} {qb} {q} {c}
}
set tracks(3n) {{ph1b ph2b e1b e2b f1 f2} {e1a e2a e1c e2c}}
set tracks(3p) {{ph1b ph2b e1b e2b f1 f2} {e1a e2a e1c e2c}}
set tracks(4n) {{ph1b ph2b} {k1 k2}}
set tracks(4p) {{ph1b ph2b} {k1 k2}}

# Vertical plan, bottom up: each tier's N channel, N row, rails, P row, P channel
proc plan_tier {tier base} {
    global tracks pitch w_max track_y row_n row_p rail
    set count [llength $tracks(${tier}n)]
    set index 0
    foreach group $tracks(${tier}n) {
        foreach net $group { set track_y(${tier}n,$net) [expr {$base + ($count - 1 - $index) * $pitch}] }
        incr index
    }
    set row_n($tier) [expr {$base + ($count - 1) * $pitch + 1.3}]
    set rail(${tier}vss) [expr {$row_n($tier) + $w_max + 1.6}]
    set rail(${tier}vdd) [expr {$rail(${tier}vss) + 1.4}]
    set row_p($tier) [expr {$rail(${tier}vdd) + 1.6 + $w_max}]
    set index 0
    foreach group $tracks(${tier}p) {
        foreach net $group { set track_y(${tier}p,$net) [expr {$row_p($tier) + 1.3 + $index * $pitch}] }
        incr index
    }
    return [expr {$row_p($tier) + 1.3 + [llength $tracks(${tier}p)] * $pitch}]
}
set top [plan_tier 4 0.0]
set top [plan_tier 3 $top]
set top [plan_tier 2 $top]
set top [plan_tier 1 $top]

# Pins on the tracks, drawn from the first to the last at the end
set spans [dict create]
proc on_track {channel net x} {
    global spans track_y
    if {![info exists track_y($channel,$net)]} { error "no track for $net in channel $channel" }
    dict lappend spans "$channel $net" $x
}

proc is_supply {net} { return [expr {$net eq "vdd" || $net eq "vss"}] }

# One column of the current tier: an NMOS (gates down) and a PMOS (gates up), either may be
# left out. Each spec is {name w l near gate far}, near being the side the row grows from.
# Neighbouring strips of one net are joined in met1 at the diffusion; every other pin drops
# to its track.
proc column {nspec pspec} {
    global tier dir cursor pinx last
    set x ""
    foreach kind {n p} spec [list $nspec $pspec] {
        if {$spec eq ""} continue
        lassign $spec name w l
        set r [ring_x 1 $l]
        set gap [expr {$kind eq "n" ? 1.5 : 0.5}]
        set candidate [expr {$cursor($kind) + $dir * ($gap + $r)}]
        if {$x eq "" || $dir * ($candidate - $x) > 0} { set x $candidate }
    }
    foreach kind {n p} spec [list $nspec $pspec] {
        if {$spec eq ""} continue
        lassign $spec name w l near gate far
        set cursor($kind) [expr {$x + $dir * [ring_x 1 $l]}]
        mos $kind $name $x $w $l $near $gate $far
    }
}

proc mos {kind name x w l near gate far} {
    global tier dir row_n row_p rail pinx last extent
    set r [ring_x 1 $l]
    if {![info exists extent(min)] || $x - $r < $extent(min)} { set extent(min) [expr {$x - $r}] }
    if {![info exists extent(max)] || $x + $r > $extent(max)} { set extent(max) [expr {$x + $r}] }
    set supply [expr {$kind eq "n" ? "vss" : "vdd"}]
    set side [expr {$kind eq "n" ? 1 : -1}]
    set channel $tier$kind
    if {$kind eq "n"} {
        set edge $row_n($tier)
        fet n $name $x [expr {$edge + $w / 2.0}] $w $l 1 bottom
        set pad [expr {$edge - 0.275}]
    } else {
        set edge $row_p($tier)
        fet p $name $x [expr {$edge - $w / 2.0}] $w $l 1 top
        set pad [expr {$edge + 0.32}]
        lappend ::rings($tier) [list [expr {$x - $r}] [expr {$x + $r}] [expr {$edge - $w - 0.655}] [expr {$edge + 1.015}]]
    }
    set inner [expr {$edge + $side * $w}]
    set middle [expr {$edge + $side * $w / 2.0}]

    # ring to its rail
    set ring [expr {$inner + $side * 0.655}]
    to_rail $x $ring $ring $rail($tier$supply)

    # gate
    set pinx($name,g) $x
    if {[is_supply $gate] && $gate eq $supply} { error "$name: gate on its own rail" }
    vwire met1 $x $pad [track $channel $gate $x]

    # strips
    foreach net [list $near $far] end {near far} sign [list [expr {-$dir}] $dir] {
        set strip [expr {$x + $sign * ($l / 2.0 + 0.145)}]
        set pin [expr {$x + $sign * ($l / 2.0 + 0.45)}]
        set pinx($name,$end) $pin
        if {$net eq $supply} {
            rect li $strip [expr {$middle - 0.085}] [expr {$x + $sign * [ring_x 1 $l]}] [expr {$middle + 0.085}]
            continue
        }
        rect met1 [expr {$strip - $sign * 0.115}] $edge [expr {$pin + $sign * 0.16}] $inner
        set tracked [info exists ::track_y($channel,$net)]
        if {$end eq "near" && [info exists last($kind)]} {
            lassign $last($kind) last_net last_pin last_w
            if {$last_net eq $net} {
                set height [expr {min($w, $last_w)}]
                rect met1 $last_pin $edge $pin [expr {$edge + $side * $height}]
                unset last($kind)
            } elseif {![info exists ::track_y($channel,$last_net)] && ![is_supply $last_net]} {
                error "$last_net is left open before $name"
            }
        } elseif {$end eq "near" && !$tracked} {
            error "$net of $name has no track in $channel"
        }
        if {$tracked} { vwire met1 $pin $inner [track $channel $net $pin] }
    }
    set last($kind) [list $far $pinx($name,far) $w]
}

# a pin's via onto its track; returns the track's y
proc track {channel net x} {
    global track_y
    on_track $channel $net $x
    via1 $x $track_y($channel,$net)
    return $track_y($channel,$net)
}

# Starts a row at x0 growing in direction d; the first rings stand clear of x0.
proc start_row {t x0 d} {
    global tier dir cursor last
    set tier $t
    set dir $d
    set cursor(n) [expr {$x0 - $d * 0.75}]
    set cursor(p) [expr {$x0 - $d * 0.25}]
    array unset last
}

# Nets joined between channels and rails on met3, at a named pin's x
set risers {}
set clashes {}
proc cross {net device end channels} {
    global pinx track_y rail risers
    set x $pinx($device,$end)
    set ys {}
    foreach channel $channels {
        if {[info exists rail($channel)]} {
            stack $x $rail($channel)
            lappend ys $rail($channel)
        } else {
            on_track $channel $net $x
            via2 $x $track_y($channel,$net)
            lappend ys $track_y($channel,$net)
        }
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach other $risers {
        lassign $other other_net other_x other_y1 other_y2
        if {$other_net ne $net && abs($other_x - $x) < 0.69 && $y1 < $other_y2 + 0.3 && $other_y1 < $y2 + 0.3} {
            lappend ::clashes "$net at $x against $other_net"
        }
    }
    lappend risers [list $net $x $y1 $y2]
    vwire3 $x $y1 $y2
}

# Tier 1: Schmitt trigger
start_row 1 -44.0 1
column {sn0 2 0.5 vss en sn0} {sc1 0.5 0.5 vdd en sn0}
column {sn1 0.5 1 sn0 clk sn} {sc2 0.5 0.5 vdd en sn}
column {sn2 0.5 1 sn clk s} {sp1 1.5 1 vdd clk sp}
column {sn3 0.5 1 vdd s sn} {sp2 1.5 1 sp clk s}
column {} {sp0 1 0.5 s en vdd}
column {} {sp3 1.5 1 vss s sp}
column {} {sc3 0.5 0.5 vdd en sp}

# divider clear and clock
column {r4n 0.5 0.5 vss clkdiv clkdivb} {r4p 1 0.5 vdd clkdiv clkdivb}
column {r2n 1 0.5 vss clkdiv rm} {r2p 1 0.5 vdd clkdiv clr}
column {r1n 1 0.5 rm en clr} {r1p 1 0.5 clr en vdd}
column {r3n 0.5 0.5 vss clr run} {r3p 1 0.5 vdd clr run}
column {kn 0.5 0.5 vss s ck} {kp 1 0.5 vdd s ck}

# Divider master, clock select, divider slave. The clock select sits next to the axis, so that c
# reaches the true and complement clock of tier 2 in a short run.
column {m2n 1 0.5 dm2 dm1 dmm} {m2p 1 0.5 vdd dm1 dm2}
column {m3n 1 0.5 dmm run vss} {m3p 1 0.5 dm2 run vdd}
column {m4n 0.5 0.5 vss dm2 dmf} {m4p 1 0.5 vdd dm2 dmf}
column {m5n 0.5 0.5 dmf ck dm1} {m5p 1 0.5 dmf s dm1}
column {m1n 0.5 0.5 dm1 s dqb} {m1p 1 0.5 dm1 ck dqb}

column {x4n 1 0.5 vss clkdiv xb} {x4p 2 0.5 vdd clkdiv xc}
column {x3n 1 0.5 xb dqb c} {x2p 2 0.5 xc clkdivb c}
column {x1n 1 0.5 c s xa} {x1p 2 0.5 c s xc}
column {x2n 1 0.5 xa clkdivb vss} {x3p 2 0.5 xc dqb vdd}

column {n4n 0.5 0.5 dqb dq vss} {n4p 1 0.5 dqb dq vdd}
column {n5n 0.5 0.5 dqb s dn1} {n5p 1 0.5 dqb ck dn1}
column {n1n 0.5 0.5 dn1 ck dm2} {n1p 1 0.5 dn1 s dm2}
column {n2n 0.5 0.5 vss dn1 dq} {n2p 2 0.5 vdd dn1 dnm}
column {n3n 0.5 0.5 dq clr vss} {n3p 2 0.5 dnm clr dq}

# Tier 2, one phase path: NAND, split and drivers
proc phase_path {k in other} {
    column [list g${k}n3 2 0.5 vss en g${k}e] [list g${k}p3 1 0.5 vdd en x$k]
    column [list g${k}n2 1 0.5 g${k}e f$other g${k}m] [list g${k}p2 1 0.5 x$k f$other vdd]
    column [list g${k}n1 1 0.5 g${k}m $in x$k] [list g${k}p1 1 0.5 vdd $in x$k]
    column [list t${k}n 0.5 0.5 x$k vdd t$k] [list t${k}p 1 0.5 x$k vss t$k]
    column [list i${k}n 0.5 0.5 vss x$k u$k] [list i${k}p 1 0.5 vdd x$k u$k]
    column [list d${k}bn 1 0.5 vss u$k ph${k}b] [list d${k}bp 2 0.5 vdd u$k ph${k}b]
    column [list d${k}n 1 0.5 vss t$k ph$k] [list d${k}p 2 0.5 vdd t$k ph$k]
}

# left of the axis: a, reset side of the latch, swb driver, phase 1
start_row 2 0.0 -1
column {an 0.5 0.5 a vdd c} {ap 1 0.5 a vss c}
column {t3n 0.5 0.5 t3 vdd q} {t3p 1 0.5 t3 vss q}
column {dsbn 1 0.5 swb t3 vss} {dsbp 2 0.5 swb t3 vdd}
column {lq4n 0.5 0.5 vss qb q} {lq2p 2 0.5 q qb lq1}
column {lq3n 0.5 0.5 q reset vss} {lq1p 2 0.5 lq1 reset vdd}
column {rr4n 0.5 0.5 vss k1 reset} {rr2p 2 0.5 reset k1 rr1}
column {rr3n 0.5 0.5 reset a vss} {rr1p 2 0.5 rr1 a vdd}
phase_path 1 a 2

# right of the axis: b, set side, sw driver, phase 2
start_row 2 0.0 1
column {bbn 0.5 0.5 b c vss} {bbp 1 0.5 b c vdd}
column {i3n 0.5 0.5 u3 q vss} {i3p 1 0.5 u3 q vdd}
column {dsn 1 0.5 sw u3 vss} {dsp 2 0.5 sw u3 vdd}
column {lb4n 0.5 0.5 vss q qb} {lb2p 2 0.5 qb q lb1}
column {lb3n 0.5 0.5 qb set vss} {lb1p 2 0.5 lb1 set vdd}
column {sr4n 0.5 0.5 vss k2 set} {sr2p 2 0.5 set k2 sr1}
column {sr3n 0.5 0.5 set b vss} {sr1p 2 0.5 sr1 b vdd}
phase_path 2 b 1

# Tier 3, one delay chain, each stage's output facing the next stage
proc delay_chain {k} {
    column [list e${k}n4 0.5 0.5 f$k e${k}c vss] [list e${k}p4 1 0.5 f$k e${k}c vdd]
    column [list e${k}n3 0.5 10 e${k}c e${k}b vss] [list e${k}p3 1 10 e${k}c e${k}b vdd]
    column [list e${k}n2 0.5 10 e${k}b e${k}a vss] [list e${k}p2 1 10 e${k}b e${k}a vdd]
    column [list e${k}n1 0.5 10 e${k}a ph${k}b vss] [list e${k}p1 1 10 e${k}a ph${k}b vdd]
}
start_row 3 0.0 -1
delay_chain 1
start_row 3 0.0 1
delay_chain 2

# Tier 4, the output chopper's delay
foreach k {1 2} d {-1 1} {
    start_row 4 0.0 $d
    column [list k${k}c 2 6 vss k$k vss] {}
    column [list k${k}n 0.5 20 k$k ph${k}b vss] [list k${k}p 1 1 k$k ph${k}b vdd]
}

# Risers between the channels of a tier, and down to the next
cross clk sn1 g {1n 1p}
cross sn0 sn0 far {1n 1p}
cross sn sn3 far {1n 1p}
cross s sn3 g {1n 1p}
cross vdd sn3 near {1n 1vdd}
cross vss sp3 near {1p 1vss}
cross clkdiv r4n g {1n 1p}
cross clkdivb r4n far {1n 1p}
cross clr r1n far {1n 1p}
cross en g1n3 g {1n 1p 2p 2n}
cross run r3n far {1n 1p}
cross ck kn far {1n 1p}
cross dqb m1n far {1n 1p}
cross dm1 m1n near {1n 1p}
cross dmf m5n near {1n 1p}
cross dm2 m4n g {1n 1p}
cross dn1 n1n near {1n 1p}
cross dq n4n g {1n 1p}
cross c x3n far {1n 1p 2p 2n}

cross vdd t3n g {2n 2vdd}
cross vss ap g {2p 2vss}
cross a rr3n g {2n 2p}
cross b sr3n g {2n 2p}
cross q t3n far {2n 2p}
cross qb lq4n g {2n 2p}
cross t3 t3n near {2n 2p}
cross u3 i3n near {2n 2p}
cross swb dsbn near {2n 2p}
cross sw dsn near {2n 2p}
cross reset rr4n far {2n 2p}
cross set sr4n far {2n 2p}
cross k1 rr4n g {4n 4p 2n 2p}
cross k2 sr4n g {4n 4p 2n 2p}
foreach k {1 2} {
    cross f$k e${k}n4 near {3n 3p 2n 2p}
    cross x$k i${k}n g {2n 2p}
    cross t$k t${k}n far {2n 2p}
    cross u$k i${k}n far {2n 2p}
    cross ph${k}b d${k}bn far {2n 2p 3p 3n 4p 4n}
    cross ph$k d${k}n far {2n 2p}
    cross e${k}a e${k}n1 near {3n 3p}
    cross e${k}b e${k}n2 near {3n 3p}
    cross e${k}c e${k}n3 near {3n 3p}
}

# Close PMOS rings share one n-well: the gap between them is filled with n tap, so that the
# well's thick-oxide marker is written for the fill as well.
foreach t {1 2 3 4} {
    set previous ""
    foreach ring [lsort -real -index 0 $rings($t)] {
        if {$previous ne ""} {
            lassign $previous x1 x2 y1 y2
            lassign $ring x3 x4 y3 y4
            if {$x3 > $x2 && $x3 - $x2 < 3.0} {
                set bottom [expr {max($y1, $y3)}]
                set top [expr {min($y2, $y4)}]
                rect mvntap $x2 [expr {$bottom - 0.145}] $x3 [expr {$top + 0.145}]
                rect nwell $x2 [expr {$bottom - 0.475}] $x3 [expr {$top + 0.475}]
            }
        }
        set previous $ring
    }
}

if {[llength $clashes]} { error "met3 risers too close: [join $clashes {; }]" }

# Rails, joined by a vss strap on the left and a vdd strap on the right
set left [expr {$extent(min) - 2.0}]
set right [expr {$extent(max) + 2.0}]
foreach t {1 2 3 4} {
    rect met1 [expr {$left - 0.5}] [expr {$rail(${t}vss) - 0.4}] [expr {$right - 1.5}] [expr {$rail(${t}vss) + 0.4}]
    rect met1 [expr {$left + 1.5}] [expr {$rail(${t}vdd) - 0.4}] [expr {$right + 0.5}] [expr {$rail(${t}vdd) + 0.4}]
}
rect met1 [expr {$left - 0.5}] [expr {$rail(4vss) - 0.4}] [expr {$left + 0.5}] [expr {$rail(1vss) + 0.4}]
rect met1 [expr {$right - 0.5}] [expr {$rail(4vdd) - 0.4}] [expr {$right + 0.5}] [expr {$rail(1vdd) + 0.4}]

# inputs run out to the left edge, outputs a little beyond their drivers
foreach net {clk en clkdiv} {
    on_track 1n $net [expr {$left - 0.5}]
}
set outputs [list ph1 [expr {$pinx(d1n,far) - 1.0}] ph2 [expr {$pinx(d2n,far) + 1.0}] \
    swb [expr {$pinx(dsbn,near) - 1.0}] sw [expr {$pinx(dsn,near) + 1.0}]]
foreach {net x} $outputs {
    on_track 2n $net $x
}

# tracks
dict for {key xs} $spans {
    lassign $key channel net
    set xs [lsort -real $xs]
    hwire met2 $track_y($channel,$net) [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
    dict set drawn $channel $net [list [lindex $xs 0] [lindex $xs end]]
}

# Nets that share a track must keep apart
foreach channel [array names tracks] {
    foreach group $tracks($channel) {
        set placed {}
        foreach net $group {
            if {![dict exists $drawn $channel $net]} { error "track of $net in $channel is never used" }
            lassign [dict get $drawn $channel $net] x1 x2
            foreach other $placed {
                lassign $other other_net o1 o2
                if {$x1 < $o2 + 0.8 && $o1 < $x2 + 0.8} { error "$net and $other_net overlap on their track in $channel" }
            }
            lappend placed [list $net $x1 $x2]
        }
    }
}

# ports in the schematic's order
pin_label vdd met1 $right [expr {($rail(2vdd) + $rail(1vdd)) / 2.0}]
pin_label vss met1 $left [expr {($rail(2vss) + $rail(1vss)) / 2.0}]
foreach net {clk en clkdiv} {
    pin_label $net met2 [expr {$left - 0.5}] $track_y(1n,$net)
}
foreach {net x} $outputs {
    pin_label $net met2 $x $track_y(2n,$net)
}
foreach name {vdd vss clk en clkdiv ph1 ph2 sw swb} index {1 2 3 4 5 6 7 8 9} {
    select clear
    findlabel $name
    port make $index
}

write_gds hulref_phase
quit -noprompt
