# the benches run on stand-in cells of known resistance and leakage, so each
# figure can be set against a hand calculation

# a bench deck with its own copy of the cell replaced by a stand-in
proc benchrun {bench standin} {
    set deck [readfile [file join build bench $bench.spice]]
    set deck [regsub {\n\.subckt lpscdac_s2 .*?\n\.ends\n} $deck "\n"]
    set folder [exec mktemp -d /tmp/aqu-bench.XXXXXX]
    try {
        set lines [split $deck \n]
        set header ".param vdd=1.8 vrefp=1.2 vrefn=0 fclk=8.2404e6"
        if {$standin ne ""} {
            append header "\n.include [file normalize [file join $::cases $standin]]"
        }
        set deck [join [linsert $lines 1 $header] \n]
        set handle [open [file join $folder run.sp] w]
        puts $handle $deck
        close $handle
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "set num_threads=1\nset ngbehavior=hsa"
        close $handle
        catch {exec sh -c "cd $folder && ngspice -b run.sp 2>&1"} output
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
test bench-tgate-rising "ron_ratio is R at 1.2 V over R at 0 V" -body {
    set figures [benchrun tgate s2_rising.spice]
    list [near [dict get $figures ron_ratio] [expr {319.9 / 200}]] \
        [near [dict get $figures ron_0v_ohm] 200] [near [dict get $figures ron_1v2_ohm] 319.9] \
        [near [dict get $figures ron_0v6_ohm] 260] [near [dict get $figures ron_0v8_ohm] 280] \
        [near [dict get $figures ron_0v9_ohm] 290]
} -result {1 1 1 1 1 1}

test bench-tgate-falling "the ratio follows the order of the two resistances" -body {
    set figures [benchrun tgate s2_falling.spice]
    near [dict get $figures ron_ratio] [expr {200 / 319.9}]
} -result 1

test bench-tgate-no-cell "no cell, no figure" -body {
    dict exists [benchrun tgate ""] ron_ratio
} -result 0

# 2.2 nA and 1 nA for half of 121.35 ns, against 1 pF at 1.2 V
test bench-off-leak "leak share at both ends of the swing" -body {
    set figures [benchrun tgate_off s2_leaky.spice]
    set half [expr {0.5 / 8.2404e6}]
    set values [lmap {name value} $figures {
        if {$name ne "s2_off_leak_pct"} continue
        set value
    }]
    list [llength $values] \
        [near [lindex $values 0] [expr {100 * 2.2e-9 * $half / 1.2e-12}]] \
        [near [lindex $values 1] [expr {100 * 1e-9 * $half / 1.2e-12}]]
} -result {2 1 1}
