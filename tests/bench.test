# the benches run on stand-in cells of known resistance and leakage, so each
# figure can be set against a hand calculation

# a bench deck with its own copy of the cell replaced by a stand-in; post
# runs in the run folder after ngspice, as signoff runs a bench's post script,
# and the lines of later go last, where a .param overrides the deck's
proc benchrun {bench cell standin {post {}} {later {}}} {
    set deck [readfile [file join build bench $bench.spice]]
    set deck [regsub "\n\\.subckt $cell .*?\n\\.ends\n" $deck "\n"]
    set deck [string map [list \$ROOT [pwd]] $deck]
    if {$later ne ""} {
        set deck [regsub {\n\.end\s*$} $deck "\n[join $later \n]\n.end\n"]
    }
    set folder [exec mktemp -d /tmp/aqu-bench.XXXXXX]
    try {
        set lines [split $deck \n]
        set header ".param vdd=1.8 vrefp=1.2 vrefn=0 fclk=8.2404e6"
        append header "\n.lib [file join $::aqu::kit libs.tech combined sky130.lib.spice] tt"
        if {$standin ne ""} {
            append header "\n.include [file normalize [file join $::cases $standin]]"
        }
        set deck [join [linsert $lines 1 $header] \n]
        set handle [open [file join $folder run.sp] w]
        puts $handle $deck
        close $handle
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
        close $handle
        catch {exec sh -c "cd $folder && ngspice -b run.sp 2>&1"} output
        if {$post ne ""} {
            catch {exec {*}$post --dir $folder 2>@1} more
            append output \n $more
        }
    } finally {
        file delete -force $folder
    }
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        lappend figures $name $value
    }
    return $figures
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-4 * abs($expected)}
}

# 1 mV across 200 + 100 V ohm: 200 ohm at 0 V, 319.9 ohm at 1.199 V
test bench-attempt1-rising "ron_ratio is R at 1.2 V over R at 0 V" -body {
    set figures [benchrun tgate_attempt1 lpscdac_s2_attempt1 s2_rising.spice]
    list [near [dict get $figures ron_ratio] [expr {319.9 / 200}]] \
        [near [dict get $figures ron_0v_ohm] 200] [near [dict get $figures ron_1v2_ohm] 319.9] \
        [near [dict get $figures ron_0v6_ohm] 260] [near [dict get $figures ron_0v8_ohm] 280] \
        [near [dict get $figures ron_0v9_ohm] 290]
} -result {1 1 1 1 1 1}

test bench-attempt1-falling "the ratio follows the order of the two resistances" -body {
    set figures [benchrun tgate_attempt1 lpscdac_s2_attempt1 s2_falling.spice]
    near [dict get $figures ron_ratio] [expr {200 / 319.9}]
} -result 1

test bench-attempt1-no-cell "no cell, no figure" -body {
    dict exists [benchrun tgate_attempt1 lpscdac_s2_attempt1 ""] ron_ratio
} -result 0

# 2.2 nA and 1 nA for half of 121.35 ns, against 1 pF at 1.2 V
test bench-attempt1-off-leak "leak share at both ends of the swing" -body {
    set figures [benchrun tgate_attempt1_off lpscdac_s2_attempt1 s2_leaky.spice]
    set half [expr {0.5 / 8.2404e6}]
    set values [lmap {name value} $figures {
        if {$name ne "s2_off_leak_pct"} continue
        set value
    }]
    list [llength $values] \
        [near [lindex $values 0] [expr {100 * 2.2e-9 * $half / 1.2e-12}]] \
        [near [lindex $values 1] [expr {100 * 1e-9 * $half / 1.2e-12}]]
} -result {2 1 1}

# the boosted gate's benches on stand-ins with an ideal driver, whose G sits at
# 1.2 - 1.8 x 2.5 / 2.6 V while EN is high

test bench-tgate-rising "ron_ratio and G's level late in phase 2 with the driver clocked" -body {
    set figures [benchrun tgate lpscdac_s2 s2_boost_rising.spice]
    list [near [dict get $figures ron_ratio] [expr {319.9 / 200}]] \
        [near [dict get $figures ron_0v_ohm] 200] [near [dict get $figures ron_1v2_ohm] 319.9] \
        [near [dict get $figures ron_0v6_ohm] 260] [near [dict get $figures ron_0v8_ohm] 280] \
        [near [dict get $figures ron_0v9_ohm] 290] \
        [expr {abs([dict get $figures g_on_v] - (1.2 - 1.8 * 2.5 / 2.6)) < 1e-3}]
} -result {1 1 1 1 1 1 1}

test bench-tgate-falling "the ratio follows the order of the two resistances" -body {
    set figures [benchrun tgate lpscdac_s2 s2_boost_falling.spice]
    list [near [dict get $figures ron_ratio] [expr {280.1 / 400}]] \
        [near [dict get $figures ron_0v_ohm] 400] [near [dict get $figures ron_1v2_ohm] 280.1]
} -result {1 1 1}

test bench-tgate-no-cell "no cell, no figure" -body {
    dict exists [benchrun tgate lpscdac_s2 ""] ron_ratio
} -result 0

# 2.2 nA and 1 nA for half of 121.35 ns, against 1 pF at 1.2 V
test bench-off-leak "leak share at both ends of the swing, driver clocked" -body {
    set figures [benchrun tgate_off lpscdac_s2 s2_boost_leaky.spice]
    set half [expr {0.5 / 8.2404e6}]
    set values [lmap {name value} $figures {
        if {$name ne "s2_off_leak_pct"} continue
        set value
    }]
    list [llength $values] \
        [expr {abs([lindex $values 0] / (100 * 2.2e-9 * $half / 1.2e-12) - 1) < 1e-3}] \
        [expr {abs([lindex $values 1] / (100 * 1e-9 * $half / 1.2e-12) - 1) < 1e-3}]
} -result {2 1 1}

# a gate at -0.5 V against a well at 1.2 V and X that reaches 1.2 V
test bench-stress-oxide "the stress bench's waveforms reach the oxide script" -body {
    set figures [benchrun tgate_stress lpscdac_s2 s2_boost_oxide.spice {python3 bench/oxide.py}]
    expr {abs([dict get $figures oxide_max_v] - 1.7) < 2e-3}
} -result 1

# 0.8 fF at 1 MHz is 5.03 nA into B for 1 V on A
test bench-coupling-standin "the coupling bench reads the stand-in's 0.8 fF" -body {
    set figures [benchrun mimarray_coupling aqu_mimarray mim_coupling.spice]
    near [dict get $figures group_coupling_ff] 0.8
} -result 1

test bench-coupling-no-cell "no cell, no figure" -body {
    dict exists [benchrun mimarray_coupling aqu_mimarray ""] group_coupling_ff
} -result 0

# the smoke bench on ideal switches: FB decays through R to VCM with
# R C_lp,fb in phase 1 and R (Cs + C_lp,fb) in phase 2, and each PHI2 edge
# moves it by Cs/(Cs + C_lp,fb) of the step from X, at the reference of the
# period; the figures follow the same steps from the first period
proc smokehand {first shared {cs 1e-12}} {
    set period [expr {1 / 8.2404e6}]
    set phase2 [expr {0.5 * $period - 1.2e-9}]
    set tau1 [expr {121.4e3 * 10e-12}]
    set tau2 [expr {121.4e3 * ($cs + 10e-12)}]
    set beta [expr {$cs / ($cs + 10e-12)}]
    set vcm 0.45
    set fb $vcm
    for {set n 0} {$n < 10} {incr n} {
        set fb [expr {$fb + ($first - $fb) * $beta}]
        set fb [expr {$vcm + ($fb - $vcm) * exp(-$phase2 / $tau2)}]
        set fb [expr {$vcm + ($fb - $vcm) * exp(-($period - $phase2) / $tau1)}]
    }
    set before [expr {$vcm + ($fb - $vcm) * exp(0.5e-9 / $tau1)}]
    set after [expr {$fb + ($shared - $fb) * $beta}]
    set after [expr {$vcm + ($after - $vcm) * exp(-0.1 * $period / $tau2)}]
    set jump [expr {1000 * ($after - $before)}]
    set hand [expr {1000 * ($shared - $before) / 11}]
    list $jump $hand [expr {100 * ($jump / $hand - 1)}]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test bench-smoke-standin "the jumps of FBP and FBN against the steps of the ideal DAC" -body {
    set figures [benchrun lpscdac_smoke lpscdac lpscdac_ideal.spice]
    lassign [smokehand 0 1.2] jumpp handp
    lassign [smokehand 1.2 0] jumpn handn
    list [within [dict get $figures fbp_jump_mv] $jumpp 1e-3] \
        [within [dict get $figures fbp_jump_hand_mv] $handp 1e-3] \
        [within [dict get $figures fbn_jump_mv] $jumpn 1e-3] \
        [within [dict get $figures fbn_jump_hand_mv] $handn 1e-3] \
        [expr {abs([dict get $figures fbp_jump_error_pct] - 100 * ($jumpp / $handp - 1)) < 0.05}] \
        [expr {$jumpp > 0 && $jumpn < 0}]
} -result {1 1 1 1 1 1}

# the window of dac_share_hand is 5 %: a Cs 4.5 % large reads just above it,
# one 7 % small just below it
test bench-smoke-cs-large "a larger beta reads just past +5 %" -body {
    set figures [benchrun lpscdac_smoke lpscdac lpscdac_ideal.spice {} {{.param standin_cs=1.045p}}]
    set expected [lindex [smokehand 0 1.2 1.045e-12] 2]
    set value [dict get $figures fbp_jump_error_pct]
    list [expr {$value > 5}] [expr {abs($value - $expected) < 0.05}]
} -result {1 1}

test bench-smoke-cs-small "a smaller beta reads just past -5 %" -body {
    set figures [benchrun lpscdac_smoke lpscdac lpscdac_ideal.spice {} {{.param standin_cs=0.93p}}]
    set expected [lindex [smokehand 0 1.2 0.93e-12] 2]
    set value [dict get $figures fbp_jump_error_pct]
    list [expr {$value < -5}] [expr {abs($value - $expected) < 0.05}]
} -result {1 1}

# D and DB swapped at the selectors of the ideal stand-in, the fault of the
# second review's case 1
test bench-smoke-swapped "a 1 that lowers FBP and raises FBN shows in both signs" -body {
    set folder [exec mktemp -d /tmp/aqu-swapped.XXXXXX]
    try {
        set standin [file join $folder swapped.spice]
        set text [readfile [file join $::cases lpscdac_ideal.spice]]
        writefile $standin [string map {" D VSS ideal" " DB VSS ideal" " DB VSS ideal" " D VSS ideal"} $text]
        set figures [benchrun lpscdac_smoke lpscdac $standin]
    } finally {
        file delete -force $folder
    }
    lassign [smokehand 1.2 0] jumpp
    lassign [smokehand 0 1.2] jumpn
    list [within [dict get $figures fbp_jump_mv] $jumpp 1e-3] \
        [within [dict get $figures fbn_jump_mv] $jumpn 1e-3] \
        [expr {[dict get $figures fbp_jump_error_pct] < -200}]
} -result {1 1 1}

test bench-smoke-no-cell "no cell, no figure" -body {
    dict exists [benchrun lpscdac_smoke lpscdac ""] fbp_jump_mv
} -result 0

# the power-up bench on the stand-in with a T-switch's junctions on FB and X
# at 125 C: in the order of the port rules FB never rises above the n-well,
# and with VCM 5 us ahead of VREFP it forward-biases the pfet drains on FB
set junctionpost {python3 bench/junction.py --instance xdac --neighbours --net fbp fbn xp xn}

test bench-powerup-order "VDD, VREFP, VCM leave every junction below 10 nA" -body {
    set figures [benchrun lpscdac_powerup lpscdac lpscdac_wells.spice $junctionpost {{.temp 125}}]
    set value [dict get $figures junction_max_na]
    list [expr {$value < 10}] [expr {$value > -1e-3}]
} -result {1 1}

test bench-powerup-reversed "VCM ahead of VREFP forward-biases the drains on FB" -body {
    set figures [benchrun lpscdac_powerup lpscdac lpscdac_wells.spice $junctionpost \
        {{.temp 125} {.param tvrefp=8u}}]
    expr {[dict get $figures junction_max_na] > 100}
} -result 1

test bench-powerup-no-cell "no cell, no figure" -body {
    dict exists [benchrun lpscdac_powerup lpscdac "" $junctionpost] junction_max_na
} -result 0

# the stand-in's string is 121.4 kohm at every code, as its TRIM is open
test bench-string-standin "R of both halves at every code" -body {
    set figures [benchrun lpscdac_string lpscdac lpscdac_ideal.spice]
    set results {}
    foreach half {p n} {
        for {set code 0} {$code < 16} {incr code} {
            lappend results [within [dict get $figures r${half}_code${code}_ohm] 121.4e3 1e-4]
        }
    }
    list [llength $results] [lsort -unique $results]
} -result {32 1}

test bench-string-no-cell "no cell, no figure" -body {
    dict exists [benchrun lpscdac_string lpscdac ""] rp_code0_ohm
} -result 0
