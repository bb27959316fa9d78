# the benches run on stand-in cells of known resistance and leakage, so each
# figure can be set against a hand calculation

# a bench deck with its own copy of the cell replaced by a stand-in; post
# runs in the run folder after ngspice, as signoff runs a bench's post script
proc benchrun {bench cell standin {post {}}} {
    set deck [readfile [file join build bench $bench.spice]]
    set deck [regsub "\n\\.subckt $cell .*?\n\\.ends\n" $deck "\n"]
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
