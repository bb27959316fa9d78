# bench/share.py on waveforms written by tests/cases/share/make_cases.py, and
# on an ideal stand-in of the DAC run by ngspice

proc sharecase {case settings} {
    set folder [exec mktemp -d /tmp/aqu-share.XXXXXX]
    exec python3 [file join $::cases share make_cases.py] $folder $case {*}$settings
    return $folder
}

# status, figures and output of bench/share.py on a folder
proc shareread {folder args} {
    set status [catch {exec python3 bench/share.py build/bench/share.spice build/bench/share_mc.spice build/bench/share_iref.spice \
        --dir $folder {*}$args 2>@1} output]
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict lappend figures $name $value
    }
    return [list $status $figures $output]
}

proc sharetry {case settings args} {
    set folder [sharecase $case $settings]
    try {
        return [shareread $folder --analyse --header [file join $folder header.spice] \
            --netlist [file join $folder cells.spice] {*}$args]
    } finally {
        file delete -force $folder
    }
}

proc expected {folder} {
    set values {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} \
        [readfile [file join $folder expected.values]]] {
        dict lappend values $name $value
    }
    return $values
}

proc within {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values against [llength $expected]"
    }
    foreach value $values goal $expected {
        if {abs($value - $goal) > $tolerance} {
            return "$value against $goal"
        }
    }
    return ok
}

# tau of each half and run, from the lines that describe them
proc taus {output} {
    lmap {line value} [regexp -all -inline -line {^half \w after a run of \ws: .* tau (\S+) us} $output] {
        set value
    }
}

test share-synthetic "every figure of a known beta, decay, loss and X" -body {
    set folder [sharecase corner {}]
    try {
        lassign [shareread $folder --analyse --header [file join $folder header.spice] \
            --netlist [file join $folder cells.spice]] status figures output
        set goal [expected $folder]
    } finally {
        file delete -force $folder
    }
    set tau [lmap name {tau_p_0s_us tau_n_0s_us tau_p_1s_us tau_n_1s_us} {dict get $goal $name}]
    list $status [within [dict get $figures beta] [dict get $goal beta] 1e-7] \
        [within [dict get $figures beta_hand_error_pct] [dict get $goal beta_hand_error_pct] 1e-4] \
        [within [dict get $figures beta_mismatch_pct] [dict get $goal beta_mismatch_pct] 1e-4] \
        [within [dict get $figures s2_take_ff] [dict get $goal s2_take_ff] 0.01] \
        [within [dict get $figures x_settle_mv] [dict get $goal x_settle_mv] 1e-6] \
        [within [taus $output] $tau 2e-4]
} -result {0 ok ok ok ok ok ok}

test share-synthetic-settling "row 5, the unfinished share and the reference current of known waveforms" -body {
    set folder [sharecase corner {}]
    try {
        lassign [shareread $folder --analyse --header [file join $folder header.spice] \
            --netlist [file join $folder cells.spice]] status figures output
        set goal [expected $folder]
    } finally {
        file delete -force $folder
    }
    set found [list $status]
    foreach {name tolerance} {settle_err_pct 1e-4 unfinished_pct 1e-5 tau_share_ns 1e-3 beta_mismatch_hand_pct 1e-6
        c_series_ff 1e-3 iref_ua 1e-4 iref_hand_error_pct 1e-4} {
        lappend found [within [dict get $figures $name] [dict get $goal $name] $tolerance]
    }
    set found
} -result {0 ok ok ok ok ok ok ok}

# each pick of the worst step with unequal values in both orders
test share-synthetic-settling-worst "the worst error of FB, in both orders" -body {
    lassign [sharetry corner {error_dac_p_0s=0.008 error_ref_n_1s=0.006}] - one text1
    lassign [sharetry corner {error_dac_p_0s=0.006 error_ref_n_1s=0.008}] - two text2
    list [format %.3f [dict get $one settle_err_pct]] [regexp {worst error: a 1 after a run of 0s, half p} $text1] \
        [format %.3f [dict get $two settle_err_pct]] [regexp {worst error: a 1 after a run of 1s, half n} $text2]
} -result {0.800 1 0.800 1}

test share-synthetic-unfinished-worst "the largest unfinished share, in both orders" -body {
    lassign [sharetry corner {tau_dac_n_1s=2.5e-9 tau_ref_p_0s=2.2e-9}] - one text1
    lassign [sharetry corner {tau_dac_n_1s=2.2e-9 tau_ref_p_0s=2.5e-9}] - two text2
    set goal [expr {100 * exp(-0.1 / 8.2404e6 / 2.5e-9)}]
    list [within [dict get $one unfinished_pct] $goal 1e-4] [regexp {worst unfinished: a 0 after a run of 1s, half n} $text1] \
        [within [dict get $two unfinished_pct] $goal 1e-4] [regexp {worst unfinished: a 0 after a run of 0s, half p} $text2]
} -result {ok 1 ok 1}

# row 5 and the unfinished share hold at most 1 %, iref_hand 0 to 30 % and
# iref at most 20 uA from each reference; X steps by 1.62 V over the four
# periods of 1110 and by 1.33 V over the three of 100
test share-synthetic-settling-limits "each figure just past its limit reads past it" -body {
    set tau [expr {0.1 / 8.2404e6 / -log(0.010001)}]
    set figures [lindex [sharetry corner [list error_ref_p_1s=0.010001 tau_ref_n_0s=$tau]] 1]
    set over [lindex [sharetry corner {iref_extra=0.3001}] 1]
    set under [lindex [sharetry corner {iref_extra=-0.0001}] 1]
    set extra [expr {20.0001e-6 * 4 / (1.1e-12 * 1.62 * 8.2404e6) - 1}]
    set positive [dict get [lindex [sharetry corner [list iref_extra=$extra]] 1] iref_ua]
    set extra [expr {20.0001e-6 * 3 / (1.1e-12 * 1.33 * 8.2404e6) - 1}]
    set negative [dict get [lindex [sharetry corner [list iref_extra=$extra]] 1] iref_ua]
    list [expr {[dict get $figures settle_err_pct] > 1}] [expr {[dict get $figures unfinished_pct] > 1}] \
        [expr {[dict get $over iref_hand_error_pct] > 30}] [expr {[dict get $under iref_hand_error_pct] < 0}] \
        [expr {[lindex $positive 0] > 20}] [expr {[lindex $negative 1] > 20}] [expr {[lindex $negative 0] < 20}]
} -result {1 1 1 1 1 1 1}

# FBP below FBN at one level and above at the other, then the reverse
test share-synthetic-orders "the halves compared at each level, in both orders" -body {
    set first [lindex [sharetry corner {}] 1]
    set second [lindex [sharetry corner {beta_p_0s=0.0906 beta_n_1s=0.0907 beta_p_1s=0.0909 beta_n_0s=0.0905}] 1]
    list [lmap value [dict get $first beta_mismatch_pct] {format %.3f $value}] \
        [lmap value [dict get $second beta_mismatch_pct] {format %.3f $value}]
} -result {{0.110 -0.441} {-0.110 0.441}}

test share-synthetic-x-worst "X furthest from its reference, in both orders" -body {
    lassign [sharetry corner {short_dac_p=0.8e-3 short_ref_n=0.5e-3}] - one text1
    lassign [sharetry corner {short_dac_p=0.5e-3 short_ref_n=0.8e-3}] - two text2
    list [dict get $one x_settle_mv] [regexp {X of xdac p furthest} $text1] \
        [dict get $two x_settle_mv] [regexp {X of xref n furthest} $text2]
} -result {{0.8 0.8} 1 {0.8 0.8} 1}

# the window of row 3 is 0.090000 to 0.091818
test share-synthetic-window "beta just past each end of the window reads past it" -body {
    set figures [lindex [sharetry corner {beta_p_0s=0.0899999 beta_n_0s=0.0918181}] 1]
    set values [dict get $figures beta]
    list [expr {[lindex $values 0] < 0.09}] [expr {[lindex $values 1] > 0.091818}]
} -result {1 1}

test share-synthetic-sample "a mismatch sample prints one comparison at the low level" -body {
    set folder [sharecase mismatch {}]
    try {
        lassign [shareread $folder --analyse --seed 12 --header [file join $folder header.spice] \
            --netlist [file join $folder cells.spice]] status figures output
        set goal [dict get [expected $folder] sample_beta_mismatch_pct]
    } finally {
        file delete -force $folder
    }
    list $status [within [dict get $figures beta_mismatch_pct] $goal 1e-4] \
        [regexp {mismatch sample 12: one copy, four runs} $output] [llength [dict get $figures beta]]
} -result {0 ok 1 2}

# inputs that must stop the bench

proc sharefails {case settings change args} {
    set folder [sharecase $case $settings]
    try {
        eval $change
        lassign [shareread $folder --analyse --header [file join $folder header.spice] \
            --netlist [file join $folder cells.spice] {*}$args] status figures output
    } finally {
        file delete -force $folder
    }
    set message [lindex [regexp -inline -line {^share: .*$} $output] 0]
    return [list $status [string match {*beta = *} $output] $message]
}

test share-missing-raw "a missing raw file" -body {
    lassign [sharefails corner {} {file delete [file join $folder share_1.raw]}] status any message
    list $status $any [string match {share: no raw file*share_1.raw*} $message]
} -result {1 0 1}

test share-truncated-raw "a raw file cut short" -body {
    lassign [sharefails corner {} {
        set path [file join $folder share_0.raw]
        set text [readfile $path]
        writefile $path [string range $text 0 [expr {[string length $text] / 2}]]
    }] status any message
    list $status $any [string match {*truncated*} $message]
} -result {1 0 1}

test share-garbled-raw "a raw file with a word for a number" -body {
    lassign [sharefails corner {} {
        set path [file join $folder share_1.raw]
        writefile $path [regsub {\t(1\.2000)} [readfile $path] "\tx\\1"]
    }] status any message
    list $status $any [string match {*garbled*} $message]
} -result {1 0 1}

test share-short-run "a run that ends before the next sharing edge" -body {
    lassign [sharefails corner {periods=2.3} {}] status any message
    list $status $any [string match {*rising PHI2 edges, and 3 are needed*} $message]
} -result {1 0 1}

test share-alike "copies that do not differ" -body {
    lassign [sharefails same {} {}] status any message
    list $status $any [string match {*so the copies do not differ in its bit*} $message]
} -result {1 0 1}

test share-model-changed "a MIM model that is not area times sw_cap_mim_ca" -body {
    lassign [sharefails corner {} {
        writefile [file join $folder header.spice] ".include [file join $folder changed.spice]\n"
    }] status any message
    list $status $any [string match {*do not give sky130_fd_pr__cap_mim_m3_1 as area*} $message]
} -result {1 0 1}

test share-netlist-missing "no netlist" -body {
    lassign [sharefails corner {} {file delete [file join $folder cells.spice]}] status any message
    list $status $any [string match {share: netlist *cells.spice*} $message]
} -result {1 0 1}

test share-netlist-garbled "a capacitor whose value is a parameter" -body {
    lassign [sharefails corner {} {
        set path [file join $folder cells.spice]
        writefile $path [string map {{C5 fbn VSS 1.1} {C5 fbn VSS {cfb}+1.1}} [readfile $path]]
    }] status any message
    list $status $any [string match {*capacitor "C5 fbn VSS*" has no plain value*} $message]
} -result {1 0 1}

test share-references-missing "a deck that sets no reference" -body {
    lassign [sharefails corner {} {writefile [file join $folder run.sp] "* deck\n.param vrefn=0\n.end\n"}] \
        status any message
    list $status $any [string match {*sets no vrefp*} $message]
} -result {1 0 1}

test share-seed-garbled "a seed that is not a whole number" -body {
    lassign [sharefails mismatch {} {} --seed 1e3] status any message
    list $status $any [string match {*the seed "1e3" is not a whole number*} $message]
} -result {1 0 1}

test share-iref-missing "no raw file of the reference current deck" -body {
    lassign [sharefails corner {} {file delete [file join $folder share_iref.raw]}] status any message
    list $status $any [string match {share: no raw file*share_iref.raw*} $message]
} -result {1 0 1}

test share-iref-short "a reference current run shorter than its pattern" -body {
    lassign [sharefails corner {iref_periods=4.05} {}] status any message
    list $status $any [string match {*rising PHI1 edges, and 5 are needed*} $message]
} -result {1 0 1}

test share-iref-copy "a reference current deck without the copy that draws from VREFN" -body {
    lassign [sharefails corner {} {
        set path [file join $folder share_iref.raw]
        writefile $path [string map {i(vrefn_nn) i(vrefn_pn)} [readfile $path]]
    }] status any message
    list $status $any [string match {share: share_iref.raw holds no i(vrefn_nn)} $message]
} -result {1 0 1}

test share-iref-sense "a reference that takes charge back over its pattern" -body {
    lassign [sharefails corner {iref_extra=-2.5} {}] status any message
    list $status $any [string match {*VREFP of xpp takes * uA back from half p*} $message]
} -result {1 0 1}

test share-settling-away "FB that steps away from X" -body {
    lassign [sharefails corner {beta_p_0s=-0.05} {}] status any message
    list $status $any [string match {*steps by * away from X*} $message]
} -result {1 0 1}

test share-settling-slow "a sharing that never falls to 30 % within 0.1 Ts" -body {
    lassign [sharefails corner {tau_ref_p_0s=20e-9} {}] status any message
    list $status $any [string match {*X - FB of xref p does not fall from 30% to 3%*} $message]
} -result {1 0 1}

test share-model-matched "a MIM model without its mismatch" -body {
    lassign [sharefails corner {} {
        writefile [file join $folder header.spice] ".include [file join $folder matched.spice]\n"
    }] status any message
    list $status $any [string match {*do not give the mismatch of sky130_fd_pr__cap_mim_m3_1*} $message]
} -result {1 0 1}

test share-no-header "no header from the command line or signoff" -body {
    set folder [sharecase corner {}]
    try {
        set status [catch {exec env -u SIGNOFF_HEADER python3 bench/share.py a b c --dir $folder --analyse \
            --netlist [file join $folder cells.spice] 2>@1} output]
    } finally {
        file delete -force $folder
    }
    list $status [string match {*no --header, and no SIGNOFF_HEADER from signoff*} $output]
} -result {1 1}

# ngspice on a stand-in with ideal switches. The decay fitted in phase 2 is
# carried back over the sharing itself, so beta reads high by the sharing's
# time constant over the decay's, 200 ohm with Cs in series with C_lp,fb over
# 121.4 kohm with both: 1.35e-4. The 5 fF between X and FB takes its share of
# FB's difference each period, as X returns to its reference in phase 1.

proc standin {settings args} {
    set folder [exec mktemp -d /tmp/aqu-share.XXXXXX]
    try {
        exec python3 [file join $::cases share make_cases.py] $folder header
        set text [readfile [file join $::cases share standin.spice]]
        writefile [file join $folder cells.spice] [string map $settings $text]
        return [shareread $folder --header [file join $folder header.spice] \
            --netlist [file join $folder cells.spice] {*}$args]
    } finally {
        file delete -force $folder
    }
}

proc beta_standin {xunits} {
    set unit [expr {2e-15 * (22.21 + 0.15) ** 2}]
    set cx [expr {$xunits * $unit + 20e-15}]
    set cfb [expr {10e-12 + 2e-15 * (12.1 + 0.15) ** 2}]
    set sharing [expr {200 * $cx * $cfb / ($cx + $cfb)}]
    return [expr {$cx / ($cx + $cfb) * (1 + $sharing / (121.4e3 * ($cx + $cfb)))}]
}

test share-standin "beta, the hand figure and the charge taken on an ideal DAC" -body {
    lassign [standin {CSP 1 CSN 1}] status figures
    set beta [beta_standin 1]
    list $status [within [dict get $figures beta] [lrepeat 4 $beta] [expr {5e-5 * $beta}]] \
        [within [dict get $figures beta_hand_error_pct] [lrepeat 4 0.0135] 0.005] \
        [within [dict get $figures beta_mismatch_pct] {0 0} 0.001] \
        [within [dict get $figures s2_take_ff] [lrepeat 4 5] 0.5] \
        [within [dict get $figures x_settle_mv] {0 0} 0.01]
} -result {0 ok ok ok ok ok}

# design review finding 1: with S2 near-ideal, row 5 reads below 0.1 %; the
# sharing's time constant is 200 ohm with Cs in series with C_lp,fb, and the
# reference current is Cs's, with the 5 fF between X and FB on top
test share-standin-settling "row 5, the sharing and the reference current on an ideal DAC" -body {
    lassign [standin {CSP 1 CSN 1}] status figures
    set series [lindex [dict get $figures c_series_ff] 0]
    list $status [expr {[dict get $figures settle_err_pct] < 0.1}] [expr {[dict get $figures unfinished_pct] < 0.1}] \
        [within [dict get $figures tau_share_ns] [lrepeat 2 [expr {200 * $series * 1e-6}]] [expr {0.02 * 200 * $series * 1e-6}]] \
        [within [dict get $figures iref_hand_error_pct] 0.5 0.5]
} -result {0 1 1 ok ok}

test share-standin-grown "Cs of two units in either half, in both orders" -body {
    lassign [standin {CSP 2 CSN 1}] - positive
    lassign [standin {CSP 1 CSN 2}] - negative
    set two [beta_standin 2]
    set one [beta_standin 1]
    set gap [expr {100 * ($two - $one) / (($two + $one) / 2)}]
    list [within [dict get $positive beta_mismatch_pct] [list $gap $gap] 0.05] \
        [within [dict get $negative beta_mismatch_pct] [list -$gap -$gap] 0.05] \
        [within [dict get $positive beta] [list $two $one $two $one] 1e-5]
} -result {ok ok ok}

test share-standin-sample "a mismatch sample on the ideal DAC" -body {
    lassign [standin {CSP 2 CSN 1} --seed 5] status figures output
    set two [beta_standin 2]
    set one [beta_standin 1]
    list $status [regexp {mismatch sample 5} $output] \
        [within [dict get $figures beta_mismatch_pct] [expr {100 * ($two - $one) / (($two + $one) / 2)}] 0.05]
} -result {0 1 ok}

# bench/iref_patterns.py: a run of 1s leaves FB at its steady state, so X
# steps from FB after the sharing to VREFP every period
test iref-patterns "the worst patterns, and a run of 1s against its closed form" -body {
    set output [exec python3 bench/iref_patterns.py --bits 6]
    set before [expr {0.45 + (10.0 / 121) * 0.75 / (21.0 / 121)}]
    set step [expr {1.2 - ($before + (1.2 - $before) / 11)}]
    list [regexp -line {^VREFP: worst (\d+) } $output -> worst] $worst \
        [regexp -line {^VREFN: worst (\d+) } $output -> low] $low \
        [regexp -line {^  1 +(\S+) V$} $output -> run] [expr {abs($run - $step) < 1e-4}]
} -result {1 0111 1 001 1 1}

test iref-patterns-bits "a pattern length out of range" -body {
    list [catch {exec python3 bench/iref_patterns.py --bits 0 2>@1} output] \
        [string match {iref_patterns: --bits must be 1 to 16*} $output]
} -result {1 1}
