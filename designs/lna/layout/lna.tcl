# Layout of the LNA. Every size comes from designs/lna/sizes.toml, as the netlist writer
# checked it and wrote it to build/lna/sizes.tcl.
# The block is a stack of regions: MIM capacitors at the bottom and top, the two
# common-centroid pairs in the middle, and two rows of single devices between them,
# each row facing a routing channel.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
set build [file join $root build lna]
set gds [file join $build lna.gds]
set scratch [file join $build layout]

source [file join $here shapes.tcl]
source [file join $here devices.tcl]
source [file join $here route.tcl]

set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt

# Diffusion nets from the left for a device of nf fingers, drains at the ends.
proc alternate {drain source nf} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $source : $drain}]
    }
    return $nets
}

# A transistor from the sizes file, as one macro or, when wider than about 12 um, as
# several in parallel, since each macro's tap must lie within 15 um of its diffusion.
proc transistor {name model sizes key drain gate source bulk} {
    set w [sizes::get $sizes $key w]
    set l [sizes::get $sizes $key l]
    set nf [expr {[dict exists $sizes $key nf] ? int([sizes::get $sizes $key nf]) : 1}]
    set pieces [expr {min($nf, int(ceil($nf * ($l + 0.29) / 12.0)))}]
    set macros {}
    for {set piece 0} {$piece < $pieces} {incr piece} {
        set fingers [expr {$nf / $pieces + ($piece < $nf % $pieces)}]
        set cell [expr {$pieces > 1 ? "lna_${name}_$piece" : "lna_$name"}]
        lappend macros [lay::mos $cell $model [expr {$w / $nf}] $l $fingers [alternate $drain $source $fingers] $gate $bulk]
    }
    return $macros
}

# Rows, and units of two fingers a row, for a pair of nf fingers each. The rows come
# in pairs (ABBA over BAAB) and each row holds a multiple of four units, so both
# devices share one centroid. Of the shapes that fit, the one nearest a square wins,
# judged from the finger pitch and a rough row height.
proc array_shape {name nf w l} {
    if {$nf % 2} {
        error "$name: nf = $nf is odd, and the array is built of two-finger units"
    }
    set best ""
    for {set rows 2} {$rows <= $nf} {incr rows 2} {
        if {$nf % $rows || ($nf / $rows) % 4} {
            continue
        }
        set units [expr {$nf / $rows}]
        set width [expr {(2 * $units + 2) * ($l + 0.29) + 6}]
        set height [expr {$rows * ($w + 4.1) + 2}]
        set score [expr {abs(log($width / $height))}]
        if {$best eq "" || $score < [lindex $best 0]} {
            set best [list $score $rows $units]
        }
    }
    if {$best eq ""} {
        error "$name: nf = $nf gives no ABBA/BAAB array; it must be a multiple of 8"
    }
    return [lrange $best 1 2]
}

proc pair {name model sizes key nets bulk} {
    set nf [expr {int([sizes::get $sizes $key nf])}]
    set w [expr {[sizes::get $sizes $key w] / $nf}]
    set l [sizes::get $sizes $key l]
    lassign [array_shape $key $nf $w $l] rows units
    return [lay::pair lna_$name $model $w $l $rows $units $nets $bulk]
}

proc cap_columns {name sizes key top bottom side} {
    set w [sizes::get $sizes $key w]
    set l [sizes::get $sizes $key l]
    set m [expr {int([sizes::get $sizes $key m])}]
    if {$w > 30 || $l > 30} {
        error "$key: a MIM unit of $w x $l um is larger than 30 x 30 um"
    }
    set columns {}
    set index 0
    while {$m > 0} {
        set ny [expr {min($m, 2)}]
        lappend columns [lay::caps lna_${name}_$index $w $l $ny $top $bottom $side]
        incr m -$ny
        incr index
    }
    return $columns
}

# A resistor in the number of equal segments that the sizes file gives
proc resistor {name sizes key a b} {
    set l [sizes::get $sizes $key l]
    set model sky130_fd_pr__res_high_po_[sizes::get $sizes $key wname]
    set segments [sizes::get $sizes $key segments]
    if {$segments != int($segments)} {
        error "$key: segments = $segments is not a whole number"
    }
    return [lay::resistor lna_$name $model $l [expr {int($segments)}] $a $b]
}

# The macros of each region, left to right
proc regions {sizes} {
    global nfet pfet
    set regions [dict create]

    dict set regions row1 [concat \
        [transistor mf $nfet $sizes mf in vtune fb vss] \
        [list [resistor rz $sizes rz nrz in]] \
        [transistor svn $nfet $sizes swn vcmr por vcm vss] \
        [transistor svp $pfet $sizes swp vcmr porb vcm vdd] \
        [transistor qv $pfet $sizes prq gvr gvr vcmr vcmr] \
        [transistor pv $pfet $sizes pr vcm gvr vcmr vcmr] \
        [transistor sv $nfet $sizes prs gvr ibias vss vss] \
        [transistor mpt $pfet $sizes mpt tp pb vdd vdd] \
        [transistor mta $nfet $sizes mnt tn x vss vss] \
        [transistor mtb $nfet $sizes mnt tn y vss vss] \
        [transistor qb $pfet $sizes prq gbr gbr vbn vbn] \
        [transistor sb $nfet $sizes prs gbr ibias vss vss] \
        [transistor pa $pfet $sizes pr gb1 gbr vbn vbn] \
        [transistor san $nfet $sizes swn vbn por gb1 vss] \
        [transistor sap $pfet $sizes swp vbn porb gb1 vdd] \
        [transistor pb $pfet $sizes pr gb2 gbr vbn vbn] \
        [transistor sbn $nfet $sizes swn vbn por gb2 vss] \
        [transistor sbp $pfet $sizes swp vbn porb gb2 vdd] \
    ]

    # The input pair has in on its right and the boost pair gb1 on its left, so that Cb1
    # lies under both straps.
    dict set regions row2 [list \
        [pair input $pfet $sizes m1 {gate_a vcm gate_b in drain_a y drain_b x source tp} vdd] \
        [pair boost $nfet $sizes mb {gate_a gb1 gate_b gb2 drain_a x drain_b y source tn} vss] \
    ]

    dict set regions row3 [concat \
        [list [resistor rv $sizes rv vcmr vss]] \
        [list [resistor rt $sizes rt tr vss]] \
        [transistor mn0 $nfet $sizes mn0 ibias ibias vss vss] \
        [transistor mn1 $nfet $sizes mn1 pb ibias vss vss] \
        [transistor mp0 $pfet $sizes mp0 pb pb vdd vdd] \
        [transistor mpv $pfet $sizes mpv vcmr pb vdd vdd] \
        [transistor mpb $pfet $sizes mpb vbn pb vdd vdd] \
        [transistor mbr $nfet $sizes mbr vbn vbn tr vss] \
        [transistor mpp $pfet $sizes mpp pc pb vdd vdd] \
        [transistor i1n $nfet $sizes swn por pc vss vss] \
        [transistor i1p $pfet $sizes swp por pc vdd vdd] \
        [transistor i2n $nfet $sizes swn porb por vss vss] \
        [transistor i2p $pfet $sizes swp porb por vdd vdd] \
        [transistor mdf $nfet $sizes mdf vdd vdd vddsense vss] \
        [transistor mds $nfet $sizes mds vddsense ibias vss vss] \
        [transistor mdt $nfet $sizes mdt vddlow vddsense vddtail vss] \
        [transistor mdx $nfet $sizes mdx vddtail ibias vss vss] \
        [transistor mdp $pfet $sizes mdp vddlow pb vdd vdd] \
        [transistor mda $pfet $sizes mda vddlow ibias vdd vdd] \
        [transistor mgp $pfet $sizes mgp vddgood vddlow vdd vdd] \
        [transistor mgn $nfet $sizes mgn vddgood vddlow vss vss] \
        [transistor mgk $nfet $sizes mgk vddgood ibias vss vss] \
        [transistor mrp $pfet $sizes mrp rst vddgood vdd vdd] \
        [transistor mrn $nfet $sizes mrn rst vddgood vss vss] \
        [transistor mdd $nfet $sizes mdd pc rst vss vss] \
        [list [resistor rc $sizes rc ncc out]] \
        [transistor m5 $nfet $sizes m5 z x vss vss] \
        [transistor m7 $pfet $sizes m7 z z vdd vdd] \
        [transistor m8 $pfet $sizes m8 out z vdd vdd] \
        [transistor m6 $nfet $sizes m6 out y vss vss] \
    ]

    set filter [cap_columns cv $sizes cv vcm vss top]
    set half [expr {[llength $filter] / 2}]
    dict set regions capb [concat \
        [lrange $filter 0 [expr {$half - 1}]] \
        [cap_columns cp $sizes cp nrz in top] \
        [lrange $filter $half end] \
        [cap_columns cb1 $sizes cb gb1 in top] \
        [cap_columns cb2 $sizes cb gb2 vcm top] \
    ]
    dict set regions capt [concat \
        [cap_columns cf $sizes cf nrz fb bottom] \
        [cap_columns cpor $sizes cpor pc vss bottom] \
        [cap_columns cx $sizes cx x vss bottom] \
        [cap_columns cy $sizes cx y vss bottom] \
        [cap_columns cc $sizes cc y ncc bottom] \
    ]
    return $regions
}

proc build {} {
    global scratch gds root build

    # Checked sizes, never older than the sizes file
    set checked [file join $build sizes.tcl]
    if {![file isfile $checked]} {
        error "$checked is missing; make layout checks the sizes and writes it"
    }
    uplevel #0 [list source $checked]
    set sizes [sizes::current [file join $root designs lna sizes.toml]]

    file delete -force $scratch $gds
    file mkdir $scratch
    cd $scratch
    drc off
    snap internal
    set regions [regions $sizes]

    set levels {capb ch0 row1 ch1 row2 row3 ch3 capt}
    set facing {capb ch0 row1 ch1 row2 ch1 row3 ch3 capt ch3}
    set gap 1.5

    # Row widths
    set widths [dict create]
    dict for {region macros} $regions {
        set width [expr {-$gap}]
        foreach macro $macros {
            lassign [dict get $macro box] x1 y1 x2 y2
            set width [expr {$width + $x2 - $x1 + $gap}]
        }
        dict set widths $region $width
    }
    set block [tcl::mathfunc::max {*}[dict values $widths]]

    # Columns
    set placed [dict create]
    set pins [dict create]
    dict for {region macros} $regions {
        set x [expr {round(($block - [dict get $widths $region]) / 2.0 / 0.005) * 0.005}]
        foreach macro $macros {
            lassign [dict get $macro box] x1 y1 x2 y2
            dict lappend placed $region [list $macro $x]
            foreach pin [dict get $macro pins] {
                lassign $pin net px layer
                dict set pins $region [dict get $macro cell] $net [expr {$x + $px - $x1}]
            }
            set x [expr {$x + $x2 - $x1 + $gap}]
        }
    }

    # The bottom capacitors move sideways until Cb1's first column ends at the strap of in.
    set shift [expr {round(([dict get $pins row2 lna_input in] - [dict get $pins capb lna_cb1_0 in]) / 0.005) * 0.005}]
    dict set placed capb [lmap item [dict get $placed capb] {
        lassign $item macro x
        list $macro [expr {$x + $shift}]
    }]

    # The pin of vss sits where the trunk meets the middle channel, next to the bottom
    # plates of the vcm filter, so that no other return shares the filter's path to it.
    set filter [lmap item [dict get $placed capb] {
        lassign $item macro x
        if {![string match lna_cv_* [dict get $macro cell]]} continue
        lassign [dict get $macro box] x1
        expr {$x - $x1 + [lindex [lsearch -inline -index 0 [dict get $macro pins] vss] 1]}
    }]
    set straps [dict create \
        in [dict get $pins row2 lna_input in] \
        vcm [dict get $pins row2 lna_input vcm] \
        gb1 [dict get $pins row2 lna_boost gb1] \
        gb2 [dict get $pins row2 lna_boost gb2] \
        vss [tcl::mathfunc::max {*}$filter] \
    ]
    set wide {vdd vss out tp tn in vcm gb1 gb2}
    set plan [route::new $levels $wide {por porb} {in vcm gb1 gb2 x y} $straps]
    dict for {region list} $placed {
        foreach item $list {
            lassign $item macro x
            lassign [dict get $macro box] x1 y1 x2 y2
            foreach pin [dict get $macro pins] {
                lassign $pin net px layer
                route::pin plan $region [dict get $facing $region] $net [expr {$x + $px - $x1}] $layer
            }
        }
    }

    # Routing plan
    route::trunks plan 0 $block
    set heights [dict create]
    foreach channel {ch0 ch1 ch3} {
        set tracks [route::pack plan $channel]
        dict set heights $channel [route::height $tracks]
        puts "layout: channel $channel has $tracks tracks"
    }
    foreach trunk [dict get $plan trunks] {
        lassign $trunk x low high net
        puts [format "layout: trunk %s at x = %.2f um from %s to %s" $net $x [lindex $levels $low] [lindex $levels $high]]
    }

    # Stack from the bottom
    set tallest [dict create]
    dict for {region macros} $regions {
        dict set tallest $region [tcl::mathfunc::max {*}[lmap macro $macros {
            lassign [dict get $macro box] x1 y1 x2 y2
            expr {$y2 - $y1}
        }]]
    }
    set y 0.0
    set edges [dict create]
    set anchors [dict create]
    foreach level $levels {
        if {[string match ch* $level]} {
            set height [dict get $heights $level]
            dict set edges $level [list $y [expr {$y + $height}]]
        } else {
            set height [dict get $tallest $level]
            dict set anchors $level [list $y [expr {$y + $height}]]
            if {$level eq "row2"} {
                # No channel between the pairs and the third row, just a well gap
                set height [expr {$height + 2.0}]
            }
        }
        set y [expr {round(($y + $height) / 0.005) * 0.005}]
    }

    # Cells, aligned on the edge that faces their channel
    load lna
    snap internal
    dict for {region list} $placed {
        lassign [dict get $anchors $region] bottom top
        foreach item $list {
            lassign $item macro x
            lassign [dict get $macro box] x1 y1 x2 y2
            if {[dict get $macro side] eq "top"} {
                set oy [expr {$top - $y2}]
            } else {
                set oy [expr {$bottom - $y1}]
            }
            lay::place_cell [dict get $macro cell] [expr {$x - $x1}] $oy
        }
    }

    set track_ys [route::draw $plan $edges]

    # Ports and probed nets, on the strap or trunk where a net has one
    foreach net {vdd vss in out fb vtune ibias vcm gb1 gb2 x y} {
        set done 0
        foreach channel {ch1 ch3 ch0} {
            if {!$done && [dict exists $plan tracks $channel $net]} {
                lassign [dict get $plan tracks $channel $net] index a b
                set x [expr {[dict exists $straps $net] ? [dict get $straps $net] : ($a + $b) / 2.0}]
                lay::label $net $x [lindex [dict get $track_ys $channel $net] 0] metal2
                set done 1
            }
        }
        if {!$done} {
            error "no track carries $net for its label"
        }
    }

    lassign [lay::bbox] x1 y1 x2 y2
    puts [format "layout: lna is %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
    gds write $gds
}

if {[catch build message]} {
    puts stderr "layout: $message"
    puts stderr $::errorInfo
    file delete -force $gds
}
quit -noprompt
