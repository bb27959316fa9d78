# the kit's fixed-width devices of a resistor family, narrowest first,
# each as {width device lmin}
proc aqu::reswidths {type} {
    variable kit
    set variants {}
    foreach defaults [info commands ::sky130::sky130_fd_pr__res_${type}_*_defaults] {
        if {![regexp {sky130_fd_pr__(res_\w+)_defaults$} $defaults -> device]} continue
        set symbol [file join $kit libs.tech xschem sky130_fd_pr $device.sym]
        if {[info commands ::sky130::sky130_fd_pr__${device}_draw] eq "" || ![file exists $symbol]} {
            continue
        }
        set parameters [$defaults]
        if {![dict exists $parameters wmin] || [dict get $parameters wmin] != [dict get $parameters wmax]} {
            continue
        }
        lappend variants [list [fmt [dict get $parameters wmin]] $device [dict get $parameters lmin]]
    }
    return [lsort -real -index 0 $variants]
}

# a closed p+ tap ring around the hole x1 y1 x2 y2, with li1 and met1 over all of it
proc aqu::resring {x1 y1 x2 y2 width} {
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    lassign $outer ox1 oy1 ox2 oy2
    foreach side [list \
        [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] [list $x2 $y1 $ox2 $y2]] {
        foreach layer {psc mcon metal1} {
            rect $layer {*}$side
        }
    }
    return $outer
}

# the generator draws l less 0.16 um from the centre, so l keeps to 0.01 um;
# magic's drc wants 0.35 um of drawn body, 0.01 um more than the kit's lmin
proc aqu::reslength {command option l shortest} {
    within $command $option $l $shortest 100 "0.35 um of drawn body at least"
    if {abs(round($l * 100) - $l * 100) > 1e-6} {
        fail $command $option "[show $l] is not a multiple of 0.01 um"
    }
    return [fmt $l]
}

# metal1 from a head's pad out to y1 y2, where the pad falls short of them
proc aqu::padto {pad y1 y2} {
    lassign $pad x1 py1 x2 py2
    if {$py1 > $y1 + 1e-6 || $py2 < $y2 - 1e-6} {
        rect metal1 $x1 [expr {min($py1, $y1)}] $x2 [expr {max($py2, $y2)}]
    }
}

proc aqu::resarray {args} {
    set command aqu::resarray
    set o [options $command {
        {-name name aqu_resarray}
        {-type choice xhigh_po {xhigh_po}}
        {-w number 0.69}
        {-l number 1.26}
        {-segments integer 8}
        {-dummies integer 2}
        {-join choice series {series apart}}
        {-taps list {}}
        {-strings integer 1}
        {-lengths list {}}
    } $args]
    dict with o {}
    set name ${-name}
    set segments ${-segments}
    set dummies ${-dummies}
    set strings ${-strings}

    # the width picks the kit's device of that width
    set variants [reswidths ${-type}]
    if {$variants eq {}} {
        fail $command -type "the kit has no res_${-type} device of fixed width"
    }
    set device ""
    foreach variant $variants {
        lassign $variant width candidate shortest
        if {abs($width - ${-w}) < 1e-6} {
            set device $candidate
            set lmin $shortest
        }
    }
    if {$device eq ""} {
        set widths [join [lmap variant $variants {lindex $variant 0}] ", "]
        fail $command -w "[show ${-w}] is not a width of res_${-type} (the kit has $widths)"
    }
    set w [fmt ${-w}]

    # lengths, one a segment from P to M
    set shortest [expr {max($lmin, 0.35 + 0.16)}]
    if {${-lengths} eq {}} {
        set l [reslength $command -l ${-l} $shortest]
        within $command -segments $segments 1 64
        set lengths [lrepeat $segments $l]
    } else {
        foreach option {-segments -l} {
            if {$option in $args} {
                fail $command $option "not with -lengths, which sets the segments and their lengths"
            }
        }
        set segments [llength ${-lengths}]
        if {$segments < 1 || $segments > 64} {
            fail $command -lengths "$segments lengths, where a string takes 1 to 64"
        }
        set lengths {}
        foreach entry ${-lengths} {
            if {[catch {number $entry} value]} {
                fail $command -lengths "'$entry' is not a number"
            }
            lappend lengths [reslength $command -lengths $value $shortest]
        }
    }
    within $command -dummies $dummies 0 4
    within $command -strings $strings 1 2
    if {$strings == 2 && ${-join} ne "series"} {
        fail $command -strings "two strings need -join series"
    }

    # taps: increasing counts of segments, series only
    set taps {}
    foreach entry ${-taps} {
        if {${-join} ne "series"} {
            fail $command -taps "taps need -join series"
        }
        if {[catch {integer $entry} count]} {
            fail $command -taps "'$entry' is not an integer"
        }
        if {$segments == 1} {
            fail $command -taps "a single segment has no place for a tap"
        }
        if {$count < 1 || $count > $segments - 1} {
            fail $command -taps "$count is outside 1 to [expr {$segments - 1}]"
        }
        if {$taps ne {} && $count <= [lindex $taps end]} {
            fail $command -taps "$count does not follow [lindex $taps end]"
        }
        lappend taps $count
    }
    fresh $command $name

    set actives [expr {$strings * $segments}]
    set columns [expr {$actives + 2 * $dummies}]
    set symbol sky130_fd_pr/$device.sym

    # each column's length; a dummy takes that of the segment beside it
    set columnlengths {}
    for {set c 0} {$c < $columns} {incr c} {
        set k [expr {min(max($c - $dummies, 0), $actives - 1)}]
        lappend columnlengths [lindex $lengths [expr {$k / $strings}]]
    }
    set longest [lindex [lsort -real $lengths] end]

    build $name {
        # segments at the kit's pitch, which is the generator's spacing of 0.48 um
        # between contact heads; dummies take the same pitch. Each segment is its
        # own instance rather than one gencell with nx, because the layout check
        # judges an array in the cell that holds the units, and the dummy ties
        # must be drawn in that cell.
        set pitch [snap [expr {$w + 0.48}]]
        set heads [dict create]
        for {set c 0} {$c < $columns} {incr c} {
            set k [expr {$c - $dummies + 1}]
            if {$k < 1} {
                set instance D[expr {$c + 1}]
            } elseif {$k > $actives} {
                set instance D[expr {$c - $actives + 1}]
            } elseif {$strings == 1} {
                set instance R$k
            } else {
                set instance R[lindex {A B} [expr {($k - 1) % 2}]][expr {($k + 1) / 2}]
            }
            # gencell drops the new instance at the box, and magic refuses one
            # that lands exactly on another of the same cell
            box values [fmt [expr {$c * $pitch}]]um 0 [fmt [expr {$c * $pitch}]]um 0
            set l [lindex $columnlengths $c]
            lassign [place $instance $device [expr {$c * $pitch}] 0 \
                [list w $w l $l m 1 nx 1 guard 0]] x1 y1 x2 y2
            if {![dict exists $heads $l]} {
                lassign [extent metal1 $x1 0 $x2 $y2] px1 top1 px2 top2
                lassign [extent metal1 $x1 $y1 $x2 0] - bottom1 - bottom2
                set half [expr {($px2 - $px1) / 2.0}]
                dict set heads $l [dict create ends [list $y1 $y2] \
                    top [list $top1 $top2] bottom [list $bottom1 $bottom2]]
            }
        }

        # the longest segment sets the joins' tracks and the ring
        lassign [dict get $heads $longest ends] y1 y2
        lassign [dict get $heads $longest top] top1 top2
        lassign [dict get $heads $longest bottom] bottom1 bottom2

        # pads: metal1 over each contact head
        set pads [dict create]
        for {set c 0} {$c < $columns} {incr c} {
            set cx [expr {$c * $pitch}]
            foreach end {top bottom} {
                lassign [dict get $heads [lindex $columnlengths $c] $end] low high
                dict set pads $c $end [list [expr {$cx - $half}] $low [expr {$cx + $half}] $high]
            }
        }

        # tap ring at the generator's 0.48 um from the heads. The joins of a second
        # string reach 0.46 um past the pads, so the ring moves out to keep its
        # metal1 0.14 um from them. A short segment's pad grown out to its track
        # can be over 3 um both ways, and then wants 0.28 um (met1.3b).
        set reach 0.48
        if {$strings == 2} {
            set lowest [tcl::mathfunc::min {*}[lmap l $lengths {lindex [dict get $heads $l top] 0}]]
            set clearance 0.6
            if {2 * $half > 3 && $top2 + 0.46 - $lowest > 3} {
                set clearance 0.74
            }
            set reach [expr {max(0.48, $top2 + $clearance - $y2)}]
        }
        set hole [list [expr {-$w / 2.0 - 0.48}] [expr {$y1 - $reach}] \
            [expr {($columns - 1) * $pitch + $w / 2.0 + 0.48}] [expr {$y2 + $reach}]]
        lassign $hole hx1 hy1 hx2 hy2
        lassign [resring {*}$hole 0.41] ox1 oy1 ox2 oy2

        # dummies: both heads on one metal1 plate that reaches the ring
        if {$dummies > 0} {
            foreach column [list 0 [expr {$columns - 1}]] \
                left [list $hx1 [expr {($columns - $dummies) * $pitch - $half}]] \
                right [list [expr {($dummies - 1) * $pitch + $half}] $hx2] {
                set low [lindex [dict get $pads $column bottom] 1]
                set high [lindex [dict get $pads $column top] 3]
                rect metal1 $left $low $right $high
            }
        }

        # actives: joined head to head, or each brought out
        set pins {}
        set devices {}
        if {${-join} eq "series"} {
            # Two strings interleave, so their joins cross. String A joins on a
            # metal2 track over the longest segment's pads and string B on one
            # past them. A pad that falls short of its track grows out to the via
            # on metal1. A bar runs 0.03 um past its vias, as magic wants that
            # much more metal2 than the via on one axis.
            set tracks [dict create \
                A [dict create top [expr {$top2 - 0.16}] bottom [expr {$bottom1 + 0.16}]] \
                B [dict create top [expr {$top2 + 0.3}] bottom [expr {$bottom1 - 0.3}]]]
            set names [expr {$strings == 1 ? {{}} : {A B}}]

            foreach string $names {
                set first [expr {$dummies + [lsearch -exact $names $string]}]
                set net P$string
                lappend pins [concat P$string metal1 [dict get $pads $first top]]
                for {set k 1} {$k <= $segments} {incr k} {
                    set c [expr {$first + $strings * ($k - 1)}]
                    set end [expr {$k % 2 ? "bottom" : "top"}]
                    if {$k == $segments} {
                        set next M$string
                        set last [concat M$string metal1 [dict get $pads $c $end]]
                    } else {
                        if {$strings == 1} {
                            lassign [dict get $heads $longest $end] by1 by2
                            foreach column [list $c [expr {$c + 1}]] {
                                padto [dict get $pads $column $end] $by1 $by2
                            }
                            set bx1 [lindex [dict get $pads $c $end] 0]
                            set bx2 [lindex [dict get $pads [expr {$c + 1}] $end] 2]
                            set bar [list metal1 $bx1 $by1 $bx2 $by2]
                        } else {
                            set y [dict get $tracks $string $end]
                            foreach column [list $c [expr {$c + 2}]] {
                                padto [dict get $pads $column $end] [expr {$y - 0.16}] [expr {$y + 0.16}]
                                via via1 [expr {$column * $pitch}] $y
                            }
                            set bar [list metal2 [expr {$c * $pitch - 0.16}] [expr {$y - 0.16}] \
                                [expr {($c + 2) * $pitch + 0.16}] [expr {$y + 0.16}]]
                        }
                        rect {*}$bar
                        set tap [lsearch -exact $taps $k]
                        if {$tap >= 0} {
                            set next T[expr {$tap + 1}]$string
                            lappend pins [concat $next $bar]
                        } else {
                            set next J$string$k
                        }
                    }
                    set top [expr {$k % 2 ? $net : $next}]
                    set bottom [expr {$k % 2 ? $next : $net}]
                    set values [list L [lindex $lengths $k-1] model $device spiceprefix X mult 1]
                    lappend devices [dict create symbol $symbol name R$string$k values $values \
                        nets [list P $top M $bottom B B]]
                    set net $next
                }
                lappend pins $last
            }
        } else {
            for {set k 1} {$k <= $segments} {incr k} {
                set c [expr {$dummies + $k - 1}]
                lappend pins [concat P$k metal1 [dict get $pads $c top]] \
                    [concat M$k metal1 [dict get $pads $c bottom]]
                set values [list L [lindex $lengths $k-1] model $device spiceprefix X mult 1]
                lappend devices [dict create symbol $symbol name R$k values $values \
                    nets [list P P$k M M$k B B]]
            }
        }
        lappend pins [list B metal1 $ox1 $oy1 $hx1 $hy2]

        set ports {}
        set index 0
        foreach entry $pins {
            pin {*}$entry [incr index]
            lappend ports [list [lindex $entry 0] inout]
        }

        # schematic: dummies with both ends on B, one device for each length
        set ends [list [lindex $columnlengths 0] [lindex $columnlengths end]]
        if {$dummies > 0 && [lindex $ends 0] == [lindex $ends 1]} {
            lappend devices [dict create symbol $symbol name RD \
                values [list L [lindex $ends 0] model $device spiceprefix X mult [expr {2 * $dummies}]] \
                nets [list P B M B B B]]
        } elseif {$dummies > 0} {
            foreach l $ends index {1 2} {
                lappend devices [dict create symbol $symbol name RD$index \
                    values [list L $l model $device spiceprefix X mult $dummies] \
                    nets [list P B M B B B]]
            }
        }
        xschem::write $name $ports $devices
    }

    return $name
}
