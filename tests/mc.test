# bench/sim.py and bench/mc.py on refused arguments and on the sample
# outputs of tests/cases/mc; no signoff run

proc runpython {script args} {
    set status [catch {exec python3 $script {*}$args 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

# a refused call: its status and message, and what is left of the earlier
# results in its folder
proc refused {script args} {
    set folder [exec mktemp -d /tmp/aqu-mc.XXXXXX]
    try {
        file mkdir $folder/tt
        foreach name {tt/table.md samples.csv beta.png} {
            writefile $folder/$name "earlier\n"
        }
        lassign [runpython $script {*}[string map [list @ $folder] $args]] status output
        set left [lsort [glob -nocomplain -tails -directory $folder * */*]]
        set kept [lmap name {tt/table.md samples.csv beta.png} {
            expr {[file exists $folder/$name] && [readfile $folder/$name] eq "earlier\n"}
        }]
    } finally {
        file delete -force $folder
    }
    return [list $status $output $left $kept]
}

set earlier {{beta.png samples.csv tt tt/table.md} {1 1 1}}

test mc-refused-count "a number of samples that is not a whole number of at least 2" -body {
    lmap count {0 -3 2.5 abc {} 1 { }} {
        lassign [refused bench/mc.py run $count --folder @] status output left kept
        list $status [string match "mc: the number of samples \"*\" is not a whole number of at least 2" $output] \
            $left $kept
    }
} -result [lrepeat 7 [list 1 1 {*}$earlier]]

test mc-refused-jobs "a number of jobs that is not a whole number" -body {
    lassign [refused bench/mc.py run 4 --jobs 0 --folder @] status output left kept
    list $status [string match {mc: the number of jobs "0" is not*} $output] $left $kept
} -result [list 1 1 {*}$earlier]

test sim-refused-process "a process that is not in the corner table, or none" -body {
    lmap process {nokit {} { } tt,ss TT} {
        lassign [refused bench/sim.py $process --folder @] status output left kept
        list $status [regexp {^sim: no (corner of process "[^"]*"|process given)[^\n]*tt, ss, ff, sf, fs$} $output] \
            $left $kept
    }
} -result [lrepeat 5 [list 1 1 {*}$earlier]]

test sim-refused-jobs "a number of jobs that is not a whole number" -body {
    lmap jobs {0 -1 1.5 x {}} {
        lassign [refused bench/sim.py tt --jobs $jobs --folder @] status output left kept
        list $status [string match {sim: the number of jobs "*" is not a whole number of at least 1} $output] \
            $left $kept
    }
} -result [lrepeat 5 [list 1 1 {*}$earlier]]

# bench/sim.py on the output of a finished signoff sim in tests/fixtures/mc/sim;
# the run at ss is the run at tt with each bench's line given for ss_cold
# and ss_hot
proc simread {process change} {
    set folder [exec mktemp -d /tmp/aqu-mc.XXXXXX]
    try {
        file copy [file join $::fixtures mc sim tt] $folder/$process
        set log $folder/$process/signoff.log
        if {$process eq "ss"} {
            writefile $log [regsub -all -line {^(\w+) tt: (.*)$} [readfile $log] "\\1 ss_cold: \\2\n\\1 ss_hot: \\2"]
        }
        eval $change
        lassign [runpython bench/sim.py $process --folder $folder --read] status output
    } finally {
        file delete -force $folder
    }
    return [list $status [string match {*| Row | Limit |*} $output] \
        [lindex [regexp -inline -line {^sim: .*$} $output] 0]]
}

proc setrow {log row status} {
    writefile $log [regsub -line "^row $row, \[^:\]+:" [readfile $log] "row $row, $status:"]
}

test sim-read "every bench ran at each corner" -body {
    list [simread tt {}] [simread ss {}]
} -result {{0 1 {}} {0 1 {}}}

test sim-run-failed "a run that stopped on an error" -body {
    simread tt {
        writefile $log [string map {{tgate_off tt: q=} {tgate_off tt: ngspice: Error: unknown parameter, q=}} \
            [readfile $log]]
    }
} -result {1 1 {sim: 1 failed: tgate_off tt: ngspice: Error: unknown parameter, q=-7.9916e-20..-2.3903e-20, s2_off_leak_pct=4.1911e-06..1.4012e-05}}

test sim-run-missing "a bench without its line at one corner" -body {
    simread ss {writefile $log [regsub -line {^trim ss_hot: .*\n} [readfile $log] ""]}
} -result {1 1 {sim: 1 failed: trim did not run at ss_hot}}

# string_hand is held at tt alone; the table shows a missed row, and signoff
# judges it
test sim-row-missed "a missed row stays in the table and does not stop the command" -body {
    list [simread tt {setrow $log s2_isolation missed}] [simread ss {setrow $log string_hand missed}]
} -result {{0 1 {}} {0 1 {}}}

test sim-output-broken "no log, no rows, a row of another configuration, no table, a table that is not one" -body {
    list [simread tt {file delete $log}] \
        [simread tt {writefile $log [regsub -all -line {^row .*\n} [readfile $log] ""]}] \
        [simread tt {writefile $log "row nokit_gain, met: 1\n[readfile $log]"}] \
        [simread tt {file delete [file dirname $log]/spec/table.md}] \
        [simread tt {writefile [file dirname $log]/spec/table.md "Row, Limit\n"}]
} -match glob -result {{1 0 {sim: log of signoff sim */tt/signoff.log: No such file*}} {1 0 {sim: signoff sim judged no row: Not a sign-off.*}} {1 0 {sim: signoff sim judged a row nokit_gain that signoff/lpscdac.toml does not hold}} {1 0 {sim: table */tt/spec/table.md: No such file*}} {1 0 {sim: */tt/spec/table.md holds no table of rows}}}

# the Makefile checks the arguments before it builds anything
test make-refused "make sim and make mc with a wrong argument build and run nothing" -body {
    set before [glob -nocomplain build/sim/* build/mc/*]
    set first [catch {exec make -s sim CORNER=nokit 2>@1} one]
    set second [catch {exec make -s mc N=2.5 2>@1} two]
    set third [catch {exec make -s mc 2>@1} three]
    list $first [regexp {sim: no corner of process "nokit"} $one] \
        $second [regexp {mc: the number of samples "2.5"} $two] \
        $third [regexp {mc: the number of samples ""} $three] \
        [expr {[glob -nocomplain build/sim/* build/mc/*] eq $before}]
} -result {1 1 1 1 1 1 1}

# statistics of tests/cases/mc/three: beta p 0.0908, 0.0910 and 0.0912, beta n
# 0.0907, 0.0908 and 0.0909, so the means are 0.0910 and 0.0908, sigma is 2e-4
# and 1e-4, and the differences 1e-4, 2e-4 and 3e-4 give 2e-4 and 1e-4

proc mcread {case args} {
    set folder [exec mktemp -d /tmp/aqu-mc.XXXXXX]
    try {
        lassign [runpython bench/mc.py read [file join $::cases mc $case] 3 --folder $folder/out {*}$args] \
            status output
        set files [lsort [glob -nocomplain -tails -directory $folder/out *]]
        set csv [expr {[file exists $folder/out/samples.csv] ? [readfile $folder/out/samples.csv] : ""}]
    } finally {
        file delete -force $folder
    }
    return [list $status $output $files $csv]
}

# mean, sigma and 3 sigma of one line of the printed table
proc printed {output label} {
    if {![regexp -line "^[string map {( \\( ) \\) + \\+} $label] +(\\S+) +(\\S+) +(\\S+)$" $output -> mean sigma three]} {
        return "no line $label"
    }
    return [list $mean $sigma $three]
}

proc near {values goals tolerance} {
    foreach value $values goal $goals {
        if {![string is double -strict $value] || abs($value - $goal) > $tolerance * max(abs($goal), 1e-12)} {
            return "$values against $goals"
        }
    }
    return ok
}

test mc-statistics "mean, sigma and 3 sigma of three samples against the hand values" -body {
    lassign [mcread three] status output files
    set mismatch [list [expr {100 * 0.0001 / 0.09075}] [expr {100 * 0.0002 / 0.0909}] [expr {100 * 0.0003 / 0.09105}]]
    set mean [expr {([lindex $mismatch 0] + [lindex $mismatch 1] + [lindex $mismatch 2]) / 3}]
    set sigma [expr {sqrt((([lindex $mismatch 0] - $mean) ** 2 + ([lindex $mismatch 1] - $mean) ** 2 +
        ([lindex $mismatch 2] - $mean) ** 2) / 2)}]
    list $status $files [near [printed $output {beta p}] {0.0910 2e-4 6e-4} 1e-6] \
        [near [printed $output {beta n}] {0.0908 1e-4 3e-4} 1e-6] \
        [near [printed $output {beta p - beta n}] {2e-4 1e-4 3e-4} 1e-4] \
        [near [printed $output {mismatch (%)}] [list $mean $sigma [expr {3 * $sigma}]] 1e-3] \
        [regexp -line {^3 samples of the share bench at tt, seeds 1 to 3$} $output]
} -result {0 {beta.png samples.csv} ok ok ok ok 1}

test mc-csv "the CSV holds the seed, beta of each half and the mismatch of every sample" -body {
    lindex [mcread three] 3
} -result {seed,beta_p,beta_n,beta_mismatch_pct
1,0.0908,0.0907,0.110193
2,0.091,0.0908,0.220022
3,0.0912,0.0909,0.329489
}

# the end of mean -/+ 3 sigma further from zero: mean + 3 sigma when beta p
# is the larger, mean - 3 sigma when the halves are swapped
test mc-worst-orders "the end further from zero in both orders" -body {
    lassign [mcread three] - first
    lassign [mcread mirrored] - second
    set pattern {(?n)^mismatch, mean and 3 sigma at the end further from zero: (\S+) %$}
    regexp $pattern $first -> one
    regexp $pattern $second -> two
    list $one $two [printed $second {beta p - beta n}]
} -result {0.5488 -0.5488 {-0.0002 0.0001 0.0003}}

# damaged sample outputs, each in a copy of the case

proc mcdamaged {change} {
    set folder [exec mktemp -d /tmp/aqu-mc.XXXXXX]
    try {
        file copy [file join $::cases mc three] $folder/runs
        set sample $folder/runs/spec/share/tt_sample_2
        eval $change
        file mkdir $folder/kept
        writefile $folder/kept/samples.csv "earlier\n"
        lassign [runpython bench/mc.py read $folder/runs 3 --folder $folder/out] status output
        lassign [runpython bench/mc.py read $folder/runs 3 --folder $folder/kept] status2
        set left [list [file exists $folder/out] [lsort [glob -nocomplain -tails -directory $folder/kept *]] \
            [readfile $folder/kept/samples.csv]]
    } finally {
        file delete -force $folder
    }
    return [list $status $status2 $output {*}$left]
}

proc mcfails {change pattern} {
    lassign [mcdamaged $change] status status2 output out kept earlier
    list $status $status2 [string match $pattern $output] [string match {*beta p *} $output] $out $kept $earlier
}

set untouched {1 1 1 0 0 samples.csv {earlier
}}

test mc-missing-log "a sample without its output" -body {
    mcfails {file delete $sample/command.log} {mc: sample output */tt_sample_2/command.log: No such file*}
} -result $untouched

test mc-missing-sample "a sample without its folder" -body {
    mcfails {file delete -force $sample} {mc: 1 of 3 samples have no folder in *: 2}
} -result $untouched

test mc-extra-sample "a sample folder past the count" -body {
    mcfails {file copy $sample [file dirname $sample]/tt_sample_4} {mc: * holds 4 sample folders, and 3 are expected}
} -result $untouched

test mc-truncated-line "an output cut within a line" -body {
    mcfails {
        set text [readfile $sample/command.log]
        writefile $sample/command.log [string range $text 0 [expr {[string first "beta = 0.0908" $text] + 9}]]
    } {mc: */tt_sample_2/command.log ends within a line, so it was cut short}
} -result $untouched

test mc-truncated-lines "an output that stops after the first half" -body {
    mcfails {
        set lines [split [readfile $sample/command.log] \n]
        writefile $sample/command.log [join [lrange $lines 0 2] \n]\n
    } {mc: */tt_sample_2/command.log holds 1 lines "beta = number", and 2 are expected}
} -result $untouched

test mc-empty-log "an empty output" -body {
    mcfails {writefile $sample/command.log ""} {mc: */tt_sample_2/command.log ends within a line*}
} -result $untouched

test mc-garbled-number "a word for a number" -body {
    mcfails {
        writefile $sample/command.log [string map {{beta = 0.0908} {beta = 0.09o8}} [readfile $sample/command.log]]
    } {mc: */tt_sample_2/command.log line 4: "beta = 0.09o8" is not a number}
} -result $untouched

test mc-failed-sample "a sample whose bench stopped on an error" -body {
    mcfails {writefile $sample/command.log "mismatch sample 2: one copy\nshare: ngspice failed in .: exit status 1\n"} \
        {mc: */tt_sample_2/command.log line 2: share: ngspice failed*}
} -result $untouched

test mc-halves-swapped "betas that do not give the printed mismatch" -body {
    mcfails {
        set text [readfile $sample/command.log]
        writefile $sample/command.log [string map {{beta = 0.091} {beta = 0.0908} {beta = 0.0908} {beta = 0.091}} $text]
    } {mc: */tt_sample_2/command.log: beta_mismatch_pct 0.220022 does not follow from beta 0.0908 and 0.091*}
} -result $untouched

test mc-seed-other "an output of another seed than its header" -body {
    mcfails {
        writefile $sample/header.spice [string map {seed=2 seed=5} [readfile $sample/header.spice]]
    } {mc: */tt_sample_2/command.log is not the output of the sample of seed 5}
} -result $untouched

test mc-seed-missing "a header without a seed" -body {
    mcfails {writefile $sample/header.spice "* tt sample 2\n"} {mc: */tt_sample_2/header.spice sets 0 seeds*}
} -result $untouched

# the PNG read back by its own rules: signature, chunks with their CRC, IHDR,
# and IDAT that inflates to one filter byte and 3 bytes a pixel for each row
proc pngcheck {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n"} {
        return "no PNG signature"
    }
    set at 8
    set kinds {}
    set idat ""
    while {$at < [string length $data]} {
        if {[binary scan $data @${at}Iua4 length kind] != 2} {
            return "chunk cut short at $at"
        }
        set body [string range $data [expr {$at + 8}] [expr {$at + 7 + $length}]]
        binary scan $data @[expr {$at + 8 + $length}]Iu crc
        if {[string length $body] != $length || $crc != [zlib crc32 $kind$body]} {
            return "chunk $kind at $at: bad length or CRC"
        }
        lappend kinds $kind
        if {$kind eq "IHDR"} {
            binary scan $body IuIucccc width height depth colour compression filter
        } elseif {$kind eq "IDAT"} {
            append idat $body
        }
        incr at [expr {12 + $length}]
    }
    set pixels [zlib decompress $idat]
    return [list [lindex $kinds 0] [lindex $kinds end] $width $height $depth $colour \
        [expr {[string length $pixels] == $height * (1 + 3 * $width)}]]
}

test mc-png "the histograms are a valid PNG of three panels" -body {
    set folder [exec mktemp -d /tmp/aqu-mc.XXXXXX]
    try {
        lassign [runpython bench/mc.py read [file join $::cases mc three] 3 --folder $folder] status
        set found [pngcheck $folder/beta.png]
    } finally {
        file delete -force $folder
    }
    list $status $found
} -result {0 {IHDR IEND 720 600 8 2 1}}

# The kit's mismatch model draws a MIM unit's value as ngspice reads the
# instance, so two copies of the DAC in one run would not be alike. One copy
# keeps its draw across reset, which is why a mismatch sample of the share
# bench runs the bit kept and flipped on one copy in turn, not on two copies.
proc mimpair {switch seed} {
    set models [file join $aqu::kit libs.tech combined continuous]
    set folder [exec mktemp -d /tmp/aqu-mc.XXXXXX]
    try {
        writefile $folder/mim.sp [string map [list @MODELS@ $models @SWITCH@ $switch @SEED@ $seed] \
            [readfile [file join $::cases mc mim_pair.spice]]]
        set status [catch {exec sh -c "cd $folder && ngspice -b mim.sp 2>&1"} output]
    } finally {
        file delete -force $folder
    }
    set values {}
    foreach name {first second again} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value] || ![string is double -strict $value]} {
            return "no $name in the output of ngspice"
        }
        lappend values $value
    }
    return $values
}

test mim-mismatch-copies "two MIM units differ under mismatch, one keeps its value across reset" -body {
    lassign [mimpair 1 7] first second again
    lassign [mimpair 0 7] plain1 plain2 plain3
    list [expr {abs($first / $second - 1) > 1e-6}] [expr {abs($again / $first - 1) < 1e-12}] \
        [expr {abs($first / 1e-12 - 1) < 0.01}] [expr {$plain1 == $plain2 && $plain2 == $plain3}]
} -result {1 1 1 1}
