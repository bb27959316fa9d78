# offsets are summed in half units, so a centred group sums to exactly 0 0
proc offsets {plan rows cols} {
    set sums [dict create]
    dict for {key group} $plan {
        lassign [split $key ,] r c
        if {![dict exists $sums $group]} {
            dict set sums $group {0 0}
        }
        lassign [dict get $sums $group] dy dx
        dict set sums $group [list [expr {$dy + 2 * $r - ($rows - 1)}] [expr {$dx + 2 * $c - ($cols - 1)}]]
    }
    return $sums
}

proc offcentre {plan rows cols} {
    set groups {}
    dict for {group sum} [offsets $plan $rows $cols] {
        if {$sum ne {0 0}} {lappend groups $group}
    }
    return [lsort $groups]
}

proc members {plan group} {
    set keys {}
    dict for {key owner} $plan {
        if {$owner eq $group} {lappend keys $key}
    }
    return $keys
}

# every unit once, and each group with its count
proc coverage {plan rows cols groups} {
    set expected {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            lappend expected $r,$c
        }
    }
    if {[lsort [dict keys $plan]] ne [lsort $expected]} {
        return "units [lsort [dict keys $plan]]"
    }
    foreach {group count} $groups {
        if {[llength [members $plan $group]] != $count} {
            return "$group has [llength [members $plan $group]] units, not $count"
        }
    }
    return ok
}

# neighbours in a row or a column that share a group
proc alike {plan rows cols} {
    set count 0
    dict for {key group} $plan {
        lassign [split $key ,] r c
        foreach next [list [expr {$r + 1}],$c $r,[expr {$c + 1}]] {
            if {[dict exists $plan $next] && [dict get $plan $next] eq $group} {
                incr count
            }
        }
    }
    return $count
}

# centroid
test arrange-centroid-halves "two equal groups on 4x4 are both centred" -body {
    offcentre [aqu::arrange centroid 4 4 {A 8 B 8}] 4 4
} -result {}

test arrange-centroid-unequal "a 4 and b 12 are centred" -body {
    offcentre [aqu::arrange centroid 4 4 {a 4 b 12}] 4 4
} -result {}

test arrange-centroid-unequal-reversed "b 12 and a 4 are centred" -body {
    offcentre [aqu::arrange centroid 4 4 {b 12 a 4}] 4 4
} -result {}

test arrange-centroid-odd-centre "the odd group takes the centre of 3x3" -body {
    set plan [aqu::arrange centroid 3 3 {a 1 b 4 c 4}]
    list [dict get $plan 1,1] [offcentre $plan 3 3]
} -result {a {}}

test arrange-centroid-odd-last "the odd group takes the centre when listed last" -body {
    set plan [aqu::arrange centroid 3 3 {b 4 c 4 a 1}]
    list [dict get $plan 1,1] [offcentre $plan 3 3]
} -result {a {}}

test arrange-centroid-binary "a 1, 2, 2, 4, 16 split of 5x5 is centred" -body {
    set plan [aqu::arrange centroid 5 5 {cs 1 c0 2 c1 2 c2 4 c3 16}]
    list [dict get $plan 2,2] [offcentre $plan 5 5]
} -result {cs {}}

test arrange-centroid-two-odd "two single units on 4x4 share one mirror pair" -body {
    set plan [aqu::arrange centroid 4 4 {a 1 b 1 c 14}]
    lassign [split [members $plan a] ,] ra ca
    lassign [split [members $plan b] ,] rb cb
    list [expr {$ra + $rb}] [expr {$ca + $cb}] [offcentre $plan 4 4]
} -result {3 3 {a b}}

test arrange-centroid-two-odd-larger "odd groups of 3 and 5 on 4x4 are off by opposite amounts" -body {
    set sums [offsets [aqu::arrange centroid 4 4 {a 3 b 5 c 8}] 4 4]
    lassign [dict get $sums a] ya xa
    lassign [dict get $sums b] yb xb
    list [expr {$ya + $yb}] [expr {$xa + $xb}] [dict get $sums c]
} -result {0 0 {0 0}}

# interleave
test arrange-interleave-checkerboard "two equal groups on 4x4 alternate" -body {
    set plan [aqu::arrange interleave 4 4 {A 8 B 8}]
    list [alike $plan 4 4] [dict get $plan 0,0]
} -result {0 A}

test arrange-interleave-checkerboard-wide "two equal groups on 2x6 alternate" -body {
    alike [aqu::arrange interleave 2 6 {A 6 B 6}] 2 6
} -result 0

# every unit once
foreach {pattern rows cols groups} {
    centroid   4 4 {A 8 B 8}
    centroid   4 4 {b 12 a 4}
    centroid   3 3 {a 1 b 4 c 4}
    centroid   2 3 {a 3 b 3}
    centroid   4 4 {a 3 b 5 c 8}
    centroid   5 5 {cs 1 c0 2 c1 2 c2 4 c3 16}
    centroid   1 1 {A 1}
    centroid   1 5 {a 2 b 3}
    interleave 2 3 {a 3 b 3}
    interleave 4 4 {a 4 b 12}
    interleave 3 5 {a 5 b 5 c 5}
} {
    test arrange-once-$pattern-${rows}x$cols-[join $groups -] \
        "$pattern on ${rows}x$cols with $groups assigns every unit once" \
        -body [list coverage [aqu::arrange $pattern $rows $cols $groups] $rows $cols $groups] \
        -result ok
}

# mirror pairs
foreach {rows cols} {1 1 2 2 3 3 2 3 4 4 5 2} {
    test mirrorpairs-${rows}x$cols "pairs of ${rows}x$cols are mirror images and cover it once" -body {
        set seen {}
        set bad {}
        foreach pair [aqu::mirrorpairs $rows $cols] {
            lassign $pair first second
            if {$second eq ""} {set second $first}
            lassign $first r1 c1
            lassign $second r2 c2
            if {$r1 + $r2 != $rows - 1 || $c1 + $c2 != $cols - 1} {lappend bad $pair}
            lappend seen [join $first ,]
            if {$second ne $first} {lappend seen [join $second ,]}
        }
        list [llength $seen] [llength [lsort -unique $seen]] $bad
    } -result [list [expr {$rows * $cols}] [expr {$rows * $cols}] {}]
}

test mirrorpairs-centre-first "the centre of 3x3 comes first and alone" -body {
    lindex [aqu::mirrorpairs 3 3] 0
} -result {{1 1}}
