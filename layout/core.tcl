# rutsine core layout

# Sizes and counts, in um, from spice/gain.spice and spice/shaper.spice.
# A device drawn in halves or fingers lists the width of one piece. The
# tail and S23 units and the strips of a sink stage come in pairs.
array set size {
    pair_w 5            pair_l 20           pair_pieces 2
    unit_w 4.6          unit_l 20
    tail_units 2        s23_units 2         line_units 2
    translinear_w 7.5   translinear_l 15
    dummy_l 2
    follower_w 0.5      follower_l 4
    pull_w 1            pull_l 5            pull_fingers 5
    head_w 1            head_l 1
    rail_w 8            rail_l 1
    replica_w 15        replica_l 15
    replica_sink_w 0.5  replica_sink_l 25
    force_w 0.5         force_l 120         force_fingers 3
    sink_w 2            sink_l 6.25         stack 16
    sink_strips 4       line_strips 4
    lead_side 12.1      pole_side 5.8
}

# Spacing of this layout, in um
set pitch 1.0           ;# track pitch in every channel
set gap 0.6             ;# space between device cells in a row
set ring_in 0.6         ;# device cell to ring centre line
set sub_out 1.2         ;# well ring to substrate ring, centre lines
set well_gap 4.0        ;# between the well halves of the shaper, ring centre lines
set drop_shift 3.0      ;# gate drops of the shaper sit off the device centre
set well_line 1.2       ;# the well lines' distance from the centre

# Open the top cell
drc off
snap internal
load rutsine_core -silent
box 0 0 0 0

# Snap to the 5 nm grid and paint boxes and wires
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# Paint a via from metal n to n+1 on pads of the least metal area
proc via {n x y {pad 0.4}} {
    set metals {m1 m2 m3 m4 m5}
    set h [expr {$pad / 2.0}]
    rect [lindex $metals [expr {$n - 1}]] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect [lindex $metals $n] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# Collect the heights that each bus line must reach
set reach [dict create]
proc reach {net y} {
    global reach
    dict lappend reach $net $y
}

# Make device cells with the kit's generators and find their pins
set cells [dict create]
proc device {type args} {
    global cells
    set key [list $type {*}$args]
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    set name [magic::gencell_makecell sg13g2::$type {*}$args doports 1]
    load $name -silent
    select top cell
    set info [dict create name $name bbox [box values]]
    # A label that is not found leaves the box where it was
    foreach pin {D S G D0 G0} {
        box -999 -999 -999 -999
        findlabel $pin
        set at [lrange [box values] 0 1]
        if {[lindex $at 0] > -999} { dict set info $pin $at }
    }
    load rutsine_core -silent
    dict set cells $key $info
    return $info
}

# Map a row's own (u, v) to the layout: moved to (x0, y0), then mirrored
# about x = 0 and turned about (0, yc) where the shaper's halves ask for it
set frame [dict create x0 0 y0 0 mirror 0 rotate 0 yc 0]
proc at {u v} {
    global frame
    set x [expr {[dict get $frame x0] + $u}]
    set y [expr {[dict get $frame y0] + $v}]
    if {[dict get $frame mirror]} { set x [expr {-$x}] }
    if {[dict get $frame rotate]} {
        set x [expr {-$x}]
        set y [expr {2.0 * [dict get $frame yc] - $y}]
    }
    return [list $x $y]
}
proc local_rect {layer u1 v1 u2 v2} {
    lassign [at $u1 $v1] x1 y1
    lassign [at $u2 $v2] x2 y2
    rect $layer $x1 $y1 $x2 $y2
}
proc orient {} {
    global frame
    return [lindex {0 h 180 v} [expr {[dict get $frame mirror] + 2 * [dict get $frame rotate]}]]
}

# Lay out channels of metal3 tracks, one a net, "-" for an empty track
set tracks [dict create]
set taps [dict create]
proc channel {name y0 dir nets} {
    global tracks pitch
    set k 0
    foreach net $nets {
        if {$net ne "-"} { dict set tracks $name $net [expr {$y0 + $dir * $k * $pitch}] }
        incr k
    }
}
proc track {chan net} {
    global tracks
    return [dict get $tracks $chan $net]
}

# Drop in metal2 from a pin to its track, with the via on the track
proc drop {chan net x y} {
    global taps
    set ty [track $chan $net]
    vwire m2 $x $y $ty
    via 2 $x $ty
    dict lappend taps "$chan $net" $x
}

# Place a row of devices, sources and drains up, gates down. Each item is a
# cell, its drain, source and gate nets, and the shift of its gate drop.
# Besides nets: "tie" ties every pin of a dummy to the inner ring, "low"
# ties a pin to the ring below, "gate" joins a diode's drain to its gate,
# "sub" takes a drain across the well ring to the substrate ring on the
# left, and "slot" keeps the place of a device that other halves hold.
set rings {}
proc row {items well above below} {
    global gap ring_in sub_out rings
    set u $ring_in
    set vlow 0
    set vhigh 0
    set placed {}
    foreach item $items {
        lassign $item info dnet snet gnet shift
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        set ou [expr {$u - $bx1}]
        set u [expr {$ou + $bx2 + $gap}]
        set vlow [expr {min($vlow, $by1)}]
        set vhigh [expr {max($vhigh, $by2)}]
        lappend placed [list $ou $info $dnet $snet $gnet $shift]
    }
    set ring [list 0 [expr {$vlow - $ring_in}] [expr {$u - $gap + $ring_in}] [expr {$vhigh + $ring_in}]]
    lassign $ring r1 rb r2 rt

    foreach item $placed {
        lassign $item ou info dnet snet gnet shift
        if {$dnet eq "slot"} { continue }
        lassign [at $ou 0] x y
        box $x $y $x $y
        getcell [dict get $info name] [orient] child 0 0
        foreach pin {D S} net [list $dnet $snet] {
            lassign [dict get $info $pin] pu pv
            set pu [expr {$ou + $pu}]
            if {$net eq "tie" || $net eq "ring"} {
                local_rect m1 [expr {$pu - 0.13}] $pv [expr {$pu + 0.13}] $rt
            } elseif {$net eq "low"} {
                local_rect m1 [expr {$pu - 0.13}] $pv [expr {$pu + 0.13}] $rb
            } elseif {$net eq "gate"} {
                # Diode: the drain's metal2 bar turns into the gate pad
                lassign [dict get $info G] gu gv
                lassign [dict get $info bbox] bx1
                local_rect m2 [expr {$pu - 0.1}] [expr {$gv - 0.145}] [expr {$pu + 0.1}] $pv
                local_rect m2 [expr {$pu - 0.1}] [expr {$gv - 0.145}] [expr {$ou + $bx1 + 1.0}] [expr {$gv + 0.145}]
            } elseif {$net eq "sub"} {
                lassign [at $pu $pv] x1 y1
                lassign [at [expr {-$sub_out}] $pv] x2 y2
                hwire m2 $y1 $x1 $x2
                via 1 $x1 $y1 0.3
                via 1 $x2 $y2
            } else {
                lassign [at $pu $pv] x y
                drop $above $net $x $y
            }
        }
        lassign [dict get $info G] pu pv
        set pu [expr {$ou + $pu}]
        if {$gnet eq "tie"} {
            local_rect m1 [expr {$pu - 0.15}] $pv [expr {$pu + 0.15}] $rb
        } else {
            lassign [at [expr {$pu + $shift}] $pv] x y
            if {[dict exists $::tracks $below $gnet]} {
                drop $below $gnet $x $y
            } else {
                drop $above $gnet $x $y
            }
        }
    }

    # Draw the well and substrate rings
    lassign [at $r1 $rb] x1 y1
    lassign [at $r2 $rt] x2 y2
    set outer [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
    if {$well ne ""} {
        box {*}[lmap v $outer {grid $v}]
        sg13g2::nwell_draw
        if {[dict exists $::tracks $above $well]} {
            # Tap over the middle of the first cell, clear of its drops
            lassign [at [lindex $placed 0 0] $rt] x y
            via 1 $x $y
            drop $above $well $x $y
        }
        set outer [list [expr {[lindex $outer 0] - $sub_out}] [expr {[lindex $outer 1] - $sub_out}] \
                       [expr {[lindex $outer 2] + $sub_out}] [expr {[lindex $outer 3] + $sub_out}]]
    }
    box {*}[lmap v $outer {grid $v}]
    sg13g2::subconn_guard_draw
    lappend rings $outer
    return $ring
}

# Make the shaper's devices
set translinear [device sg13_lv_pmos w $size(translinear_w) l $size(translinear_l) topc 0 botc 1]
set translinear_dummy [device sg13_lv_pmos w $size(translinear_w) l $size(dummy_l) topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set follower [device sg13_lv_pmos w $size(follower_w) l $size(follower_l) topc 1 botc 0 viasrc 0 viadrn 0]

# Shaper array: well A over well B on the left, B over A on the right.
# Every device has one half in each well half, and the two halves of a well
# are turned by 180 degrees about the centre of the array.
set half_A [list \
    [list $follower sub low d5 0] \
    [list $translinear_dummy tie tie tie 0] \
    [list $translinear gate vs g12 -$drop_shift] \
    [list $translinear oa s23 g34 -$drop_shift] \
    [list $translinear d5 vs g56 -$drop_shift] \
    [list $translinear ob vs g56 -$drop_shift] \
    [list $translinear_dummy tie tie tie 0]]
set half_B [list \
    [list $follower sub low d6 0] \
    [list $translinear_dummy tie tie tie 0] \
    [list $translinear gate vs g34 $drop_shift] \
    [list $translinear ob s23 g12 $drop_shift] \
    [list $translinear d6 vs g56 $drop_shift] \
    [list $translinear oa vs g56 $drop_shift] \
    [list $translinear_dummy tie tie tie 0]]
proc without_follower {items} {
    return [lreplace $items 0 0 [list [lindex $items 0 0] slot slot slot 0]]
}

proc shaper_array {ya} {
    global half_A half_B well_gap ring_in pitch frame
    # The diode gates g12 and g34 stay in the gate channel, away from D5 and
    # D6, and D5 and D6 never run side by side. A diode gate must follow its
    # own well inverted, D5 moves with well A and D6 with well B, and
    # coupling between D5 and D6 counts twice in the well loops' pole.
    set mid_nets {g12 g56 g34}
    set sd_nets {d5 - vs oa s23 ob - d6}
    set gm [expr {([llength $mid_nets] + 1) * $pitch}]

    # Size a half from its cells
    set width 0
    foreach item $half_A {
        lassign [dict get [lindex $item 0] bbox] bx1 by1 bx2 by2
        set width [expr {$width + $bx2 - $bx1 + $::gap}]
    }
    set width [expr {$width - $::gap + 2 * $ring_in}]
    set vlow 0
    set vhigh 0
    foreach item $half_A {
        lassign [dict get [lindex $item 0] bbox] bx1 by1 bx2 by2
        set vlow [expr {min($vlow, $by1)}]
        set vhigh [expr {max($vhigh, $by2)}]
    }
    set v0 [expr {$gm / 2.0 - $vlow + $ring_in}]
    set top [expr {$ya + $v0 + $vhigh + $ring_in}]
    set bottom [expr {2 * $ya - $top}]

    channel mid [expr {$ya + ([llength $mid_nets] - 1) * $pitch / 2.0}] -1 $mid_nets
    channel top [expr {$top + 2 * $pitch}] 1 $sd_nets
    channel bottom [expr {$bottom - 2 * $pitch}] -1 $sd_nets

    set x0 [expr {-$well_gap / 2.0 - $width}]
    foreach mirror {0 1 0 1} rotate {0 0 1 1} {
        set frame [dict create x0 $x0 y0 [expr {$ya + $v0}] mirror $mirror rotate $rotate yc $ya]
        if {$mirror} { set items $half_B; set well wb } else { set items $half_A; set well wa }
        if {$rotate} { set items [without_follower $items]; set chan bottom } else { set chan top }
        row $items $well $chan mid
    }

    # Join the diagonal halves of each well through two metal4 lines in the
    # centre. The stubs of the lower row sit at different heights because
    # they cross.
    set edge [expr {$well_gap / 2.0}]
    set line $::well_line
    set high [expr {$ya + $v0}]
    set low_a [expr {$ya - $v0 + 1.0}]
    set low_b [expr {$ya - $v0 - 1.0}]
    foreach ring_x [list -$edge $edge $edge -$edge] line_x [list -$line -$line $line $line] \
            y [list $high $low_a $high $low_b] {
        stack 1 3 $ring_x $y
        hwire m3 $y $ring_x $line_x
        via 3 $line_x $y
        reach [expr {$line_x < 0 ? "wa" : "wb"}] $y
    }

    # Bridge the substrate rings across the centre, and feed vss from the
    # right-hand halves only
    foreach y [list $high [expr {2 * $ya - $high}]] {
        hwire m1 $y [expr {$::sub_out - $edge}] [expr {$edge - $::sub_out}]
    }
    set ::rings [lmap ring $::rings {expr {[lindex $ring 2] > 0 ? $ring : [continue]}}]
    set reach_out [expr {([llength $sd_nets] + 2) * $pitch}]
    return [list [expr {$bottom - $reach_out}] [expr {$top + $reach_out}]]
}

# Place a row centred on x = 0 with its channels below and above it,
# upwards from ybase. Returns the lowest free height above.
proc stacked_row {name ybase items well above below} {
    global pitch sub_out ring_in gap frame
    set width [expr {2 * $ring_in - $gap}]
    set vlow 0
    set vhigh 0
    foreach item $items {
        lassign [dict get [lindex $item 0] bbox] bx1 by1 bx2 by2
        set width [expr {$width + $bx2 - $bx1 + $gap}]
        set vlow [expr {min($vlow, $by1)}]
        set vhigh [expr {max($vhigh, $by2)}]
    }
    set rb [expr {$vlow - $ring_in}]
    set rt [expr {$vhigh + $ring_in}]
    set out [expr {$well eq "" ? 0.6 : $sub_out + 0.6}]
    set lowest [expr {min($rb - $out, $rb - ([llength $below] + 1) * $pitch)}]
    set y0 [expr {$ybase - $lowest}]
    channel ${name}_below [expr {$y0 + $rb - $pitch}] -1 $below
    channel ${name}_above [expr {$y0 + $rt + $pitch}] 1 $above
    set frame [dict create x0 [expr {-$width / 2.0}] y0 $y0 mirror 0 rotate 0 yc 0]
    row $items $well ${name}_above ${name}_below
    return [expr {$y0 + max($rt + $out, $rt + ([llength $above] + 1) * $pitch)}]
}

# Keep links to the buses until the buses are placed
set links {}
proc link {net x y} {
    global links
    lappend links [list $net $x $y]
}

# Sink line: the line's strips between those of the D5 and D6 sinks, a
# substrate tie between the groups and a tied dummy strip at each edge.
# Strips go in pairs whose diffusions face, strapped in metal1 at every node
# of the stack. Facing gates of two pairs of one group are strapped across
# in metal2. Drawn up from ybase, returns the top of its ring.
proc sink_block {ybase} {
    global size ring_in rings
    set strip [device sg13_lv_nmos w $size(sink_w) l $size(sink_l) nf $size(stack) \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    lassign [dict get $strip bbox] bx1 by1 bx2 by2
    lassign [dict get $strip D0] cx cy
    set gy [lindex [dict get $strip G] 1]
    set step [expr {-2.0 * $cx / $size(stack)}]
    set last [expr {-$cx}]
    set ns_x [expr {$cx - 1.2}]

    # List the strips from the top: dummy, D5 sink, tie, line, tie, D6 sink, dummy
    set roles {dummy}
    foreach group [list d5 ns d6] count [list $size(sink_strips) $size(line_strips) $size(sink_strips)] {
        if {$group ne "d5"} { lappend roles tie }
        for {set k 0} {$k < $count} {incr k} { lappend roles $group }
    }
    lappend roles dummy

    # Stack them 3.1 um apart, 4.6 um across a tie
    set y [expr {$ybase + $ring_in - $by1}]
    set ys {}
    set flip 1
    foreach role [lreverse $roles] {
        if {$role eq "tie"} {
            set tie_y [expr {$y + 2.3 - 3.1}]
            lappend ys [list tie $tie_y $tie_y]
            set y [expr {$y + 1.5}]
            continue
        }
        lappend ys [list $role $y $flip]
        set flip [expr {1 - $flip}]
        set y [expr {$y + 3.1}]
    }
    set ys [lreverse $ys]
    set ytop [expr {$y - 3.1 + $by2 + $ring_in}]
    set ring [list [expr {$ns_x - 0.8}] $ybase [expr {$bx2 + $ring_in}] $ytop]
    set right [lindex $ring 2]

    # Place the strips and ties, ends to the ring
    set placed {}
    foreach item $ys {
        lassign $item role y flip
        if {$role eq "tie"} {
            box [grid [expr {$ns_x + 0.5}]] [grid [expr {$y - 0.08}]] [grid $right] [grid [expr {$y + 0.08}]]
            sg13g2::subconn_draw
            continue
        }
        box 0 $y 0 $y
        getcell [dict get $strip name] [expr {$flip ? "v" : "0"}] child 0 0
        set sign [expr {$flip ? -1 : 1}]
        set dy [expr {$y + $sign * $cy}]
        set gate [expr {$y + $sign * $gy}]
        lappend placed [list $role $dy $gate $flip]
        hwire m1 $dy $last $right 0.26
        if {$role eq "dummy"} {
            hwire m1 $dy $cx $last 0.26
            hwire m1 $gate [expr {$last - 0.2}] $right 0.16
            hwire m1 $dy [lindex $ring 0] $cx 0.26
        } else {
            hwire m1 $gate $ns_x $cx 0.16
        }
    }

    # Strap each group: metal1 across facing diffusions, metal2 across facing gates
    foreach upper [lrange $placed 0 end-1] lower [lrange $placed 1 end] {
        lassign $upper role yu
        lassign $lower other yl
        if {$role ne $other || $role eq "dummy"} { continue }
        for {set k 0} {$k < $size(stack)} {incr k} {
            set x [expr {$cx + $k * $step}]
            if {[lindex $upper 3] == 0} {
                vwire m1 $x $yl $yu 0.26
            } else {
                vwire m2 $x $yl $yu 0.3
                via 1 $x $yu 0.3
                via 1 $x $yl 0.3
            }
        }
    }

    # Link the sinks' drains, join the line's drain to its gates
    set gates {}
    foreach item $placed {
        lassign $item role dy gate
        if {$role ne "dummy"} { lappend gates $gate }
    }
    vwire m1 $ns_x [tcl::mathfunc::min {*}$gates] [tcl::mathfunc::max {*}$gates] 0.3
    foreach upper [lrange $placed 0 end-1] lower [lrange $placed 1 end] {
        lassign $upper net yu
        if {$net ne [lindex $lower 0] || [lindex $upper 3] != 0 || [info exists done($net)]} { continue }
        set done($net) 1
        set yl [lindex $lower 1]
        if {$net eq "ns"} {
            hwire m1 $yu $ns_x $cx 0.26
            stack 1 3 $ns_x [expr {($yu + $yl) / 2.0}]
            link ns $ns_x [expr {($yu + $yl) / 2.0}]
        } elseif {$net eq "d6"} {
            # D6 drops straight to its track below, short of the D6 line
            set y [track pair_above d6]
            stack 1 4 $cx [expr {($yu + $yl) / 2.0}]
            vwire m4 $cx [expr {($yu + $yl) / 2.0}] $y
            via 3 $cx $y
            dict lappend ::taps "pair_above d6" $cx
        } else {
            stack 1 3 $cx [expr {($yu + $yl) / 2.0}]
            link $net $cx [expr {($yu + $yl) / 2.0}]
        }
    }

    box {*}[lmap v $ring {grid $v}]
    sg13g2::subconn_guard_draw
    lappend rings $ring
    return $ytop
}

# M1 and M4 forcing sinks, fingers in the order A B B A A B, with tied
# dummy strips, and the g56 sink at the foot. Returns the bottom of its ring.
proc force_block {ytop} {
    global size ring_in rings
    set finger [device sg13_lv_nmos w $size(force_w) l $size(force_l) topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    set sink [device sg13_lv_nmos w $size(replica_sink_w) l $size(replica_sink_l) topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    lassign [dict get $finger bbox] bx1 by1 bx2 by2
    set pitch 1.5
    set order dummy
    for {set k 0} {$k < 2 * $size(force_fingers)} {incr k} {
        lappend order [expr {$k % 4 == 1 || $k % 4 == 2 ? "g34" : "g12"}]
    }
    lappend order dummy g56
    set y0 [expr {$ytop - $ring_in - $by2}]
    set right [expr {$bx2 + $ring_in}]
    set left [expr {$bx1 - $ring_in}]
    set nb_x [expr {$bx2 - 5.0}]
    set k 0
    foreach role $order {
        set y [expr {$y0 - $k * $pitch}]
        incr k
        set cell [expr {$role eq "g56" ? $sink : $finger}]
        set ox [expr {$role eq "g56" ? $bx2 - [lindex [dict get $sink bbox] 2] : 0}]
        box $ox $y $ox $y
        getcell [dict get $cell name] child 0 0
        lassign [dict get $cell D] dx dy
        lassign [dict get $cell S] sx sy
        set gy [expr {$y + [lindex [dict get $cell G] 1]}]
        set dx [expr {$ox + $dx}]
        set sx [expr {$ox + $sx}]
        set dy [expr {$y + $dy}]
        hwire m1 $dy $sx $right 0.26
        if {$role eq "dummy"} {
            hwire m1 $dy $left $dx 0.26
            hwire m1 $gy [expr {$sx - 0.3}] $right 0.16
        } else {
            stack 1 3 $dx $dy
            link $role $dx $dy
            via 1 $nb_x $gy
            set low $gy
        }
    }
    set first [expr {$y0 - $pitch + [lindex [dict get $finger G] 1]}]
    vwire m2 $nb_x $first $low
    vwire m2 $nb_x $first [expr {$y0 + [lindex [dict get $finger D] 1]}]
    via 2 $nb_x [expr {$y0 + [lindex [dict get $finger D] 1]}]
    link nb $nb_x [expr {$y0 + [lindex [dict get $finger D] 1]}]
    set rb [expr {$y + [lindex [dict get $sink bbox] 1] - $ring_in}]
    set ring [list $left $rb $right $ytop]
    box {*}[lmap v $ring {grid $v}]
    sg13g2::subconn_guard_draw
    lappend rings $ring
    return $rb
}

# Capacitors under the shaper: the gate leads beside the well lines, which
# meet their bottom plates, and D5 and D6 outside them. D5 and D6 rise in
# metal5 to their own tracks of the channel above, with their bottom plates
# on the ring below. The gate leads run left to the buses in metal3.
proc cap_row {ytop} {
    global size taps
    set lead [device cap_cmim w $size(lead_side) l $size(lead_side)]
    set pole [device cap_cmim w $size(pole_side) l $size(pole_side)]
    set half_lead [lindex [dict get $lead bbox] 2]
    set half_pole [lindex [dict get $pole bbox] 2]
    set yc [expr {$ytop - 5.0 - $half_lead}]
    set ring [expr {$yc - $half_lead - 1.5}]
    set x2 [expr {1.5 + $half_lead}]
    set x1 [expr {-$x2}]
    set x3 [expr {$x2 + $half_lead + 3.0 + $half_pole}]
    set x4 [expr {-$x3}]
    foreach cell [list $lead $lead $pole $pole] x [list $x1 $x2 $x3 $x4] net {g34 g12 d5 d6} rise {0 1.2 0 0} {
        set half [lindex [dict get $cell bbox] 2]
        box $x $yc $x $yc
        getcell [dict get $cell name] child 0 0
        set top [expr {$yc + $half}]
        rect m6 [expr {$x - 0.82}] [expr {$top - 1.5}] [expr {$x + 0.82}] [expr {$top + 1.82}]
        rect via5 [expr {$x - 0.31}] [expr {$top + 0.69}] [expr {$x + 0.31}] [expr {$top + 1.31}]
        set y [expr {$top + 1.0 + $rise}]
        if {$net in {d5 d6}} {
            set y [track bottom $net]
            dict lappend taps "bottom $net" $x
            vwire m5 $x [expr {$top + 1.0}] $y 0.62
            via 4 $x $y
            via 3 $x $y
            vwire m5 $x [expr {$yc - $half}] $ring 0.62
            stack 1 5 $x $ring
        } else {
            vwire m5 $x [expr {$top + 1.0}] $y 0.62
            via 4 $x $y
            via 3 $x $y
            link $net $x $y
        }
    }
    set line $::well_line
    rect m5 [expr {$x1 + $half_lead}] [expr {$yc - 0.5}] [expr {0.2 - $line}] [expr {$yc + 0.5}]
    via 4 -$line $yc
    rect m5 [expr {$line - 0.2}] [expr {$yc - 0.5}] [expr {$x2 - $half_lead}] [expr {$yc + 0.5}]
    via 4 $line $yc
    return [list $yc $ring]
}

# Make the gain cell's and bias rows' devices
set pair [device sg13_lv_pmos w $size(pair_w) l $size(pair_l) topc 0 botc 1]
set pair_dummy [device sg13_lv_pmos w $size(pair_w) l $size(dummy_l) topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set unit [device sg13_lv_pmos w $size(unit_w) l $size(unit_l) topc 0 botc 1]
set unit_dummy [device sg13_lv_pmos w $size(unit_w) l $size(dummy_l) topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set pull [device sg13_lv_pmos w $size(pull_w) l $size(pull_l) topc 0 botc 1]
set pull_dummy [device sg13_lv_pmos w $size(pull_w) l $size(dummy_l) topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set head [device sg13_lv_pmos w $size(head_w) l $size(head_l) topc 0 botc 1]
set rail [device sg13_lv_pmos w $size(rail_w) l $size(rail_l) topc 0 botc 1]
set replica [device sg13_lv_pmos w $size(replica_w) l $size(replica_l) topc 0 botc 1]

# Order the pair's pieces A B B A and the units in mirror order about the line's
set pair_row [list [list $pair_dummy tie tie tie 0]]
for {set k 0} {$k < 2 * $size(pair_pieces)} {incr k} {
    if {$k % 4 == 1 || $k % 4 == 2} {
        lappend pair_row [list $pair d6 s vmid 0]
    } else {
        lappend pair_row [list $pair d5 s vtri 0]
    }
}
lappend pair_row [list $pair_dummy tie tie tie 0]

set side {}
for {set k 0} {$k < $size(s23_units) / 2} {incr k} { lappend side [list $unit s23 vdd pb 0] }
for {set k 0} {$k < $size(tail_units) / 2} {incr k} { lappend side [list $unit s vdd pb 0] }
set unit_row [list [list $unit_dummy tie tie tie 0] {*}$side]
for {set k 0} {$k < $size(line_units)} {incr k} { lappend unit_row [list $unit ns vdd pb 0] }
lappend unit_row {*}[lreverse $side] [list $unit_dummy tie tie tie 0]

set pull_row [list [list $pull_dummy tie tie tie 0]]
for {set k 0} {$k < $size(pull_fingers)} {incr k} {
    lappend pull_row [list $pull wa vdd pb 0] [list $pull wb vdd pb 0]
}
lappend pull_row [list $pull_dummy tie tie tie 0] [list $head hv vdd off 0]

# Place the blocks from the shaper array outwards
set array [shaper_array 0]
set up [lindex $array 1]
set up [stacked_row pair $up $pair_row vdd {d5 - s vdd - d6} {vtri vmid}]
set up [expr {[sink_block [expr {$up + 1.0}]] + 1.0}]
set up [stacked_row replica $up [list [list $replica g56 vs g56 0]] vs {g56 vs} {g56}]
set up [stacked_row rail $up [list [list $rail vs hv vs 0]] hv {vs hv} {vs}]
set up [stacked_row units $up $unit_row vdd {s23 s ns vdd} {pb}]
set up [stacked_row pull $up $pull_row vdd {wa wb hv vdd} {pb off}]
lassign [cap_row [lindex $array 0]] cap_y down
set down [force_block $down]

# Place the buses: signals on the left, the well lines in the centre,
# supplies on the right. D5 and D6 get their own lines over the shaper,
# because every fF on them slows the well loops.
select top cell
lassign [box values] xmin ymin xmax ymax
puts "rutsine_core: devices and rings in $xmin $ymin $xmax $ymax"
set bus [dict create wa -$well_line wb $well_line d5 -45.0 d6 45.0]
set k 0
foreach net {vtri vmid pb off g12 nb g34 ns s vs hv s23 oa g56 ob} {
    dict set bus $net [expr {$xmin - 1.0 - $k * $pitch}]
    incr k
}
dict set bus vdd [expr {$xmax + 1.0}]
dict set bus vss [expr {$xmax + 1.0 + $pitch}]

# Run the tracks and links to their buses, the rings to vss
dict for {key xs} $taps {
    lassign $key chan net
    set y [track $chan $net]
    set x [dict get $bus $net]
    hwire m3 $y [tcl::mathfunc::min $x {*}$xs] [tcl::mathfunc::max $x {*}$xs]
    via 3 $x $y
    reach $net $y
}
foreach item $links {
    lassign $item net x0 y
    set x [dict get $bus $net]
    hwire m3 $y $x0 $x
    via 3 $x $y
    reach $net $y
}
foreach ring $rings {
    lassign $ring x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    hwire m1 $y $x2 [dict get $bus vss]
    stack 1 4 [dict get $bus vss] $y
    reach vss $y
}
reach wa $cap_y
reach wb $cap_y

# Draw the bus lines
dict for {net ys} $reach {
    vwire m4 [dict get $bus $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Label the ports at the top of their lines
foreach net {vdd vss vtri vmid nb pb off oa ob} {
    set x [dict get $bus $net]
    set y [tcl::mathfunc::max {*}[dict get $reach $net]]
    box [grid [expr {$x - 0.15}]] [grid [expr {$y - 0.15}]] [grid [expr {$x + 0.15}]] [grid [expr {$y + 0.15}]]
    label $net c m4
    select area label
    port make
}

# Write the GDS
select top cell
puts "rutsine_core: [box values]"
file mkdir build/gds
gds write build/gds/rutsine_core.gds
quit -noprompt
