# bench/gate_level.py on a stand-in netlist whose capacitances are stated in
# tests/cases/gate_level/cells.spice

proc gatelevel {measured {edit {}}} {
    set folder [exec mktemp -d /tmp/aqu-gate.XXXXXX]
    try {
        foreach name {run.sp cells.spice} {
            set text [readfile [file join $::cases gate_level $name]]
            foreach {from to} $edit {
                set text [string map [list $from $to] $text]
            }
            set handle [open [file join $folder $name] w]
            puts -nonewline $handle $text
            close $handle
        }
        if {$measured ne ""} {
            set handle [open [file join $folder run.log] w]
            puts $handle "ron_ratio = 1.0\n$measured"
            close $handle
        }
        set status [catch {exec python3 bench/gate_level.py --dir $folder 2>@1} output]
    } finally {
        file delete -force $folder
    }
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $status $figures $output]
}

# Cb = 2 x 2 fF/um2 x 25.15^2 + 5 fF; C_G = 8.163 fF/um2 x 5 um2 + 0.04 fF/um x 10 um
# + 0.7408 fF/um2 x 1 um2 + 0.0989 fF/um x 4 um + 10 fF
set coupling [expr {2 * 2e-15 * 25.15 * 25.15 + 5e-15}]
set load [expr {3.9 * 8.854e-12 / 4.23e-9 * 1e-12 * 5 + 0.04e-15 * 10 + 0.7408e-15 + 0.09889e-15 * 4 + 10e-15}]
set hand [expr {1.2 - 1.8 * $coupling / ($coupling + $load)}]
set shortfall [expr {1.8 * $load / ($coupling + $load)}]

test gate-level-hand "the hand level of G from the stand-in's capacitances" -body {
    lassign [gatelevel "g_on_v = $hand"] status figures
    list $status [near [dict get $figures g_on_hand_v] $hand] \
        [expr {abs([dict get $figures g_shortfall_error_pct]) < 1e-3}]
} -result {0 1 1}

test gate-level-deeper "a G 10 mV deeper than the hand level reads a smaller shortfall" -body {
    lassign [gatelevel "g_on_v = [expr {$hand - 0.01}]"] status figures
    list $status [near [dict get $figures g_shortfall_error_pct] [expr {-100 * 0.01 / $shortfall}]]
} -result {0 1}

test gate-level-shallower "a G 10 mV above the hand level reads a larger shortfall" -body {
    lassign [gatelevel "g_on_v = [expr {$hand + 0.01}]"] status figures
    list $status [near [dict get $figures g_shortfall_error_pct] [expr {100 * 0.01 / $shortfall}]]
} -result {0 1}

# a factor of 2 in C_G is a shortfall about twice as large
test gate-level-double-load "a G that would need twice the load reads about +100 %" -body {
    set double [expr {1.2 - 1.8 * $coupling / ($coupling + 2 * $load)}]
    lassign [gatelevel "g_on_v = $double"] status figures
    expr {[dict get $figures g_shortfall_error_pct] > 90}
} -result 1

foreach {name measured edit pattern} {
    no-log        {} {} {*no log*}
    two-figures   "g_on_v = 0.1\ng_on_v = 0.2" {} {*2 lines*}
    garbled       "g_on_v = -0.5x" {} {*not a number*}
    no-mim        "g_on_v = -0.5" {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__res_generic_po} {*no MIM capacitor on G*}
    no-gate       "g_on_v = -0.5" {{X1 X G M} {X1 X K M}} {*no gate on G*}
    garbled-cap   "g_on_v = -0.5" {{P G 5f} {P G 5q}} {*not a number*}
    no-vdd        "g_on_v = -0.5" {{.param vdd=1.8} {}} {*no .param vdd*}
    no-cell       "g_on_v = -0.5" {{lpscdac_s2 X Y} {other X Y} {.ends lpscdac_s2} {.ends other}} {*lpscdac_s2 is not defined*}
    no-include    "g_on_v = -0.5" {cells.spice missing.spice} {*missing.spice*}
} {
    test gate-level-fails-$name "refused: $name" -body {
        lassign [gatelevel $measured $edit] status figures output
        list $status [dict size $figures] [string match $pattern $output]
    } -result {1 0 1}
}
