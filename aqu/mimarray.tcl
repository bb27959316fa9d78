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
    } $args]
    dict with o {}
    set name ${-name}
    set rows ${-rows}
    set cols ${-cols}
    set ring ${-dummies}

    # unit size from the kit's model and the generator's limits
    set model [mimmodel]
    set area [dict get $model area]
    set offset [expr {[dict get $model offset] * 1e6}]
    set kit [defaults ${-type}]
    set smallest [expr {$area * ([dict get $kit wmin] + $offset) ** 2}]
    set largest [expr {$area * ([dict get $kit wmax] + $offset) ** 2}]
    within $command -unit ${-unit} $smallest $largest \
        "the kit's MIM sides are [fmt [dict get $kit wmin]] to [fmt [dict get $kit wmax]] um"
    set side [snap [expr {sqrt(${-unit} / $area) - $offset}]]
    within $command -rows $rows 1 16
    within $command -cols $cols 1 16
    within $command -dummies $ring 0 3

    # groups: names and counts that fill the array
    set groups ${-groups}
    set total [expr {$rows * $cols}]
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
    if {$sum != $total} {
        fail $command -groups "the counts add up to $sum, not the $total units of the array"
    }

    # metal5 tracks over each column, one for each group
    set plate [expr {$side - 0.39}]
    set tracks [expr {int(($plate + 1.6) / 3.2 + 1e-9)}]
    if {[llength $seen] > $tracks} {
        fail $command -groups "[llength $seen] groups need more than the $tracks tracks\
            that a [fmt $side] um unit holds"
    }
    fresh $command $name

    set plan [arrange ${-pattern} $rows $cols $groups]
    set pitchx [snap [expr {$side + 0.4 + 1.46 + 1.2}]]
    set pitchy [snap [expr {$side + 0.4 + 1.2}]]
    set allrows [expr {$rows + 2 * $ring}]
    set allcols [expr {$cols + 2 * $ring}]
    set units {}

    build $name {
        set half [expr {$side / 2.0 + 0.2}]
        set index 0
        for {set r 0} {$r < $allrows} {incr r} {
            for {set c 0} {$c < $allcols} {incr c} {
                set cx [expr {$c * $pitchx}]
                set cy [expr {$r * $pitchy}]
                box position [fmt [expr {$cx - $half}]]um [fmt [expr {$cy - $half}]]um
                magic::gencell sky130::sky130_fd_pr__${-type} c[incr index] w $side l $side
                set key [expr {$r - $ring}],[expr {$c - $ring}]
                set group [expr {[dict exists $plan $key] ? [dict get $plan $key] : ""}]
                lappend units [list $cx $cy $group]
            }
        }
        select clear

        # bottom plates: one metal3 sheet under the whole array
        set x1 [expr {-$half}]
        set y1 [expr {-$half}]
        set x2 [expr {($allcols - 1) * $pitchx + $half + 1.46}]
        set y2 [expr {($allrows - 1) * $pitchy + $half}]
        rect metal3 $x1 $y1 $x2 $y2
        pin BOT metal3 $x1 $y1 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] 1

        # dummies: top plate tied to the bottom contact beside it
        foreach unit $units {
            lassign $unit cx cy group
            if {$group eq ""} {
                rect metal4 [expr {$cx + $side / 2.0 - 0.6}] [expr {$cy - 1.0}] \
                    [expr {$cx + $side / 2.0 + 1.5}] [expr {$cy + 1.0}]
            }
        }

        # top plates: a metal5 strap per group over each active column,
        # dropped to a metal4 bus above the array
        set names [dict keys [dict create {*}$groups]]
        set count [llength $names]
        set bottom [expr {$ring * $pitchy - 0.8}]
        set k -1
        foreach group $names {
            incr k
            set busy [expr {$y2 + 1.6 + 3.2 * $k}]
            set busx1 [expr {$ring * $pitchx - 0.8 - 3.2 * ($count - 1) / 2.0 - 0.8}]
            set busx2 [expr {($ring + $cols - 1) * $pitchx + 3.2 * ($count - 1) / 2.0 + 1.6}]
            rect metal4 $busx1 [expr {$busy - 0.8}] $busx2 [expr {$busy + 0.8}]
            pin $group metal4 $busx1 [expr {$busy - 0.8}] [expr {$busx1 + 0.4}] [expr {$busy + 0.8}] [expr {$k + 2}]
            for {set c 0} {$c < $cols} {incr c} {
                set column [expr {($c + $ring) * $pitchx}]
                set sx [expr {$column + 3.2 * ($k - ($count - 1) / 2.0)}]
                set used 0
                foreach unit $units {
                    lassign $unit cx cy owner
                    if {$owner eq $group && abs($cx - $column) < 1e-6} {
                        rect via4 [expr {$sx - 0.8}] [expr {$cy - 0.8}] [expr {$sx + 0.8}] [expr {$cy + 0.8}]
                        set used 1
                    }
                }
                if {!$used} continue
                rect metal5 [expr {$sx - 0.8}] $bottom [expr {$sx + 0.8}] [expr {$busy + 0.8}]
                rect via4 [expr {$sx - 0.8}] [expr {$busy - 0.8}] [expr {$sx + 0.8}] [expr {$busy + 0.8}]
            }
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
