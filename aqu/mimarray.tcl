# area capacitance and width offset of the kit's MIM model
proc aqu::mimmodel {} {
    variable kit
    set path [file join $kit libs.tech combined continuous parameters_cap_nom.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set model [dict create]
    foreach {key name} {area sw_cap_mim_ca offset sw_cap_mim_dw} {
        if {![regexp [format {\.param %s = \{([0-9.]+(?:[eE][+-]?[0-9]+)?)} $name] $text -> value]} {
            error "no $name in $path"
        }
        dict set model $key $value
    }
    return $model
}

# least and largest capacitance of one unit of a MIM device, and the kit's
# least and largest side
proc aqu::mimrange {type} {
    set model [mimmodel]
    set area [dict get $model area]
    set offset [expr {[dict get $model offset] * 1e6}]
    set kit [defaults $type]
    lassign [list [dict get $kit wmin] [dict get $kit wmax]] wmin wmax
    return [list [expr {$area * ($wmin + $offset) ** 2}] [expr {$area * ($wmax + $offset) ** 2}] $wmin $wmax]
}

# side of a square MIM of the given capacitance, on the grid
proc aqu::mimside {value} {
    set model [mimmodel]
    return [snap [expr {sqrt($value / [dict get $model area]) - [dict get $model offset] * 1e6}]]
}

# units in order of distance from the centre, paired with their mirror images
proc aqu::mirrorpairs {rows cols} {
    set cells {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set dy [expr {$r - ($rows - 1) / 2.0}]
            set dx [expr {$c - ($cols - 1) / 2.0}]
            lappend cells [list $r $c [expr {$dx * $dx + $dy * $dy}] [expr {atan2($dy, $dx)}]]
        }
    }
    set cells [lsort -real -index 3 $cells]
    set cells [lsort -real -index 2 $cells]
    set taken [dict create]
    set pairs {}
    foreach cell $cells {
        lassign $cell r c
        if {[dict exists $taken $r,$c]} continue
        set mirror [list [expr {$rows - 1 - $r}] [expr {$cols - 1 - $c}]]
        dict set taken $r,$c 1
        dict set taken [join $mirror ,] 1
        if {$mirror eq [list $r $c]} {
            lappend pairs [list [list $r $c]]
        } else {
            lappend pairs [list [list $r $c] $mirror]
        }
    }
    return $pairs
}

# the group that is furthest behind its share
proc aqu::behind {left total} {
    set best ""
    set most -1.0
    dict for {group count} $left {
        if {$count == 0} continue
        set share [expr {double($count) / [dict get $total $group]}]
        if {$share > $most + 1e-12} {
            set most $share
            set best $group
        }
    }
    return $best
}

# dict r,c -> group
proc aqu::arrange {pattern rows cols groups} {
    set plan [dict create]
    if {$pattern eq "interleave"} {
        set left [dict create {*}$groups]
        for {set r 0} {$r < $rows} {incr r} {
            for {set k 0} {$k < $cols} {incr k} {
                set c [expr {$r % 2 ? $cols - 1 - $k : $k}]
                set group [behind $left [dict create {*}$groups]]
                dict set plan $r,$c $group
                dict incr left $group -1
            }
        }
        return $plan
    }

    # centroid: every group but the odd ones fills whole mirror pairs
    set pairs [mirrorpairs $rows $cols]
    set odd {}
    set whole [dict create]
    foreach {group count} $groups {
        if {$count % 2} {lappend odd $group}
        dict set whole $group [expr {$count / 2}]
    }
    if {[llength [lindex $pairs 0]] == 1} {
        dict set plan [join [lindex $pairs 0 0] ,] [lindex $odd 0]
        set pairs [lrange $pairs 1 end]
        set odd [lrange $odd 1 end]
    }

    # the other odd groups share mirror pairs, one unit each
    while {[llength $odd] >= 2} {
        set pair [lindex $pairs 0]
        set pairs [lrange $pairs 1 end]
        dict set plan [join [lindex $pair 0] ,] [lindex $odd 0]
        dict set plan [join [lindex $pair 1] ,] [lindex $odd 1]
        set odd [lrange $odd 2 end]
    }

    set left $whole
    foreach pair $pairs {
        set group [behind $left $whole]
        foreach cell $pair {
            dict set plan [join $cell ,] $group
        }
        dict incr left $group -1
    }
    return $plan
}

# a group for each channel between columns, so that every unit has its
# own group's channel on one side and no channel carries two groups. With
# images, a dict of each mirrored group's partner, every channel holds the
# image of the group in its mirror channel.
proc aqu::channels {plan rows cols {images {}}} {
    set needs {}
    for {set c 0} {$c < $cols} {incr c} {
        set present {}
        for {set r 0} {$r < $rows} {incr r} {
            if {![dict exists $plan $r,$c]} continue
            set group [dict get $plan $r,$c]
            if {$group ni $present} {lappend present $group}
        }
        if {[llength $present] > 2} {
            error "[join $present {, }] in column $c, and a column reaches only two channels"
        }
        lappend needs $present
    }

    set found [channelsearch $needs {} $images]
    if {$found eq "" && $images ne {}} {
        error "groups in columns whose channels cannot mirror each other"
    }
    if {$found eq ""} {
        error "groups in columns that no choice of one group a channel serves"
    }
    return $found
}

proc aqu::imageof {images group} {
    if {[dict exists $images $group]} {
        return [dict get $images $group]
    }
    return $group
}

# depth first over the channels, left to right; a mirrored channel right of
# the middle takes the image of its partner, and the middle one stays empty
proc aqu::channelsearch {needs chosen {images {}}} {
    set j [llength $chosen]
    if {$j > [llength $needs]} {
        return $chosen
    }
    set candidates [lsort -unique [concat [lindex $needs [expr {$j - 1}]] [lindex $needs $j]]]
    if {$candidates eq {}} {set candidates [list ""]}
    if {$images ne {}} {
        set partner [expr {[llength $needs] - $j}]
        if {$partner < $j} {
            set candidates [list [imageof $images [lindex $chosen $partner]]]
        } elseif {$partner == $j} {
            set candidates [list ""]
        } elseif {"" ni $candidates} {
            lappend candidates ""
        }
    }
    foreach group $candidates {
        if {$j > 0} {
            set left [lindex $chosen end]
            set ok 1
            foreach need [lindex $needs [expr {$j - 1}]] {
                if {$need ne $left && $need ne $group} {set ok 0}
            }
            if {!$ok} continue
        }
        set found [channelsearch $needs [concat $chosen [list $group]] $images]
        if {$found ne ""} {return $found}
    }
    return ""
}

proc aqu::mimarray {args} {
    set command aqu::mimarray
    set o [options $command {
        {-name name aqu_mimarray}
        {-type device cap_mim_m3_1 cap_mim_m3_1}
        {-unit number 1p}
        {-rows integer 4}
        {-cols integer 4}
        {-pattern choice centroid {centroid interleave}}
        {-dummies integer 1}
        {-groups list {}}
        {-plan list {}}
        {-edge choice both {both top}}
        {-mirror list {}}
    } $args]
    dict with o {}
    set name ${-name}
    set rows ${-rows}
    set cols ${-cols}
    set ring ${-dummies}

    # unit size from the kit's model and the generator's limits
    lassign [mimrange ${-type}] smallest largest wmin wmax
    within $command -unit ${-unit} $smallest $largest \
        "the kit's MIM sides are [fmt $wmin] to [fmt $wmax] um"
    set side [mimside ${-unit}]
    within $command -dummies $ring 0 3

    # a plan gives the array row by row, top first, with - for a spare
    # place that is drawn as a dummy
    set layout ${-plan}
    if {$layout ne {}} {
        foreach option {-rows -cols -pattern} {
            if {$option in $args} {
                fail $command $option "not with -plan, which sets the array"
            }
        }
        set rows [llength $layout]
        set cols [llength [lindex $layout 0]]
        foreach line $layout {
            if {[catch {llength $line} length] || $length != $cols} {
                fail $command -plan "rows of unequal length"
            }
        }
    }
    within $command -rows $rows 1 16
    within $command -cols $cols 1 16

    # groups: names and counts that fill the array
    set groups ${-groups}
    set total [expr {$rows * $cols}]
    set spares 0
    if {$layout ne {}} {
        set counted [dict create]
        foreach line $layout {
            foreach entry $line {
                if {$entry eq "-"} {
                    incr spares
                } elseif {![isname $entry] || $entry in {BOT VSS}} {
                    fail $command -plan "'$entry' is not a free net name or -"
                } else {
                    dict incr counted $entry
                }
            }
        }
        if {$groups eq {}} {
            set groups $counted
        }
    }
    if {$groups eq {}} {
        set groups [list A [expr {($total + 1) / 2}] B [expr {$total / 2}]]
        if {$total == 1} {set groups {A 1}}
    }
    if {[llength $groups] % 2} {
        fail $command -groups "'$groups' is not a list of names and counts"
    }
    set seen {}
    set sum 0
    set parsed {}
    foreach {group count} $groups {
        if {![isname $group] || $group in {BOT VSS} || $group in $seen} {
            fail $command -groups "'$group' is not a free net name"
        }
        if {[catch {integer $count} count] || $count < 1} {
            fail $command -groups "a count of $group is not a positive integer"
        }
        lappend seen $group
        lappend parsed $group $count
        incr sum $count
    }
    set groups $parsed
    if {$sum + $spares != $total} {
        fail $command -groups "the counts add up to $sum, not the [expr {$total - $spares}] units of the array"
    }

    if {$layout eq {}} {
        set plan [arrange ${-pattern} $rows $cols $groups]
    } else {
        set plan [dict create]
        set r $rows
        foreach line $layout {
            incr r -1
            set c 0
            foreach entry $line {
                if {$entry ne "-"} {
                    dict set plan $r,$c $entry
                }
                incr c
            }
        }
        foreach {group count} $groups {
            set placed [expr {[dict exists $counted $group] ? [dict get $counted $group] : 0}]
            if {$placed != $count} {
                fail $command -plan "$group has $placed units in the plan and $count in -groups"
            }
        }
    }
    # pairs of groups whose channels are mirror images about the middle
    set images [dict create]
    if {${-mirror} ne {} && $cols % 2} {
        fail $command -mirror "needs an even number of columns, not $cols"
    }
    if {[llength ${-mirror}] % 2} {
        fail $command -mirror "'${-mirror}' is not a list of pairs of groups"
    }
    foreach {first second} ${-mirror} {
        foreach group [list $first $second] {
            if {![dict exists $groups $group] || [dict exists $images $group]} {
                fail $command -mirror "'$group' is not a group or is paired twice"
            }
        }
        dict set images $first $second
        dict set images $second $first
    }
    fresh $command $name

    if {[catch {channels $plan $rows $cols} channels]} {
        fail $command -groups "the ${-pattern} pattern puts $channels"
    }
    if {$images ne {} && [catch {channels $plan $rows $cols $images} channels]} {
        fail $command -mirror "the plan puts $channels"
    }
    set pitchx [snap [expr {$side + 4.8}]]
    set pitchy [snap [expr {$side + 0.4 + 1.2}]]
    set allrows [expr {$rows + 2 * $ring}]
    set allcols [expr {$cols + 2 * $ring}]
    set units {}

    # the kit's unit has its bottom contact on its right, so a mirrored
    # array turns the units of its right half over
    set flipped {}
    for {set c 0} {$c < $allcols} {incr c} {
        lappend flipped [expr {$images ne {} && 2 * $c >= $allcols}]
    }

    build $name {
        set half [expr {$side / 2.0 + 0.2}]
        set index 0
        set saved [units]
        units microns
        for {set r 0} {$r < $allrows} {incr r} {
            for {set c 0} {$c < $allcols} {incr c} {
                set cx [expr {$c * $pitchx}]
                set cy [expr {$r * $pitchy}]
                box position [fmt [expr {$cx - $half}]]um [fmt [expr {$cy - $half}]]um
                magic::gencell sky130::sky130_fd_pr__${-type} c[incr index] w $side l $side
                if {[lindex $flipped $c]} {
                    # turned about its bbox, then back onto the plate's centre
                    select cell c$index
                    lassign [box values] bx1 - bx2
                    sideways
                    move e [fmt [expr {2 * $cx - $bx1 - $bx2}]]um
                }
                set key [expr {$r - $ring}],[expr {$c - $ring}]
                set group [expr {[dict exists $plan $key] ? [dict get $plan $key] : ""}]
                lappend units [list $cx $cy $group]
            }
        }
        select clear
        units {*}[lindex $saved 0]

        # bottom plates: one metal3 sheet under the whole array
        set x1 [expr {-$half}]
        set y1 [expr {-$half}]
        set x2 [expr {($allcols - 1) * $pitchx + $half + ([lindex $flipped end] ? 0 : 1.46)}]
        set y2 [expr {($allrows - 1) * $pitchy + $half}]
        rect metal3 $x1 $y1 $x2 $y2
        pin BOT metal3 $x1 $y1 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] 1

        # dummies: top plate tied to the bottom contact beside it
        foreach unit $units {
            lassign $unit cx cy group
            if {$group eq ""} {
                set sense [expr {[lindex $flipped [expr {round($cx / $pitchx)}]] ? -1 : 1}]
                set a [expr {$cx + $sense * ($side / 2.0 - 0.6)}]
                set b [expr {$cx + $sense * ($side / 2.0 + 1.5)}]
                rect metal4 [expr {min($a, $b)}] [expr {$cy - 1.0}] [expr {max($a, $b)}] [expr {$cy + 1.0}]
            }
        }

        # every channel between columns holds a metal4 trunk between two
        # shields on the bottom net, and every gap between rows a shield, so
        # that a plate or a trunk sees no plate or trunk of another group
        set inner [expr {$side / 2.0 + 0.25}]
        set strip [expr {$side / 2.0 + 1.64}]
        set trunk [expr {$side / 2.0 + 2.84}]
        set outer [expr {$side / 2.0 + 4.04}]
        # a turned column has its contact on its left, and the channel
        # between the halves of a mirrored array holds two contacts and no trunk
        for {set c 0} {$c < $allcols} {incr c} {
            set cx [expr {$c * $pitchx}]
            if {[lindex $flipped $c]} {
                rect metal4 [expr {$cx - $strip}] $y1 [expr {$cx - $inner}] $y2
                if {$c > 0 && [lindex $flipped $c-1]} {
                    rect metal4 [expr {$cx - $outer - 0.5}] $y1 [expr {$cx - $outer}] $y2
                }
            } else {
                rect metal4 [expr {$cx + $inner}] $y1 [expr {$cx + $strip}] $y2
                if {$c < $allcols - 1 && ![lindex $flipped $c+1]} {
                    rect metal4 [expr {$cx + $outer}] $y1 [expr {$cx + $outer + 0.5}] $y2
                }
            }
        }
        for {set r 1} {$r < $allrows} {incr r} {
            set low [expr {($r - 1) * $pitchy + $inner}]
            set high [expr {$r * $pitchy - $inner}]
            for {set c 0} {$c < $allcols} {incr c} {
                set cx [expr {$c * $pitchx}]
                if {[lindex $flipped $c]} {
                    set right [expr {$c == $allcols - 1 ? $x2 : $cx + $pitchx - $outer}]
                    rect metal4 [expr {$cx - $strip}] $low $right $high
                } else {
                    set left [expr {$c == 0 ? $x1 : $cx - $pitchx + $outer}]
                    rect metal4 $left $low [expr {$cx + $strip}] $high
                }
            }
        }

        # x of the trunk in each channel, beside the contact of its left
        # column or, where that column is turned, of its right one
        set trunkx {}
        for {set j 0} {$j <= $cols} {incr j} {
            set c [expr {$j + $ring - 1}]
            if {$c >= 0 && [lindex $flipped $c]} {
                lappend trunkx [expr {($c + 1) * $pitchx - $trunk}]
            } else {
                lappend trunkx [expr {$c * $pitchx + $trunk}]
            }
        }

        # top plates: a metal5 stub from each plate to the trunk of its group
        # on one side, and a bus above or below the array for each group
        set names [dict keys [dict create {*}$groups]]
        set reach [expr {$side / 2.0 - 1.6}]
        set trunks [dict create]
        foreach unit $units {
            lassign $unit cx cy group
            if {$group eq ""} continue
            set c [expr {round($cx / $pitchx) - $ring}]
            set j [expr {[lindex $channels $c] eq $group ? $c : $c + 1}]
            set tx [lindex $trunkx $j]
            set vx [expr {$tx < $cx ? $cx - $reach : $cx + $reach}]
            foreach x [list $vx $tx] {
                rect via4 [expr {$x - 0.8}] [expr {$cy - 0.8}] [expr {$x + 0.8}] [expr {$cy + 0.8}]
            }
            rect metal5 [expr {min($vx, $tx) - 0.8}] [expr {$cy - 0.8}] [expr {max($vx, $tx) + 0.8}] [expr {$cy + 0.8}]
            dict lappend trunks $group,$j $cy
        }

        # bus levels, a group on its image's level where the trunks of the
        # two lie apart
        set spans [dict create]
        foreach key [dict keys $trunks] {
            lassign [split $key ,] owner j
            dict lappend spans $owner $j
        }
        set edges [dict create]
        set count {top 0 bottom 0}
        foreach group $names {
            set image [imageof $images $group]
            if {$image ne $group && [dict exists $edges $image]} {
                set own [dict get $spans $group]
                set other [dict get $spans $image]
                if {[tcl::mathfunc::max {*}$own] < [tcl::mathfunc::min {*}$other]
                        || [tcl::mathfunc::min {*}$own] > [tcl::mathfunc::max {*}$other]} {
                    dict set edges $group [dict get $edges $image]
                    continue
                }
            }
            set edge [expr {[dict get $count top] > [dict get $count bottom] ? "bottom" : "top"}]
            if {${-edge} eq "top"} {set edge top}
            dict set edges $group [list $edge [dict get $count $edge]]
            dict incr count $edge
        }
        set k 1
        foreach group $names {
            lassign [dict get $edges $group] edge order
            if {$edge eq "top"} {
                set busy [expr {$y2 + 1.6 + 3.2 * $order}]
            } else {
                set busy [expr {$y1 - 1.6 - 3.2 * $order}]
            }
            set xs {}
            dict for {key ys} $trunks {
                lassign [split $key ,] owner j
                if {$owner ne $group} continue
                set tx [lindex $trunkx $j]
                lappend xs $tx
                set far [expr {$edge eq "top" ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
                rect metal4 [expr {$tx - 0.8}] [expr {min($far, $busy) - 0.8}] [expr {$tx + 0.8}] [expr {max($far, $busy) + 0.8}]
            }
            set busx1 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}]
            set busx2 [expr {[tcl::mathfunc::max {*}$xs] + 0.8}]
            rect metal4 $busx1 [expr {$busy - 0.8}] $busx2 [expr {$busy + 0.8}]
            pin $group metal4 $busx1 [expr {$busy - 0.8}] [expr {$busx1 + 0.4}] [expr {$busy + 0.8}] [incr k]
        }

        # schematic: units by group, dummies with both plates on the bottom net
        set ports [list {BOT inout}]
        foreach group $names {lappend ports [list $group inout]}
        set devices {}
        set index 0
        set w [fmt $side]
        foreach group [concat $names {{}}] {
            set members [llength [lsearch -all -index 2 -exact $units $group]]
            if {$members == 0} continue
            set top [expr {$group eq "" ? "BOT" : $group}]
            lappend devices [dict create symbol sky130_fd_pr/cap_mim_m3_1.sym name C[incr index] \
                values [list W $w L $w MF $members model ${-type} spiceprefix X] \
                nets [list c0 $top c1 BOT]]
        }
        xschem::write $name $ports $devices
    }

    return $name
}
