# the cases are written by tests/cases/junction/make_cases.py
set junctioncases [file join $cases junction]
set junctionnets {--instance xdac --net fbp fbn xp xn}

# a run folder with a case deck as run.sp, its cells, and case currents as junction.raw
proc junctionfolder {deck waves} {
    set folder [exec mktemp -d /tmp/aqu-junction.XXXXXX]
    file copy [file join $::junctioncases $deck.sp] [file join $folder run.sp]
    foreach name {kit dac twomos gatefirst} {
        file copy [file join $::junctioncases $name.spice] $folder
    }
    if {$waves ne ""} {
        file copy [file join $::junctioncases $waves.raw.txt] [file join $folder junction.raw]
    }
    writefile [file join $folder .spiceinit] "set num_threads=1\n"
    return $folder
}

proc junctionchange {folder change} {
    set raw [file join $folder junction.raw]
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
proc junctionscript {arguments} {
    set errors [exec mktemp /tmp/aqu-junction-stderr.XXXXXX]
    try {
        set status [catch {exec python3 bench/junction.py {*}$arguments 2> $errors} output]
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

proc junction {deck waves {change ""} {arguments ""}} {
    if {$arguments eq ""} {
        set arguments $::junctionnets
    }
    set folder [junctionfolder $deck $waves]
    try {
        junctionchange $folder $change
        return [junctionscript [list --dir $folder {*}$arguments]]
    } finally {
        file delete -force $folder
    }
}

# the figure and where it was found
proc junctionworst {run} {
    list [dict get $run figures junction_max_na] \
        [lsearch -inline -glob [dict get $run notes] {largest forward current*}]
}

# status, number of figures and complaint of a run that should fail
proc junctionfailure {deck waves {change ""} {arguments ""}} {
    set run [junction $deck $waves $change $arguments]
    list [dict get $run status] [llength [dict get $run figures]] [dict get $run error]
}

# limit of 10 nA
test junction-over-limit "10.001 nA on FBP gives a figure above 10" -body {
    set value [dict get [junction dac over] figures junction_max_na]
    list [expr {$value > 10}] [expr {abs($value - 10.001) < 1e-6}]
} -result {1 1}

test junction-under-limit "9.999 nA on FBP gives a figure below 10" -body {
    set value [dict get [junction dac under] figures junction_max_na]
    list [expr {$value < 10}] [expr {abs($value - 9.999) < 1e-6}]
} -result {1 1}

# the currents of a net's junctions add up
test junction-sum "6 nA and 5 nA at once on FBP, after 1 nA and 9 nA" -body {
    junctionworst [junction dac sum]
} -result {11.000000 {largest forward current from a net into the bodies: xdac.fbp at 2000.000 ns, 6.000000 nA of it through xdac.x0 (pfet) drain}}

# the largest of two nets, in both orders
test junction-order-first "FBP holds the largest" -body {
    junctionworst [junction dac order_a]
} -result {7.000000 {largest forward current from a net into the bodies: xdac.fbp at 1000.000 ns, 7.000000 nA of it through xdac.x0 (pfet) drain}}

test junction-order-second "FBN holds the largest" -body {
    junctionworst [junction dac order_b]
} -result {7.000000 {largest forward current from a net into the bodies: xdac.fbn at 2000.000 ns, 7.000000 nA of it through xdac.x3 (pfet) drain}}

test junction-order-nets "the largest of each net" -body {
    lsearch -all -inline -glob [dict get [junction dac order_b] notes] {net *}
} -result [list \
    {net xdac.fbn: 7.000000 nA at 2000.000 ns, 7.000000 nA of it through xdac.x3 (pfet) drain} \
    {net xdac.fbp: 5.000000 nA at 1000.000 ns, 5.000000 nA of it through xdac.x0 (pfet) drain} \
    {net xdac.xn: 0.000000 nA at 0.000 ns, 0.000000 nA of it through xdac.x4 (nfet) drain} \
    {net xdac.xp: 0.000000 nA at 0.000 ns, 0.000000 nA of it through xdac.x2 (pfet) drain}]

# terminals, pieces and cells; the devices on FBPX, on the selector and
# outside xdac carry 1 uA each and are not watched
test junction-piece-source "a source on a piece of FBP above a drain on FBP" -body {
    junctionworst [junction dac piece]
} -result {8.000000 {largest forward current from a net into the bodies: xdac.fbp at 3000.000 ns, 8.000000 nA of it through xdac.x1 (nfet) source}}

test junction-nested "a drain on FBN through the port of a nested cell" -body {
    junctionworst [junction dac nested]
} -result {6.000000 {largest forward current from a net into the bodies: xdac.fbn at 2000.000 ns, 6.000000 nA of it through xdac.xs2.x7 (pfet) drain}}

test junction-x-nets "XN above XP" -body {
    junctionworst [junction dac xn]
} -result {4.000000 {largest forward current from a net into the bodies: xdac.xn at 2000.000 ns, 4.000000 nA of it through xdac.x4 (nfet) drain}}

test junction-reverse "every junction reverse-biased gives the smallest leakage, below zero" -body {
    junctionworst [junction dac reverse]
} -result {-0.0005000 {largest forward current from a net into the bodies: xdac.xp at 1000.000 ns, -0.0005000 nA of it through xdac.x2 (pfet) drain}}

test junction-one-net "only the nets asked for" -body {
    junctionworst [junction dac order_a "" {--instance xdac --net fbn}]
} -result {5.000000 {largest forward current from a net into the bodies: xdac.fbn at 2000.000 ns, 5.000000 nA of it through xdac.x3 (pfet) drain}}

# MP and MN are one channel from the nets, VREFN is a rail outside xdac and
# FBPX is two channels away
test junction-neighbours "the midpoints with --neighbours, above FBP" -body {
    set run [junction dac neighbours "" {--instance xdac --neighbours --net fbp fbn xp xn}]
    list {*}[junctionworst $run] [lsearch -all -inline -glob [dict get $run notes] {net xdac.m*}]
} -result [list 50.000000 \
    {largest forward current from a net into the bodies: xdac.mp at 3000.000 ns, 30.000000 nA of it through xdac.x0 (pfet) source} \
    [list {net xdac.mn: 35.000000 nA at 2000.000 ns, 35.000000 nA of it through xdac.xs2.x7 (pfet) source} \
        {net xdac.mp: 50.000000 nA at 3000.000 ns, 30.000000 nA of it through xdac.x0 (pfet) source}]]

test junction-no-neighbours "the same currents without --neighbours" -body {
    lindex [junctionworst [junction dac neighbours]] 0
} -result 4.000000

# the list that the deck sources before its run
test junction-saves "the vectors of every watched junction, for ngspice's save" -body {
    set folder [junctionfolder dac ""]
    try {
        writefile [file join $folder junction.ctl] "stale\n"
        set run [junctionscript [list --dir $folder --saves {*}$::junctionnets]]
        list [dict get $run status] [dict get $run notes] [readfile [file join $folder junction.ctl]]
    } finally {
        file delete -force $folder
    }
} -result [list 0 {{7 junctions in junction.ctl}} [join [list *ng_script .control \
    "set junctions = ( @m.xdac.x0.msky130_fd_pr__pfet_01v8_lvt\[ibd\]\
        @m.xdac.x1.msky130_fd_pr__nfet_01v8\[ibs\] @m.xdac.x2.msky130_fd_pr__pfet_01v8_lvt\[ibd\]\
        @m.xdac.x3.msky130_fd_pr__pfet_01v8_lvt\[ibd\] @m.xdac.x4.msky130_fd_pr__nfet_01v8\[ibd\]\
        @m.xdac.x8.msky130_fd_pr__nfet_01v8\[ibd\]\
        @m.xdac.xs2.x7.msky130_fd_pr__pfet_01v8_lvt\[ibd\] )" .endc ""] \n]]

test junction-saves-neighbours "both sides of each device on the nets, and the far side's others" -body {
    set folder [junctionfolder dac ""]
    try {
        set run [junctionscript [list --dir $folder --saves --instance xdac --neighbours --net fbp fbn xp xn]]
        set text [readfile [file join $folder junction.ctl]]
        list [dict get $run notes] [regexp -all {@m\.} $text] \
            [string match {*@m.xdac.x6.msky130_fd_pr__nfet_01v8?ibs?*} $text] \
            [string match {*x6.msky130_fd_pr__nfet_01v8?ibd?*} $text] \
            [string match {*x8.msky130_fd_pr__nfet_01v8?ibs?*} $text]
    } finally {
        file delete -force $folder
    }
} -result {{{14 junctions in junction.ctl}} 14 1 0 0}

test junction-saves-stale "a failed netlist leaves no list of an earlier run" -body {
    set folder [junctionfolder nokit ""]
    try {
        writefile [file join $folder junction.ctl] "stale\n"
        set run [junctionscript [list --dir $folder --saves {*}$::junctionnets]]
        list [dict get $run status] [file exists [file join $folder junction.ctl]]
    } finally {
        file delete -force $folder
    }
} -result {1 0}

# raw formats and run folder
test junction-binary "ngspice's binary raw file gives the same lines as the ascii one" -body {
    set ascii [junction dac order_a]
    set binary [junction dac order_a binary]
    list [dict get $binary status] \
        [expr {[dict get $binary figures] eq [dict get $ascii figures]}] \
        [expr {[dict get $binary notes] eq [dict get $ascii notes]}]
} -result {0 1 1}

test junction-signoff-dir "the run folder comes from SIGNOFF_DIR" -body {
    set folder [junctionfolder dac over]
    set saved [array get ::env SIGNOFF_DIR]
    try {
        set ::env(SIGNOFF_DIR) $folder
        dict get [junctionscript $::junctionnets] figures junction_max_na
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved
        file delete -force $folder
    }
} -result 10.001000

test junction-fails-no-folder "neither --dir nor SIGNOFF_DIR" -body {
    set saved [array get ::env SIGNOFF_DIR]
    try {
        unset -nocomplain ::env(SIGNOFF_DIR)
        set run [junctionscript $::junctionnets]
        list [dict get $run status] [llength [dict get $run figures]] [dict get $run error]
    } finally {
        array set ::env $saved
    }
} -match glob -result {1 0 *no run folder*}

# runs that cannot be measured
foreach {name deck waves change arguments pattern} {
    no-deck          dac       over    nodeck    {}  {*no deck*run.sp*}
    missing-raw      dac       ""      ""        {}  {*no raw file*"write junction.raw"*}
    empty-raw        dac       over    empty     {}  {*junction.raw is empty*}
    truncated-binary dac       over    truncated {}  {*truncated*}
    truncated-ascii  dac       over    cut       {}  {*truncated*}
    garbage-binary   dac       over    garbage   {}  {*is nan, not a finite*}
    garbled-number   dac       garbled ""        {}  {*is "3.0x-9", not a number*}
    not-finite       dac       nan     ""        {}  {*is "nan", not a finite*}
    implausible      dac       huge    ""        {}  {*is 5.0 A, not a plausible*}
    missing-vector   dac       missing ""        {}  {*no vector @m.xdac.x4.msky130_fd_pr__nfet_01v8?ibd?, the drain of xdac.x4*}
    no-kit           nokit     over    ""        {}  {*sky130_fd_pr__pfet_01v8_lvt is not defined*}
    undefined-cell   nodac     over    ""        {}  {*subcircuit dac is not defined*}
    unended          unended   over    ""        {}  {*.subckt extra has no .ends*}
    two-mos          twomos    over    ""        {}  {*holds 2 MOS elements*}
    gate-first       gatefirst over    ""        {}  {*is not the drain or source of its MOS*}
    no-devices       nodevices over    ""        {}  {*instance xdac holds no MOS*}
    no-instance      dac       over    ""        {--instance x9 --net fbp}  {*no top-level instance x9*}
    no-junction      dac       over    ""        {--instance xdac --net fbq} {*no source or drain on net xdac.fbq*}
    no-instance-near dac       over    ""        {--neighbours --net fbp}    {*--neighbours needs --instance*}
    not-a-piece      dac       over    ""        {--instance xdac --net fb}  {*no source or drain on net xdac.fb *}
} {
    test junction-fails-$name "no figure: $name" \
        -body [list junctionfailure $deck $waves $change $arguments] \
        -match glob -result [list 1 0 $pattern]
}

# the script against the current that ngspice gives the well and the
# substrate, on a kit pfet and nfet whose drains are forced 0.6 V forward
# at different times; the sources have sources of their own, as the channels
# leak a few nA, and the currents are read where the drains are held, as the
# junction capacitances carry current on the edges
test junction-against-ngspice "the figures agree with the well and substrate currents to 1 %" -body {
    set folder [exec mktemp -d /tmp/aqu-junction.XXXXXX]
    try {
        writefile [file join $folder run.sp] [join [list \
            "* junction against ngspice" \
            ".lib [file join $aqu::kit libs.tech combined sky130.lib.spice] tt" \
            "XP d d ps w sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=1 as=1 pd=4 ps=4" \
            "XN dn dn ns b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=4 ps=4" \
            "Vd d 0 pwl(0 1.2 1u 1.2 1.1u 1.8 2u 1.8 2.1u 1.2)" \
            "Vdn dn 0 pwl(0 0 3u 0 3.1u -0.6 4u -0.6 4.1u 0)" \
            "Vps ps 0 1.2" \
            "Vw w 0 1.2" \
            "Vns ns 0 0" \
            "Vb b 0 0" \
            ".tran 10n 6u" \
            ".control" \
            "shell python3 [pwd]/bench/junction.py --dir . --saves --net d dn" \
            "source junction.ctl" \
            "save \$junctions i(vw) i(vb)" \
            "run" \
            "write junction.raw" \
            "meas tran well find i(vw) at=1.9u" \
            "meas tran substrate find i(vb) at=3.9u" \
            ".endc" \
            ".end"] \n]\n
        writefile [file join $folder .spiceinit] \
            "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
        catch {exec sh -c "cd $folder && ngspice -b run.sp 2>&1"} log
        set run [junctionscript [list --dir $folder --net d dn]]
    } finally {
        file delete -force $folder
    }
    if {![regexp -line {^well\s+=\s+(\S+)} $log -> well]
        || ![regexp -line {^substrate\s+=\s+(\S+)} $log -> substrate]} {
        return "no measures from ngspice"
    }
    set notes [dict get $run notes]
    regexp {net d: (\S+) nA .* through xp \(pfet\) drain} [lsearch -inline $notes {net d:*}] -> pfet
    regexp {net dn: (\S+) nA .* through xn \(nfet\) drain} [lsearch -inline $notes {net dn:*}] -> nfet
    set largest [dict get $run figures junction_max_na]
    list [expr {abs($pfet / (1e9 * $well) - 1) < 0.01}] \
        [expr {abs($nfet / (-1e9 * $substrate) - 1) < 0.01}] \
        [expr {$largest == max($pfet, $nfet)}] [expr {$pfet > 1 && $nfet > 1}]
} -result {1 1 1 1}
