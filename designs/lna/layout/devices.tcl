# Device macros around the kit's generators. Each macro is a cell whose pins end on
# one edge, facing the routing channel it belongs to. A pin is a list of net, x and
# layer, with x in the macro's own coordinates.

# One kit device in its own cell at the origin, saved for reading back
proc lay::kit_cell {cell model parameters} {
    load $cell
    snap internal
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $parameters]
    snap internal
    save $cell
    return [file join [pwd] $cell.mag]
}

proc lay::place_cell {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [unit $x] [unit $y]
}

proc lay::macro {cell side pins} {
    set box [bbox]
    return [dict create cell $cell box $box side $side pins $pins]
}

# The kit's transistor of nf fingers as cell, with its diffusion and gate contacts
# in columns from the left and the box of its active area
proc lay::fingers {cell model w l nf topc botc} {
    set pfet [string match *pfet* $model]

    # Below 0.26 um the kit's generator moves every other gate contact of a multi-finger
    # device to the far side of the diffusion, where our drain wiring runs. We keep the
    # contacts in one row and stretch the finger pitch to that of a 0.26 um gate instead.
    set parameters [list w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc \
        min_allc 0 min_effl [expr {max($l, 0.26)}]]
    set path [kit_cell $cell $model $parameters]
    set contacts [columns [mag_rects $path [expr {$pfet ? "pdiffc" : "ndiffc"}]]]
    set gates [columns [mag_rects $path polycont]]
    if {[llength $contacts] != $nf + 1 || [llength $gates] != $nf} {
        error "$cell: the generator drew [llength $contacts] diffusion and [llength $gates] gate contacts for $nf fingers"
    }
    set active [union [concat $contacts [mag_rects $path [expr {$pfet ? "pdiff" : "ndiff"}]]]]
    return [list $contacts $gates $active]
}

# A transistor of nf fingers with its gates contacted below the diffusion. Every
# diffusion strip, the gate and the body tap rise as pins to the top edge, and the
# routing channel joins them. diffusions names the nf+1 strips from the left.
proc lay::mos {name model w l nf diffusions gate bulk} {
    if {[llength $diffusions] != $nf + 1} {
        error "$name: $nf fingers need [expr {$nf + 1}] diffusion nets"
    }
    set pfet [string match *pfet* $model]
    lassign [fingers ${name}_device $model $w $l $nf 0 1] contacts gates active
    lassign $active ax1 ay1 ax2 ay2

    load $name
    place_cell ${name}_device 0 0
    set pins {}
    set top [expr {[lindex [union $contacts] 3] + 0.56}]

    # Diffusion strips
    foreach contact $contacts net $diffusions {
        lassign $contact x1 y1 x2 y2
        rect m1 [expr {$x1 - 0.03}] $y2 [expr {$x2 + 0.03}] $top
        lappend pins [list $net [expr {($x1 + $x2) / 2.0}] m1]
    }

    # Gate bar and riser
    lassign [union $gates] gx1 gy1 gx2 gy2
    set rx2 [expr {[lindex $contacts 0 0] - 0.33}]
    set rx1 [expr {$rx2 - 0.23}]
    rect m1 $rx1 [expr {$gy1 - 0.03}] [expr {$gx2 + 0.06}] [expr {$gy2 + 0.03}]
    rect m1 $rx1 [expr {$gy1 - 0.03}] $rx2 $top
    lappend pins [list $gate [expr {($rx1 + $rx2) / 2.0}] m1]

    # Body taps, a second one on the left of a device too wide for one tap to reach
    # its far side within the 15 um of the latch-up rules
    set taps [list [expr {$ax2 + 0.4}]]
    if {$ax2 - $ax1 > 12.0} {
        lappend taps [expr {$rx1 - 0.81}]
    }
    foreach tx1 $taps {
        set tx2 [expr {$tx1 + 0.41}]
        lassign [tap [expr {$pfet ? "n" : "p"}] $tx1 $ay1 $tx2 $ay2] mx1 my1 mx2 my2
        rect m1 $mx1 $my1 $mx2 $top
        lappend pins [list $bulk [expr {($mx1 + $mx2) / 2.0}] m1]
    }

    if {$pfet} {
        set wx1 [expr {min($ax1, [tcl::mathfunc::min {*}$taps]) - 0.3}]
        set wx2 [expr {[lindex $taps 0] + 0.41 + 0.3}]
        rect nwell $wx1 [expr {$ay1 - 0.3}] $wx2 [expr {$ay2 + 0.3}]
    }
    return [macro $name top $pins]
}

# Two devices in a common-centroid array of rows. Each row is one kit device of
# 2 * units + 2 fingers. A unit is two fingers of one device around a shared drain,
# neighbouring units share a source, and a dummy finger ends the row on each side
# with gate, source and drain on the source net. Units run ABBA in even rows and BAAB in odd
# rows. Gates are contacted above each row and drains below it, so the tracks of a
# row's gates always lie under those of the next row's drains and no two stubs
# cross. Straps on the third metal join the rows at both sides and leave at the
# bottom edge, which faces the routing channel.
proc lay::pair {name model w l rows units nets bulk} {
    set pfet [string match *pfet* $model]
    set fingers [expr {2 * $units + 2}]
    lassign [fingers ${name}_row $model $w $l $fingers 1 0] contacts gates active
    lassign $active ax1 ay1 ax2 ay2
    set strip_bottom [expr {[lindex $contacts 0 1] - 0.06}]
    set pad_top [expr {[lindex $gates 0 3] + 0.03}]
    set pitch [expr {$pad_top - $strip_bottom + 4.4}]

    # Track offsets from the row, and straps at both sides
    set source [dict get $nets source]
    set drain_tracks [list $source 0.5 [dict get $nets drain_a] 1.1 [dict get $nets drain_b] 1.7]
    set gate_tracks [list [dict get $nets gate_a] 0.5 [dict get $nets gate_b] 1.1]
    set left [list [dict get $nets drain_a] [dict get $nets gate_a] $source]
    set right [list [dict get $nets drain_b] [dict get $nets gate_b] $source]
    set straps [dict create]
    foreach net $left index {0 1 2} {
        dict lappend straps $net [expr {$ax1 - 1.0 - 0.8 * $index}]
    }
    foreach net $right index {0 1 2} {
        dict lappend straps $net [expr {$ax2 + 1.0 + 0.8 * $index}]
    }

    load $name
    set tracks {}
    for {set row 0} {$row < $rows} {incr row} {
        set oy [expr {$row * $pitch}]
        place_cell ${name}_row 0 $oy
        set track [dict create]
        foreach {net offset} $drain_tracks {
            dict set track drain $net [expr {$oy + $strip_bottom - $offset}]
        }
        foreach {net offset} $gate_tracks {
            dict set track gate $net [expr {$oy + $pad_top + $offset}]
        }

        # Drain and source stubs
        set stubs [dict create]
        for {set k 0} {$k <= $fingers} {incr k} {
            lassign [lindex $contacts $k] x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            if {$k % 2 == 0 && $k >= 2 && $k <= 2 * $units} {
                set unit [expr {($k - 2) / 2}]
                set net [dict get $nets [expr {[a_unit $row $unit] ? "drain_a" : "drain_b"}]]
            } else {
                set net $source
            }
            set y [dict get $track drain $net]
            rect m1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$oy + $y1}]
            via1 $x $y
            dict lappend stubs $net $x
        }
        # Gate stubs
        for {set g 1} {$g < $fingers - 1} {incr g} {
            lassign [lindex $gates $g] x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set unit [expr {($g - 1) / 2}]
            set net [dict get $nets [expr {[a_unit $row $unit] ? "gate_a" : "gate_b"}]]
            set y [dict get $track gate $net]
            rect m1 [expr {$x - 0.115}] [expr {$oy + $y2}] [expr {$x + 0.115}] [expr {$y + 0.16}]
            via1 $x $y
            dict lappend stubs $net $x
        }
        # Dummy gates onto the outer strips
        foreach {g k} [list 0 0 [expr {$fingers - 1}] $fingers] {
            lassign [lindex $contacts $k] cx1 cy1 cx2 cy2
            lassign [lindex $gates $g] gx1 gy1 gx2 gy2
            rect m1 [expr {$cx1 - 0.03}] [expr {$oy + $cy2}] [expr {$cx2 + 0.03}] [expr {$oy + $gy2 + 0.03}]
            rect m1 [expr {min($cx1 - 0.03, $gx1 - 0.06)}] [expr {$oy + $gy1 - 0.03}] \
                [expr {max($cx2 + 0.03, $gx2 + 0.06)}] [expr {$oy + $gy2 + 0.03}]
        }

        # Tracks
        foreach kind {drain gate} {
            dict for {net y} [dict get $track $kind] {
                set xs [concat [dict get $stubs $net] [dict get $straps $net]]
                rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.19}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.19}]
                foreach x [dict get $straps $net] {
                    via2 $x $y
                }
                lappend tracks [list $net $y]
            }
        }
    }

    # Ring and well
    set strap_xs [concat {*}[dict values $straps]]
    set track_ys [lmap t $tracks {lindex $t 1}]
    set ix1 [expr {[tcl::mathfunc::min {*}$strap_xs] - 0.8}]
    set ix2 [expr {[tcl::mathfunc::max {*}$strap_xs] + 0.8}]
    set iy1 [expr {[tcl::mathfunc::min {*}$track_ys] - 0.8}]
    set iy2 [expr {[tcl::mathfunc::max {*}$track_ys] + 0.8}]
    lassign [ring [expr {$pfet ? "n" : "p"}] $ix1 $iy1 $ix2 $iy2] ox1 oy1 ox2 oy2

    # Latch-up rules want a tap within 15 um of every diffusion, which the ring alone
    # misses in the middle of a wide array. A tap strip crosses each channel between the
    # gate and drain tracks. Its diffusion stops short of the ring, which stays one
    # closed ring, and its first metal runs on to join the ring's, since local
    # interconnect alone left kilohms between the strip's ends.
    for {set row 0} {$row < $rows - 1} {incr row} {
        set y [expr {$row * $pitch + $pad_top + 1.9}]
        tap [expr {$pfet ? "n" : "p"}] [expr {$ix1 + 0.3}] [expr {$y - 0.205}] [expr {$ix2 - 0.3}] [expr {$y + 0.205}]
        rect li [expr {$ix1 - 0.2}] [expr {$y - 0.085}] [expr {$ix2 + 0.2}] [expr {$y + 0.085}]
        rect m1 [expr {$ix1 - 0.2}] [expr {$y - 0.115}] [expr {$ix2 + 0.2}] [expr {$y + 0.115}]
    }
    if {$pfet} {
        rect nwell [expr {$ox1 - 0.2}] [expr {$oy1 - 0.2}] [expr {$ox2 + 0.2}] [expr {$oy2 + 0.2}]
    }
    set bottom [expr {$oy1 - 0.6}]

    # Straps and the ring's pin
    set pins {}
    dict for {net xs} $straps {
        set high [tcl::mathfunc::max {*}[lmap t $tracks {expr {[lindex $t 0] eq $net ? [lindex $t 1] : -1e9}}]]
        foreach x $xs {
            rect m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$high + 0.2}]
            lappend pins [list $net $x m3]
        }
    }
    set x [expr {($ix1 + $ix2) / 2.0}]
    set y [expr {$iy1 - 0.205}]
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $y
    lappend pins [list $bulk $x m3]
    return [macro $name bottom $pins]
}

# Whether a unit belongs to device A: ABBA in even rows, BAAB in odd ones
proc lay::a_unit {row unit} {
    set outer [expr {$unit % 4 == 0 || $unit % 4 == 3}]
    return [expr {$outer != ($row % 2)}]
}

# A column of ny MIM units joined by the generator, with both plates brought out on
# the third metal at the side that faces the channel. The top plate's via lies 2 um
# out from the bottom plate and no other metal comes nearer than 2.6 um, since the
# deck keeps unrelated third metal 1.2 um from a bottom plate and 1.34 um from the cap.
proc lay::caps {name w l ny top bottom side} {
    set path [kit_cell ${name}_device sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx 1 ny $ny]]
    lassign [union [mag_rects $path metal3]] mx1 my1 mx2 my2
    set units [lsort -real -index 1 [mag_rects $path mimcapcontact]]
    if {$side eq "bottom"} {
        set plate [lindex $units 0]
        set edge $my1
        set direction -1
    } else {
        set plate [lindex $units end]
        set edge $my2
        set direction 1
    }

    load $name
    place_cell ${name}_device 0 0
    set far [expr {$edge + $direction * 2.8}]

    # Bottom plate
    set xb [expr {$mx2 - 0.8}]
    rect m3 [expr {$xb - 0.2}] [expr {$edge - $direction * 0.5}] [expr {$xb + 0.2}] $far

    # Top plate, 2 um in from its left edge, or at its middle on a unit too narrow for that
    lassign $plate px1 - px2
    set xt [expr {round(min($px1 + 2.0, ($px1 + $px2) / 2.0) / $lay::grid) * $lay::grid}]
    set yv [expr {$edge + $direction * 2.0}]
    set inner [expr {$side eq "bottom" ? [lindex $plate 1] + 0.5 : [lindex $plate 3] - 0.5}]
    rect m4 [expr {$xt - 0.2}] $inner [expr {$xt + 0.2}] $yv
    via3 $xt $yv
    rect m3 [expr {$xt - 0.2}] $yv [expr {$xt + 0.2}] $far

    return [macro $name $side [list [list $top $xt m3] [list $bottom $xb m3]]]
}

# A high_po resistor as equal segments in series, with both ends rising to the top
# edge. An odd count leaves the far end at the bottom, and a riser beside the last
# segment brings it up.
proc lay::resistor {name model l segments a b} {
    set length [expr {round($l / $segments / $lay::grid) * $lay::grid}]
    set path [kit_cell ${name}_device $model [list l $length nx $segments m 1 guard 0]]
    set heads [dict create]
    foreach r [mag_rects $path viali] {
        lassign $r x1 y1 x2 y2
        set end [expr {$y1 + $y2 > 0 ? "top" : "bottom"}]
        dict set heads [format %.3f $x1] $end [list [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]]
    }
    set heads [lmap key [lsort -real [dict keys $heads]] {dict get $heads $key}]
    if {[llength $heads] != $segments} {
        error "$name: the generator drew [llength $heads] segments, not $segments"
    }

    load $name
    place_cell ${name}_device 0 0
    set top [expr {[lindex [dict get [lindex $heads 0] top] 3] + 0.5}]

    # Links between segments, then the two ends
    for {set i 0} {$i < $segments - 1} {incr i} {
        set end [expr {$i % 2 ? "top" : "bottom"}]
        lassign [dict get [lindex $heads $i] $end] x1 y1
        lassign [dict get [lindex $heads [expr {$i + 1}]] $end] - - x2 y2
        rect m1 $x1 $y1 $x2 $y2
    }
    set pins {}
    lassign [dict get [lindex $heads 0] top] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $top
    lappend pins [list $a $x m1]

    set last [lindex $heads end]
    if {$segments % 2} {
        lassign [dict get $last bottom] x1 y1 x2 y2
        set x [expr {$x2 + 0.4}]
        rect m1 $x1 $y1 [expr {$x + 0.115}] $y2
        rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $top
    } else {
        lassign [dict get $last top] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $top
    }
    lappend pins [list $b $x m1]
    return [macro $name top $pins]
}
