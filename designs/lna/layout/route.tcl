# Channel routing. Horizontal tracks run on the second metal, one net to a track
# segment, packed by the left-edge rule. Pins reach their tracks on the first metal
# from below and on the third metal from either side, and nets that use more than one
# channel are joined by a vertical trunk on the third metal. Since the three layers
# never meet except at the vias of one net, only the third metal needs a placement
# check: trunks are moved sideways until they clear every other vertical on it.
# Wide nets take two neighbouring tracks as one strip, a wider trunk and a via on
# each track, and a noisy net never runs on the track next to a quiet one.

namespace eval route {
    variable track_pitch 0.6
    variable track_margin 0.6
    variable m3_pitch 0.8
}

# levels: list of names from bottom to top; each is a region or a channel.
# wide, noisy and quiet are lists of nets, anchors a dict of net and preferred trunk x.
proc route::new {levels {wide {}} {noisy {}} {quiet {}} {anchors {}}} {
    return [dict create levels $levels attachments {} fixed {} trunks {} \
        wide $wide noisy $noisy quiet $quiet anchors $anchors]
}

proc route::span {plan net} {
    return [expr {$net in [dict get $plan wide] ? 2 : 1}]
}

proc route::trunk_width {plan net} {
    return [expr {$net in [dict get $plan wide] ? 1.0 : 0.4}]
}

proc route::append_to {planVar key sub value} {
    upvar 1 $planVar plan
    set list {}
    if {[dict exists $plan $key $sub]} {
        set list [dict get $plan $key $sub]
    }
    lappend list $value
    dict set plan $key $sub $list
}

proc route::level {plan name} {
    set index [lsearch -exact [dict get $plan levels] $name]
    if {$index < 0} {
        error "route: no level $name"
    }
    return $index
}

# A pin of a macro placed in region, at absolute x, reaching channel.
proc route::pin {planVar region channel net x layer} {
    upvar 1 $planVar plan
    set from [expr {[level $plan $region] < [level $plan $channel] ? "below" : "above"}]
    if {$layer eq "m1" && $from eq "above"} {
        error "route: $net at $x reaches $channel from above on the first metal"
    }
    append_to plan attachments $channel [list $net $x $layer $from]
    if {$layer eq "m3"} {
        set a [level $plan $region]
        set b [level $plan $channel]
        dict lappend plan fixed [list $x [expr {min($a, $b)}] [expr {max($a, $b)}] $net 0.4]
    }
}

# A vertical on the third metal keeps 0.4 um from every other one that shares a level
# with it, unless it lies exactly on one of its own net.
proc route::clear {plan x low high net width} {
    variable m3_pitch
    foreach other [concat [dict get $plan fixed] [dict get $plan trunks]] {
        lassign $other ox olow ohigh onet owidth
        set distance [expr {abs($ox - $x)}]
        set pitch [expr {$m3_pitch + ($width + $owidth) / 2.0 - 0.4}]
        if {$olow <= $high && $low <= $ohigh && $distance < $pitch - 1e-6
                && !($onet eq $net && $distance < 1e-6)} {
            return 0
        }
    }
    return 1
}

# Trunks for nets in more than one channel, placed near the net's anchor if it has
# one and near the middle of its pins if not.
proc route::trunks {planVar xmin xmax} {
    upvar 1 $planVar plan
    set channels [dict create]
    set xs [dict create]
    dict for {channel list} [dict get $plan attachments] {
        foreach attachment $list {
            lassign $attachment net x
            dict set channels $net $channel 1
            dict lappend xs $net $x
        }
    }
    dict for {net used} $channels {
        if {[dict size $used] < 2} {
            continue
        }
        set levels [lmap channel [dict keys $used] {level $plan $channel}]
        set low [tcl::mathfunc::min {*}$levels]
        set high [tcl::mathfunc::max {*}$levels]
        if {[dict exists $plan anchors $net]} {
            set preferred [dict get $plan anchors $net]
        } else {
            set sorted [lsort -real [dict get $xs $net]]
            set preferred [lindex $sorted [expr {[llength $sorted] / 2}]]
        }
        set width [trunk_width $plan $net]
        set found ""
        for {set step 0} {$step < 8000} {incr step} {
            foreach x [list [expr {$preferred + 0.05 * $step}] [expr {$preferred - 0.05 * $step}]] {
                if {$x > $xmin && $x < $xmax && [clear $plan $x $low $high $net $width]} {
                    set found $x
                    break
                }
            }
            if {$found ne ""} break
        }
        if {$found eq ""} {
            error "route: no room for the trunk of $net"
        }
        set found [expr {round($found / 0.005) * 0.005}]
        dict lappend plan trunks [list $found $low $high $net $width]
        foreach channel [dict keys $used] {
            append_to plan attachments $channel [list $net $found m3 trunk]
        }
    }
}

# Left-edge packing of each channel. Returns the number of tracks of the channel.
proc route::pack {planVar channel} {
    upvar 1 $planVar plan
    set spans [dict create]
    foreach attachment [dict get $plan attachments $channel] {
        lassign $attachment net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
    set ends {}
    set held {}
    set assignment [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] a b
        set a [expr {$a - 0.25}]
        set b [expr {$b + 0.25}]
        set span [span $plan $net]
        for {set t 0} {1} {incr t} {
            while {[llength $ends] < $t + $span} {
                lappend ends -1e9
                lappend held {}
            }
            set free 1
            for {set k $t} {$k < $t + $span} {incr k} {
                if {$a < [lindex $ends $k] + 0.4} {
                    set free 0
                }
            }
            if {$free && ![disturbs $plan $net $a $b [concat [lindex $held [expr {$t - 1}]] [lindex $held [expr {$t + $span}]]]]} {
                break
            }
        }
        for {set k $t} {$k < $t + $span} {incr k} {
            lset ends $k $b
            lset held $k [concat [lindex $held $k] [list [list $net $a $b]]]
        }
        dict set assignment $net [list $t $a $b $span]
    }
    dict set plan tracks $channel $assignment
    return [llength $ends]
}

# Whether a net on a track would run beside a segment of the other kind, noisy
# beside quiet, on a neighbouring track
proc route::disturbs {plan net a b neighbours} {
    set noisy [dict get $plan noisy]
    set quiet [dict get $plan quiet]
    foreach segment $neighbours {
        lassign $segment other oa ob
        if {$oa > $b || $a > $ob} {
            continue
        }
        if {($net in $noisy && $other in $quiet) || ($net in $quiet && $other in $noisy)} {
            return 1
        }
    }
    return 0
}

proc route::height {tracks} {
    variable track_pitch
    variable track_margin
    return [expr {2 * $track_margin + max(0, $tracks - 1) * $track_pitch}]
}

proc route::track_y {y0 index} {
    variable track_pitch
    variable track_margin
    return [expr {$y0 + $track_margin + $index * $track_pitch}]
}

# Draws every channel, given the bottom and top edge of each. Returns the y of each
# net's tracks in each channel, bottom first.
proc route::draw {plan edges} {
    set track_ys [dict create]
    dict for {channel assignment} [dict get $plan tracks] {
        lassign [dict get $edges $channel] y0 y1
        dict for {net track} $assignment {
            lassign $track index a b span
            set ys {}
            for {set k 0} {$k < $span} {incr k} {
                lappend ys [track_y $y0 [expr {$index + $k}]]
            }
            dict set track_ys $channel $net $ys
            lay::rect m2 $a [expr {[lindex $ys 0] - 0.19}] $b [expr {[lindex $ys end] + 0.19}]
        }
        foreach attachment [dict get $plan attachments $channel] {
            lassign $attachment net x layer from
            set ys [dict get $track_ys $channel $net]
            switch $from {
                below {
                    if {$layer eq "m1"} {
                        lay::rect m1 [expr {$x - 0.115}] [expr {$y0 - 0.05}] [expr {$x + 0.115}] [lindex $ys end]
                        foreach y $ys {
                            lay::via1 $x $y
                        }
                    } else {
                        lay::rect m3 [expr {$x - 0.2}] [expr {$y0 - 0.05}] [expr {$x + 0.2}] [lindex $ys end]
                        foreach y $ys {
                            lay::via2 $x $y
                        }
                    }
                }
                above {
                    lay::rect m3 [expr {$x - 0.2}] [lindex $ys 0] [expr {$x + 0.2}] [expr {$y1 + 0.05}]
                    foreach y $ys {
                        lay::via2 $x $y
                    }
                }
                trunk {
                    foreach y $ys {
                        lay::via2 $x $y
                    }
                }
            }
        }
    }
    foreach trunk [dict get $plan trunks] {
        lassign $trunk x low high net width
        set ys {}
        dict for {channel nets} $track_ys {
            if {[dict exists $nets $net]} {
                lappend ys {*}[dict get $nets $net]
            }
        }
        set half [expr {$width / 2.0}]
        lay::rect m3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
    return $track_ys
}
