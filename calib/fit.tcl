namespace eval calib {
    # X is read before the edge, and each decay is fitted clear of the
    # sharing, of the clock's edges and of D's
    variable before 0.5e-9
    variable phase2start 0.2
    variable phase1start 0.1
    variable clear 1e-9

    # the string passes the sharing on to the virtual ground a few ns late,
    # so each period's charge is taken from 0.1 Ts after its edge
    variable late 0.1
    variable samples 40

    # a decay whose logarithm strays further from its line is no exponential
    variable straying 1e-3
}

# waveforms

proc calib::wave {raw} {
    set columns [dict get $raw columns]
    if {![dict exists $columns time]} {
        error "the raw file holds no time"
    }
    set time [dict get $columns time]
    if {[llength $time] < 2} {
        error "the raw file holds [llength $time] time points"
    }
    set previous -Inf
    foreach t $time {
        if {$t < $previous} {
            error "the time points of the raw file run backwards at [format %.4g [expr {$t * 1e9}]] ns"
        }
        set previous $t
    }
    return $raw
}

proc calib::column {wave name} {
    set columns [dict get $wave columns]
    if {![dict exists $columns $name]} {
        error "the raw file holds no $name"
    }
    return [dict get $columns $name]
}

# the value of a column at a time, between the points around it
proc calib::at {wave name t} {
    set time [dict get $wave columns time]
    set values [column $wave $name]
    set last [expr {[llength $time] - 1}]
    if {$t < [lindex $time 0] || $t > [lindex $time $last]} {
        error [format "the run ends at %.4g ns, before %.4g ns" [expr {[lindex $time $last] * 1e9}] [expr {$t * 1e9}]]
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $values $low]
    if {$t1 <= $t0} {
        return $v0
    }
    return [expr {$v0 + ($t - $t0) / ($t1 - $t0) * ([lindex $values $high] - $v0)}]
}

# the 50 % points of a column's edges: rising 1, falling 0, both {}
proc calib::edges {wave name {rising {}}} {
    set time [dict get $wave columns time]
    set values [column $wave $name]
    set level [expr {([tcl::mathfunc::max {*}$values] + [tcl::mathfunc::min {*}$values]) / 2.0}]
    set found {}
    for {set k 1} {$k < [llength $values]} {incr k} {
        set b [expr {[lindex $values $k-1] - $level}]
        set a [expr {[lindex $values $k] - $level}]
        set up [expr {$b < 0 && $a >= 0}]
        set down [expr {$b > 0 && $a <= 0}]
        if {$rising eq {} ? ($up || $down) : ($rising ? $up : $down)} {
            set t0 [lindex $time $k-1]
            lappend found [expr {$t0 + ([lindex $time $k] - $t0) * $b / ($b - $a)}]
        }
    }
    return $found
}

# the first of times that lies after t
proc calib::after {times t what} {
    foreach time $times {
        if {$time > $t} {
            return $time
        }
    }
    error [format "the run has no %s after %.4g ns" $what [expr {$t * 1e9}]]
}

# the charge of a column between two times, by the trapezoids of its points
proc calib::charge {wave name from to} {
    set time [dict get $wave columns time]
    set values [column $wave $name]
    set sum 0.0
    set left $from
    set vleft [at $wave $name $from]
    foreach t $time v $values {
        if {$t <= $from} continue
        if {$t >= $to} break
        set sum [expr {$sum + ($v + $vleft) / 2 * ($t - $left)}]
        set left $t
        set vleft $v
    }
    set vto [at $wave $name $to]
    return [expr {$sum + ($vto + $vleft) / 2 * ($to - $left)}]
}

# decays

# times spread evenly over a window
proc calib::window {from to} {
    variable samples
    if {$to <= $from} {
        error [format "no time to fit a decay between %.4g and %.4g ns" [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    set times {}
    for {set k 0} {$k < $samples} {incr k} {
        lappend times [expr {$from + ($to - $from) * $k / ($samples - 1.0)}]
    }
    return $times
}

# one decay through several windows, each with its own amplitude: the
# logarithms of the magnitudes fitted with one slope. Returns the decay time,
# the value of each window's line at a time of its own, and the worst
# distance of a logarithm from its line.
proc calib::decay {windows what} {
    set top 0.0
    set bottom 0.0
    set fits {}
    foreach {times values} $windows {
        set sign [expr {[lindex $values 0] > 0 ? 1 : -1}]
        foreach value $values {
            if {$value * $sign <= 0} {
                error [format "%s changes sign or is zero between %.4g and %.4g ns, so it has no decay to fit" \
                    $what [expr {[lindex $times 0] * 1e9}] [expr {[lindex $times end] * 1e9}]]
            }
        }
        set logs [lmap value $values {expr {log(abs($value))}}]
        set tmean [expr {[tcl::mathop::+ {*}$times] / [llength $times]}]
        set lmean [expr {[tcl::mathop::+ {*}$logs] / [llength $logs]}]
        foreach t $times y $logs {
            set top [expr {$top + ($t - $tmean) * ($y - $lmean)}]
            set bottom [expr {$bottom + ($t - $tmean) ** 2}]
        }
        lappend fits [list $sign $tmean $lmean $times $logs]
    }
    set slope [expr {$top / $bottom}]
    if {$slope >= 0} {
        error "$what does not decay"
    }
    set worst 0.0
    set lines {}
    foreach fit $fits {
        lassign $fit sign tmean lmean times logs
        foreach t $times y $logs {
            set worst [expr {max($worst, abs($y - $lmean - $slope * ($t - $tmean)))}]
        }
        lappend lines [list $sign $tmean $lmean]
    }
    return [dict create decay [expr {-1.0 / $slope}] slope $slope lines $lines worst $worst]
}

# the line of window k of a decay, at time t
proc calib::line {fit k t} {
    lassign [lindex [dict get $fit lines] $k] sign tmean lmean
    return [expr {$sign * exp($lmean + [dict get $fit slope] * ($t - $tmean))}]
}

# the difference of two columns over times
proc calib::difference {wave one two times} {
    lmap t $times {expr {[at $wave $one $t] - [at $wave $two $t]}}
}

# the impulse response of one half from two copies that differ in a single
# 1, shared at the first rising PHI2 edge of the run. names: fb, x and out,
# each the column of the impulse copy and of the other.
proc calib::impulse {wave names} {
    variable before
    variable phase2start
    variable phase1start
    variable clear
    variable late
    variable straying
    foreach key {fb x out} {
        lassign [dict get $names $key] $key ${key}ref
    }

    set rising [edges $wave v(phi2) 1]
    if {[llength $rising] < 3} {
        error "the run holds [llength $rising] rising PHI2 edges, and three are needed: the impulse's, the next one and the one that ends its period"
    }
    lassign $rising first second third
    set falling [edges $wave v(phi2) 0]
    set fall1 [after $falling $first "falling PHI2 edge"]
    set fall2 [after $falling $second "falling PHI2 edge"]
    if {$fall1 > $second || $fall2 > $third} {
        error "PHI2 does not fall between its rising edges"
    }
    set ts [expr {$second - $first}]
    if {abs($third - $second - $ts) > 1e-3 * $ts} {
        error [format "the periods of PHI2 differ: %.5g and %.5g ns" [expr {$ts * 1e9}] [expr {($third - $second) * 1e9}]]
    }
    set t2 [expr {$fall1 - $first}]
    set t1 [expr {$ts - $t2}]

    # D falls in the impulse's phase 2; the fit there stops ahead of it
    set stop1 [expr {$fall1 - $clear}]
    foreach edge [edges $wave v(d)] {
        if {$edge > $first && $edge - $clear < $stop1} {
            set stop1 [expr {$edge - $clear}]
        }
    }
    set step [expr {[at $wave $x [expr {$first - $before}]] - [at $wave $xref [expr {$first - $before}]]}]
    if {abs($step) < 0.1} {
        error [format "X of the copies differs by %.4g mV before the edge at %.4g ns, so they do not differ in its bit" \
            [expr {$step * 1e3}] [expr {$first * 1e9}]]
    }
    set fbbefore [expr {[at $wave $fb [expr {$first - $before}]] - [at $wave $fbref [expr {$first - $before}]]}]

    # phase 2 of the impulse's period and of the next, phase 1 of both
    set win2a [window [expr {$first + $phase2start * $ts}] $stop1]
    set win2b [window [expr {$second + $phase2start * $ts}] [expr {$fall2 - $clear}]]
    set win1a [window [expr {$fall1 + $phase1start * $ts}] [expr {$second - $clear}]]
    set win1b [window [expr {$fall2 + $phase1start * $ts}] [expr {$third - $clear}]]
    set current2 [decay [list $win2a [difference $wave $out $outref $win2a] \
        $win2b [difference $wave $out $outref $win2b]] "the current difference in phase 2"]
    set current1 [decay [list $win1a [difference $wave $out $outref $win1a] \
        $win1b [difference $wave $out $outref $win1b]] "the current difference in phase 1"]
    set tau2 [dict get $current2 decay]
    set tau1 [dict get $current1 decay]
    foreach fit [list $current2 $current1] phase {2 1} {
        if {[dict get $fit worst] > $straying} {
            error [format "the current difference strays %.3g %% from one exponential in phase %d" \
                [expr {100 * [dict get $fit worst]}] $phase]
        }
    }

    # FB's own difference: its jump at the impulse's edge carried back with
    # the decay of phase 2, the share of it kept at the next edge, and its
    # decay from that edge to the third, where D changes in neither copy
    set lines [list $win2a $win1a $win2b $win1b]
    set fbfits [lmap times $lines {
        decay [list $times [difference $wave $fb $fbref $times]] "the FB difference"
    }]
    lassign $fbfits fb2a fb1a fb2b fb1b
    set jump [line $fb2a 0 $first]
    set beta [expr {($jump - $fbbefore) / ($step - $fbbefore)}]
    set edgekept [expr {[line $fb2b 0 $second] / [line $fb1a 0 $second]}]
    set edgedecay [expr {[line $fb1b 0 $third] / [line $fb2b 0 $second]}]
    if {$edgedecay <= 0 || $edgedecay >= 1} {
        error [format "the FB difference keeps %.4g of itself from one sharing edge to the next" $edgedecay]
    }

    set gamma [expr {exp(-$t1 / $tau1 - $t2 / $tau2)}]
    set shift [expr {$late * $ts}]
    foreach name {q1 q2} from [list $first $second] to [list $second $third] {
        set $name [expr {[charge $wave $out [expr {$from + $shift}] [expr {$to + $shift}]] \
            - [charge $wave $outref [expr {$from + $shift}] [expr {$to + $shift}]]}]
    }
    set tail [expr {$q2 / $q1}]
    if {$tail <= 0 || $tail >= 1} {
        error [format "the charge of the period after the impulse is %.4g of the impulse's" $tail]
    }
    set worst [tcl::mathfunc::max {*}[lmap fit [list $current2 $current1 {*}$fbfits] {dict get $fit worst}]]
    return [dict create beta $beta step $step tau1 $tau1 tau2 $tau2 t1 $t1 t2 $t2 ts $ts \
        gamma $gamma tau [expr {-$ts / log($gamma)}] tail $tail pole [expr {-$ts / log($tail)}] \
        kept [expr {$tail / $gamma}] edgekept $edgekept edgedecay $edgedecay \
        edgetau [expr {-$ts / log($edgedecay)}] charge $q1 worst $worst]
}
