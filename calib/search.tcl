namespace eval calib {
    variable halves {p n}
}

# the mean tau of the halves at a code
proc calib::meantau {found code} {
    set taus [dict values [dict get $found $code]]
    return [expr {[tcl::mathop::+ {*}$taus] / [llength $taus]}]
}

# the code search. measure is a command prefix that takes a code and
# returns half -> tau; both halves take one code, aimed at the target with
# the mean of their taus. Codes 0 and the last are run first, tau is taken as
# linear in the code, the nearest code is run and one neighbour only where it
# misses by more than half a step. A target outside the span ends at the
# nearer end. Returns the code and code -> half -> tau in the order run.
proc calib::search {measure target last} {
    if {![string is integer -strict $last] || $last < 1} {
        error "the last code '$last' is no whole number above 0"
    }
    set found [dict create]
    foreach code [list 0 $last] {
        dict set found $code [{*}$measure $code]
    }
    set low [meantau $found 0]
    set high [meantau $found $last]
    set slope [expr {($high - $low) / double($last)}]
    if {$slope == 0} {
        error "tau is the same at codes 0 and $last, so no code can be predicted"
    }
    set code [expr {max(0, min($last, round(($target - $low) / $slope)))}]
    if {![dict exists $found $code]} {
        dict set found $code [{*}$measure $code]
    }
    set miss [expr {[meantau $found $code] - $target}]
    if {abs($miss) > abs($slope) / 2} {
        set other [expr {$code + ($miss / $slope < 0 ? 1 : -1)}]
        if {$other >= 0 && $other <= $last} {
            if {![dict exists $found $other]} {
                dict set found $other [{*}$measure $other]
            }
            if {abs([meantau $found $other] - $target) < abs($miss)} {
                set code $other
            }
        }
    }
    return [list $code $found]
}

# how far the target lies inside the span of the two end taus, in per cent
# of the target; negative outside it
proc calib::margin {first last target} {
    set high [expr {max($first, $last)}]
    set low [expr {min($first, $last)}]
    return [expr {100 * min($high / $target - 1, 1 - $low / $target)}]
}

# the steady state of a run of 0s for a code: tau expected from the string's
# hand R, or between the codes already run
proc calib::expected {found code hand capacitance ts t2} {
    set runs [lsort -integer [dict keys $found]]
    if {[llength $runs] >= 2} {
        set a [lindex $runs 0]
        set b [lindex $runs end]
        set ta [meantau $found $a]
        set tb [meantau $found $b]
        return [expr {$ta + ($tb - $ta) * ($code - $a) / double($b - $a)}]
    }
    set cfb [expr {([dict get $capacitance fbp] + [dict get $capacitance fbn]) / 2}]
    set cx [expr {([dict get $capacitance xp] + [dict get $capacitance xn]) / 2}]
    return [handtau [lindex $hand $code] $cx $cfb $ts $t2]
}

# tau of R with C_FB, and C_X joined to it over T2, by eq. 3.6
proc calib::handtau {r cx cfb ts t2} {
    return [expr {$r * $cfb * $ts / ($ts - $cx / ($cx + $cfb) * $t2)}]
}
