# the cases are written by tests/cases/oxide/make_cases.py
set oxidecases [file join $cases oxide]

# a run folder with a case deck as run.sp and case waveforms as oxide.raw
proc oxidefolder {deck waves} {
    set folder [exec mktemp -d /tmp/aqu-oxide.XXXXXX]
    file copy [file join $::oxidecases $deck.sp] [file join $folder run.sp]
    file copy [file join $::oxidecases cells.spice] $folder
    if {$waves ne ""} {
        file copy [file join $::oxidecases $waves.raw.txt] [file join $folder oxide.raw]
    }
    writefile [file join $folder .spiceinit] "set num_threads=1\n"
    return $folder
}

proc oxidechange {folder change} {
    set raw [file join $folder oxide.raw]
    switch -- $change {
        "" {}
        binary {
            binaryraw $raw
        }
        empty {
            writefile $raw ""
        }
        truncated {
            binaryraw $raw
            replacetail $raw 12 ""
        }
        garbage {
            binaryraw $raw
            replacetail $raw 8 [string repeat \xff 8]
        }
        cut {
            set lines [split [readfile $raw] \n]
            writefile $raw [join [lrange $lines 0 end-8] \n]
        }
        nodeck {
            file delete [file join $folder run.sp]
        }
        default {
            error "no change $change"
        }
    }
}

# exit status, figures, other lines and complaint of one run of the script
proc oxidescript {folder arguments} {
    set errors [exec mktemp /tmp/aqu-oxide-stderr.XXXXXX]
    try {
        set status [catch {exec python3 bench/oxide.py {*}$arguments 2> $errors} output]
        set complaint [string trim [readfile $errors]]
    } finally {
        file delete $errors
    }
    set output [regsub {\n?child process exited abnormally$} $output ""]

    set figures {}
    set notes {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        } elseif {$line ne ""} {
            lappend notes $line
        }
    }
    return [dict create status $status figures $figures notes $notes error $complaint]
}

proc oxide {deck waves {change ""} args} {
    set folder [oxidefolder $deck $waves]
    try {
        oxidechange $folder $change
        return [oxidescript $folder [list --dir $folder {*}$args]]
    } finally {
        file delete -force $folder
    }
}

# the figure and where it was found
proc oxideworst {run} {
    set figures [dict get $run figures]
    list [dict get $figures oxide_max_v] \
        [lsearch -inline -glob [dict get $run notes] {largest oxide voltage:*}]
}

# status, number of figures and complaint of a run that should fail
proc oxidefailure {deck waves {change ""} args} {
    set run [oxide $deck $waves $change {*}$args]
    list [dict get $run status] [llength [dict get $run figures]] [dict get $run error]
}

# limit of the thin oxide
test oxide-over-limit "gate to drain just past 1.98 V gives a figure above 1.98" -body {
    set value [dict get [oxide nfet over] figures oxide_max_v]
    list [expr {$value > 1.98}] [expr {abs($value - 1.985) < 1e-6}]
} -result {1 1}

test oxide-under-limit "gate to drain just under 1.98 V gives a figure below 1.98" -body {
    set value [dict get [oxide nfet under] figures oxide_max_v]
    list [expr {$value < 1.98}] [expr {abs($value - 1.975) < 1e-6}]
} -result {1 1}

# the largest of two devices and of two pairs
test oxide-order-first "the first device holds the largest" -body {
    oxideworst [oxide two order_a]
} -result {1.900000 {largest oxide voltage: xa (nfet) gate-drain at 1.000 ns}}

test oxide-order-second "the second device holds the largest" -body {
    oxideworst [oxide two order_b]
} -result {1.900000 {largest oxide voltage: xb (nfet) gate-drain at 2.000 ns}}

test oxide-pair-drain "gate to drain above gate to body" -body {
    oxideworst [oxide pfet pair_drain]
} -result {1.600000 {largest oxide voltage: xa (pfet) gate-drain at 1.000 ns}}

test oxide-pair-body "gate to body above gate to drain" -body {
    oxideworst [oxide pfet pair_body]
} -result {1.600000 {largest oxide voltage: xa (pfet) gate-body at 2.000 ns}}

test oxide-negative-gate "gate at -0.6 V, drain at 1.2 V gives 1.8 V" -body {
    set run [oxide nfet negative]
    list {*}[oxideworst $run] [dict get $run figures junction_forward_max_v]
} -result {1.800000 {largest oxide voltage: xa (nfet) gate-drain at 1.000 ns} -0.100000}

# junctions
test oxide-junction-pfet "a pfet drain 0.25 V above its well" -body {
    set run [oxide junction junction]
    list [dict get $run figures junction_forward_max_v] \
        [lsearch -inline -glob [dict get $run notes] {largest junction*}]
} -result {0.250000 {largest junction forward bias: xp (pfet) drain-body at 1.000 ns}}

# hierarchy and instances
test oxide-hierarchy "devices of nested cells, with the largest per instance" -body {
    set run [oxide hierarchy hierarchy]
    list {*}[oxideworst $run] {*}[lsearch -all -inline -glob [dict get $run notes] {instance *}]
} -result [list 1.700000 {largest oxide voltage: x2.x0 (pfet) gate-drain at 2.000 ns} \
    {instance x1: 1.500000 V, x1.xg2.x0 (pfet) gate-drain at 1.000 ns} \
    {instance x2: 1.700000 V, x2.x0 (pfet) gate-drain at 2.000 ns}]

test oxide-instance-one "only the devices under x1" -body {
    set run [oxide hierarchy hierarchy "" --instance x1]
    list {*}[oxideworst $run] [llength [lsearch -all -glob [dict get $run notes] {instance *}]]
} -result {1.500000 {largest oxide voltage: x1.xg2.x0 (pfet) gate-drain at 1.000 ns} 1}

test oxide-instance-case "instance names are not case-sensitive" -body {
    lindex [oxideworst [oxide hierarchy hierarchy "" --instance X2]] 0
} -result 1.700000

test oxide-instance-both "two instances give the largest of both" -body {
    lindex [oxideworst [oxide hierarchy hierarchy "" --instance x1 --instance x2]] 0
} -result 1.700000

# raw formats and run folder
test oxide-binary "ngspice's binary raw file gives the same lines as the ascii one" -body {
    set ascii [oxide hierarchy hierarchy]
    set binary [oxide hierarchy hierarchy binary]
    list [dict get $binary status] \
        [expr {[dict get $binary figures] eq [dict get $ascii figures]}] \
        [expr {[dict get $binary notes] eq [dict get $ascii notes]}]
} -result {0 1 1}

test oxide-signoff-dir "the run folder comes from SIGNOFF_DIR" -body {
    set folder [oxidefolder nfet over]
    set saved [array get ::env SIGNOFF_DIR]
    try {
        set ::env(SIGNOFF_DIR) $folder
        dict get [oxidescript $folder {}] figures oxide_max_v
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved
        file delete -force $folder
    }
} -result 1.985000

test oxide-fails-no-folder "neither --dir nor SIGNOFF_DIR" -body {
    set saved [array get ::env SIGNOFF_DIR]
    try {
        unset -nocomplain ::env(SIGNOFF_DIR)
        set run [oxidescript "" {}]
        list [dict get $run status] [llength [dict get $run figures]] [dict get $run error]
    } finally {
        array set ::env $saved
    }
} -match glob -result {1 0 *no run folder*}

# runs that cannot be measured
foreach {name deck waves change arguments pattern} {
    no-deck          nfet      over      nodeck    {}             {*no deck*run.sp*}
    missing-raw      nfet      ""        ""        {}             {*no raw file*oxide.raw*}
    empty-raw        nfet      over      empty     {}             {*oxide.raw is empty*}
    truncated-binary nfet      over      truncated {}             {*truncated*}
    truncated-ascii  nfet      over      cut       {}             {*truncated*}
    garbled-number   nfet      garbled   ""        {}             {*v(d) is "1.9x5", not a number*}
    garbled-binary   nfet      over      garbage   {}             {*v(s) is nan, not a finite*}
    not-finite       nfet      nan       ""        {}             {*v(g) is "nan", not a finite*}
    absent-node      absent    over      ""        {}             {*no waveform of node q,*}
    missing-include  noinclude over      ""        {}             {*nosuch.spice does not exist*}
    no-devices       nodevices over      ""        {}             {*no MOS device*}
    undefined-cell   undefined over      ""        {}             {*nosuch is not defined*}
    no-instance      hierarchy hierarchy ""        {--instance x9} {*no top-level instance x9*}
    no-mos-instance  hierarchy hierarchy ""        {--instance vb} {*instance vb holds no MOS*}
} {
    test oxide-fails-$name "no figure: $name" \
        -body [list oxidefailure $deck $waves $change {*}$arguments] \
        -match glob -result [list 1 0 $pattern]
}

# the script against ngspice's own measures on a real pfet; the gate
# overshoots through its resistor and the drain couples above the well
test oxide-against-meas "the figures agree with meas to 1 mV" -body {
    set models [file join $aqu::kit libs.tech combined continuous]
    set folder [exec mktemp -d /tmp/aqu-oxide.XXXXXX]
    try {
        set includes [lmap file {
            parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
        } {
            format ".include %s" [file join $models $file.spice]
        }]
        writefile [file join $folder run.sp] [join [list \
            "* oxide against meas" \
            ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1" \
            ".param process_mc_factor=1 mismatch_factor=1" \
            {*}$includes \
            "XP d g s w sky130_fd_pr__pfet_01v8 w=1 l=0.15" \
            "Vg gin 0 pulse(-0.6 1.8 1n 0.2n 0.2n 3n 8n)" \
            "Rg gin g 2k" \
            "Vd dd 0 1.2" \
            "Rd dd d 20k" \
            "Vs s 0 0" \
            "Vw w 0 1.2" \
            ".control" \
            "tran 10p 16n" \
            "write oxide.raw" \
            "let gd = abs(v(g) - v(d))" \
            "let gs = abs(v(g) - v(s))" \
            "let gw = abs(v(g) - v(w))" \
            "let larger = (gd + gs + abs(gd - gs)) / 2" \
            "let worst = (larger + gw + abs(larger - gw)) / 2" \
            "meas tran oxide max worst" \
            "let jd = v(d) - v(w)" \
            "let js = v(s) - v(w)" \
            "let junction = (jd + js + abs(jd - js)) / 2" \
            "meas tran forward max junction" \
            ".endc" \
            ".end"] \n]\n
        writefile [file join $folder .spiceinit] \
            "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
        catch {exec sh -c "cd $folder && ngspice -b run.sp 2>&1"} log
        set run [oxidescript $folder [list --dir $folder]]
    } finally {
        file delete -force $folder
    }
    if {![regexp -line {^oxide\s+=\s+(\S+)\s+at=} $log -> oxide]
        || ![regexp -line {^forward\s+=\s+(\S+)\s+at=} $log -> forward]} {
        return "no measures from ngspice"
    }
    set figures [dict get $run figures]
    list [expr {abs([dict get $figures oxide_max_v] - $oxide) < 1e-3}] \
        [expr {abs([dict get $figures junction_forward_max_v] - $forward) < 1e-3}] \
        [expr {$oxide > 1.8}] [expr {$forward > 0.01}]
} -result {1 1 1 1}
