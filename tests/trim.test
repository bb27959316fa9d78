proc trimpython {args} {
    set status [catch {exec python3 bench/trim.py {*}$args 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

# a folder of calibrations, as make trim leaves it
proc trimcase {args} {
    set folder [exec mktemp -d /tmp/aqu-trim.XXXXXX]
    exec python3 [file join $::cases trim make_cases.py] $folder {*}$args
    return $folder
}

proc trimread {args} {
    set folder [trimcase {*}$args]
    try {
        lassign [trimpython read --folder $folder] status output
        set csv [expr {[file exists $folder/table.csv] ? [readfile $folder/table.csv] : ""}]
    } finally {
        file delete -force $folder
    }
    return [list $status $output $csv]
}

proc trimline {output pattern} {
    return [lindex [regexp -inline -line $pattern $output] 0]
}

# the lines of the study after its table
proc trimstudy {output} {
    set from [string first "\ntau moves by" $output]
    set to [string first "\ntable in " $output]
    return [string range $output [expr {$from + 1}] [expr {$to - 1}]]
}

# a refused call: its status and message, and what is left of the earlier
# results in its folder
proc trimrefused {args} {
    set folder [exec mktemp -d /tmp/aqu-trim.XXXXXX]
    try {
        file mkdir $folder/signoff $folder/extremes
        foreach name {table.csv signoff/signoff.log extremes/signoff.log} {
            writefile $folder/$name "earlier\n"
        }
        lassign [trimpython {*}$args --folder $folder] status output
        set left [lsort [glob -nocomplain -tails -directory $folder * */*]]
        set kept [lmap name {table.csv signoff/signoff.log extremes/signoff.log} {
            expr {[file exists $folder/$name] && [readfile $folder/$name] eq "earlier\n"}
        }]
    } finally {
        file delete -force $folder
    }
    return [list $status $output $left $kept]
}

set trimearlier {{extremes extremes/signoff.log signoff signoff/signoff.log table.csv} {1 1 1}}

test trim-refused-jobs "a number of jobs that is not a whole number of at least 1" -body {
    lmap jobs {0 -1 1.5 x {} { }} {
        lassign [trimrefused run --jobs $jobs] status output left kept
        list $status [string match "trim: the number of jobs \"*\" is not a whole number of at least 1" $output] \
            $left $kept
    }
} -result [lrepeat 6 [list 1 1 {*}$trimearlier]]

test trim-refused-config "a missing configuration, and configurations in each other's place" -body {
    lmap arguments [list {--spec tests/cases/trim/nokit.toml} {--extremes signoff/lpscdac.toml} \
            {--spec signoff/lpscdac_extremes.toml --extremes signoff/lpscdac_extremes.toml}] {
        lassign [trimrefused run --jobs 2 {*}$arguments] status output left kept
        list $status $output $left $kept
    }
} -match glob -result [list \
    [list 1 {trim: config tests/cases/trim/nokit.toml: No such file*} {*}$trimearlier] \
    [list 1 {trim: signoff/lpscdac.toml needs one typical corner and at least one with res and cap low or high, and has 1 and 0} \
        {*}$trimearlier] \
    [list 1 {trim: signoff/lpscdac_extremes.toml has no row tau_trimmed with a min and a max} {*}$trimearlier]]

# the Makefile checks the arguments before it builds or runs anything
test make-trim-refused "make trim with a wrong or a foreign argument builds and runs nothing" -body {
    set before [lsort [glob -nocomplain build/trim/* build/trim/*/*]]
    set built [file mtime build/bench/trim.spice]
    set results [lmap arguments {J=0 J=2.5 CORNER=ss N=4} {
        set status [catch {exec make -s trim $arguments 2>@1} output]
        list $status [lindex [split $output \n] 0]
    }]
    list {*}$results [expr {[lsort [glob -nocomplain build/trim/* build/trim/*/*]] eq $before}] \
        [expr {[file mtime build/bench/trim.spice] == $built}]
} -result [list \
    {1 {trim: the number of jobs "0" is not a whole number of at least 1}} \
    {1 {trim: the number of jobs "2.5" is not a whole number of at least 1}} \
    {1 {trim: make trim runs every corner of its configurations without samples, so it takes no CORNER or N}} \
    {1 {trim: make trim runs every corner of its configurations without samples, so it takes no CORNER or N}} 1 1]

test trim-cases-current "the committed case is what make_cases.py writes" -body {
    set folder [trimcase]
    try {
        set files [lsort [glob -tails -directory $folder */spec/*/*/command.log]]
        set committed [lsort [glob -tails -directory [file join $::cases trim base] */spec/*/*/command.log]]
        set differ [lmap name $files {
            if {[readfile $folder/$name] eq [readfile [file join $::cases trim base $name]]} continue
            set name
        }]
    } finally {
        file delete -force $folder
    }
    list [llength $files] [expr {$files eq $committed}] $differ
} -result {20 1 {}}

test trim-table "every calibration in the table and the CSV" -body {
    lassign [trimread] status output csv
    set rows [regexp -all -line {^\w+ +(trim|scaled|reference|extreme) +[0-9]} $output]
    list $status $rows \
        [trimline $output {^tt +trim .*$}] \
        [trimline $output {^fs_hot +scaled .*$}] \
        [trimline $output {^tt +reference .*$}] \
        [trimline $output {^rc_low_hot +extreme .*$}] \
        [lindex [split $csv \n] 0] [llength [split [string trim $csv] \n]] \
        [lsearch -inline [split $csv \n] extreme,rc_high_cold,*]
} -result {0 20 {tt            trim          1.65560   1.66057   1.05560   1.05907    10   1.25560   1.25957   0.60897   0.61089     3} {fs_hot        scaled        1.31559   1.30478   0.84759   0.83528     1   1.28439   1.27348   0.62293   0.61764     3} {tt            reference     1.65000   1.66000   1.05000   1.06000    10   1.25000   1.26000   0.60625   0.61110     3} {rc_low_hot    extreme       1.00760   0.95960   0.64760   0.56960     0   1.00760   0.95960   0.48869   0.46541     2} kind,corner,tau_code0_p_us,tau_code0_n_us,tau_code15_p_us,tau_code15_n_us,code,tau_p_us,tau_n_us,pole_p_us,pole_n_us,runs 21 extreme,rc_high_cold,2.4716,2.4496,1.5716,1.5196,15,1.5716,1.5196,0.762226,0.737006,2}

# the study of tests/cases/trim/base by hand, with the target at 1.2716 us.
# tt: tau 1.65 and 1.66 us at code 0, 1.05 and 1.06 us at code 15.
# rc_high_cold: FBP 2.4716 and 1.5716 us, a step of 0.9/15 = 0.060 us, so the
# target lies 1.2/0.06 = 20 codes from code 0; FBN 2.4496 and 1.5196 us, a
# step of 0.062 us and 19 codes. rc_low_hot: FBP 1.0076 and 0.6476 us, a step
# of 0.024 us and -0.264/0.024 = -11 codes; FBN 0.9596 and 0.5696 us, a step
# of 0.026 us and -12 codes. against tt the factors run from 0.5696/1.06 =
# 0.5374 to 2.4716/1.65 = 1.4979. row 2's margins are 1 - 1.5716/1.2716 =
# -23.592 % and 1 - 1.5196/1.2716 = -19.503 % at rc_high_cold, 1.0076/1.2716
# - 1 = -20.761 % and 0.9596/1.2716 - 1 = -24.536 % at rc_low_hot. the codes
# run from -12 to 20, 32 steps, which 5 bits (31 steps) miss and 6 bits (63)
# cover. row 1 allows min(1.2716 - 1.2350, 1.3081 - 1.2716) = 0.0365 us,
# 2.870 % of the target, for half a step, and the largest step, 0.062 us,
# gives 0.031 us, 2.438 %. 15 steps over 32 codes are 32/15 = 2.133 present
# steps, 2.133 x 2.438 = 5.201 %, and the window allows 0.073/0.062 = 1.177
test trim-study-hand "the study of the committed case against the hand calculation" -body {
    lassign [trimread] status output
    list $status [split [trimstudy $output] \n]
} -result {0 {{tau moves by 0.5374 to 1.4979 against tt} {rc_high_cold: the span of codes 0 to 15 does not cover the target of 1.2716 us, row 2 margin -23.592 % in the worse half} {rc_low_hot: the span of codes 0 to 15 does not cover the target of 1.2716 us, row 2 margin -24.536 % in the worse half} {the target needs codes -12.00 to 20.00 at the extremes, 32.00 present steps} {at the present step: 6 bits (63 steps) cover them with quantization up to 2.438 %, inside the 2.870 % that row 1 allows} {at 15 steps: no step covers them inside row 1's window; covering needs 2.133 times the present step, with quantization up to 5.201 %, and the window allows at most 1.177 times}}}

test trim-study-rows "factors, margins, steps and codes of each half at each extreme" -body {
    lassign [trimread] status output
    list [trimline $output {^rc_high_cold +[0-9].*$}] [trimline $output {^rc_low_hot +[0-9].*$}]
} -result {{rc_high_cold      1.4979    1.4757    1.4968    1.4336   -23.592   -19.503     4.718     4.876     20.00     19.00} {rc_low_hot        0.6107    0.5781    0.6168    0.5374   -20.761   -24.536     1.887     2.045    -11.00    -12.00}}

# in the committed case the greatest factor, the worse margin at
# rc_high_cold and the greatest code are FBP's, and the least factor, the
# worse margin at rc_low_hot, the largest step and the least code FBN's;
# mirrored, each comes from the other half and the study must not change
test trim-picks-halves "each least, greatest and worse pick with the halves in both orders" -body {
    lassign [trimread] - first
    lassign [trimread --mirror] status second
    list $status [expr {[trimstudy $first] eq [trimstudy $second]}] \
        [trimline $second {^rc_high_cold +[0-9].*$}] [trimline $second {^tt +reference .*$}]
} -result {0 1 {rc_high_cold      1.4757    1.4979    1.4336    1.4968   -19.503   -23.592     4.876     4.718     19.00     20.00} {tt            reference     1.66000   1.65000   1.06000   1.05000    10   1.26000   1.25000   0.61110   0.60625     3}}

# the picks across the extremes: the largest step at rc_low_hot, the least
# code at rc_high_cold and the greatest at rc_low_hot
test trim-picks-corners "each pick from the other extreme" -body {
    lassign [trimread extremes/trim_scaled/rc_low_hot:step_n=0.065 extremes/trim_scaled/rc_high_cold:code_p=-13 \
        extremes/trim_scaled/rc_low_hot:code_n=21] status output
    list $status [trimline $output {^the target needs .*$}] [trimline $output {^at the present step: .*$}]
} -result {0 {the target needs codes -13.00 to 21.00 at the extremes, 34.00 present steps} {at the present step: 6 bits (63 steps) cover them with quantization up to 2.556 %, inside the 2.870 % that row 1 allows}}

# codes from 20 to -10.99 are 30.99 steps, which 5 bits hold; to -11.01 they
# are 31.01, which need 6
test trim-bits-limit "the count of bits on both sides of 31 steps" -body {
    lmap code {-10.99 -11.01} {
        lassign [trimread extremes/trim_scaled/rc_high_cold:code_n=19 extremes/trim_scaled/rc_low_hot:code_p=-10.98 \
            extremes/trim_scaled/rc_low_hot:code_n=$code] status output
        list $status [trimline $output {^the target needs .*$}] [regexp -inline {\d+ bits \(\d+ steps\)} $output]
    }
} -result {{0 {the target needs codes -10.99 to 20.00 at the extremes, 30.99 present steps} {{5 bits (31 steps)}}} {0 {the target needs codes -11.01 to 20.00 at the extremes, 31.01 present steps} {{6 bits (63 steps)}}}}

# half of a step of 0.0729 us is 0.03645 us, inside the 0.0365 us that row 1
# allows, and half of 0.0731 us is 0.03655 us, outside
test trim-step-limit "the present step on both sides of row 1's window" -body {
    lmap step {0.0729 0.0731} {
        lassign [trimread extremes/trim_scaled/rc_high_cold:step_p=$step] status output
        list $status [trimline $output {^at the present step: .*$}]
    }
} -result {{0 {at the present step: 6 bits (63 steps) cover them with quantization up to 2.866 %, inside the 2.870 % that row 1 allows}} {0 {at the present step: no count of bits keeps the quantization inside the 2.870 % that row 1 allows; 6 bits (63 steps) cover them with quantization up to 2.874 %}}}

# codes -0.5 to 15.5 are 16 steps, 16/15 = 1.0667 present steps at 15 steps;
# row 1 allows 0.073/0.0684 = 1.0673 times a largest step of 0.0684 us and
# 0.073/0.0685 = 1.0657 times one of 0.0685 us
test trim-spacing-limit "the spacing at 15 steps on both sides of row 1's window" -body {
    set narrow [list extremes/trim_scaled/rc_high_cold:code_p=15.5 extremes/trim_scaled/rc_high_cold:code_n=15.4 \
        extremes/trim_scaled/rc_low_hot:code_p=-0.5 extremes/trim_scaled/rc_low_hot:code_n=-0.4]
    lmap step {0.0684 0.0685} {
        lassign [trimread {*}$narrow extremes/trim_scaled/rc_high_cold:step_p=$step] status output
        list $status [trimline $output {^at 15 steps: .*$}]
    }
} -result {{0 {at 15 steps: a step of 1.067 times the present one covers them with quantization up to 2.869 %, inside the 2.870 % that row 1 allows}} {0 {at 15 steps: no step covers them inside row 1's window; covering needs 1.067 times the present step, with quantization up to 2.873 %, and the window allows at most 1.066 times}}}

# damaged outputs, each in a copy of the committed case; an earlier table
# must be left as it was

proc trimdamaged {change pattern} {
    set folder [trimcase]
    try {
        set runs $folder
        writefile $folder/table.csv "earlier\n"
        eval $change
        lassign [trimpython read --folder $folder] status output
        set table [readfile $folder/table.csv]
    } finally {
        file delete -force $folder
    }
    list $status [string match $pattern $output] [string match {*tau moves*} $output] $table
}

proc trimedit {path from to} {
    set text [readfile $path]
    set at [string first $from $text]
    if {$at < 0} {
        error "no '$from' in $path"
    }
    writefile $path [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

set trimuntouched {1 1 0 {earlier
}}

test trim-missing-corner "a corner without its folder" -body {
    trimdamaged {file delete -force $runs/signoff/spec/trim_scaled/sf_hot} \
        {trim: trim_scaled did not run at sf_hot: no folder in */signoff/spec/trim_scaled}
} -result $trimuntouched

test trim-missing-reference "the study without its run at tt" -body {
    trimdamaged {file delete -force $runs/extremes/spec/trim_scaled/tt} \
        {trim: trim_scaled did not run at tt: no folder in */extremes/spec/trim_scaled}
} -result $trimuntouched

test trim-missing-log "a corner's folder without its output" -body {
    trimdamaged {file delete $runs/signoff/spec/trim/ff_hot/command.log} \
        {trim: calibration output */trim/ff_hot/command.log: No such file*}
} -result $trimuntouched

test trim-garbled-value "a word for a number" -body {
    trimdamaged {trimedit $runs/signoff/spec/trim/ss_cold/command.log {pole_us = 0.6093171} {pole_us = 0.6o93171}} \
        {trim: */trim/ss_cold/command.log line 9: "pole_us = 0.6o93171" is not a number}
} -result $trimuntouched

test trim-missing-figure "an output without the pole of its second half" -body {
    trimdamaged {
        set path $runs/extremes/spec/trim_scaled/rc_low_hot/command.log
        writefile $path [regsub {\npole_us = 0\.465[0-9]*\n} [readfile $path] "\n"]
    } {trim: */rc_low_hot/command.log holds 1 lines "pole_us = number", and 2 are expected}
} -result $trimuntouched

test trim-truncated "an output cut within a line" -body {
    trimdamaged {
        set path $runs/signoff/spec/trim/tt/command.log
        set text [readfile $path]
        writefile $path [string range $text 0 [expr {[string first "beta = " $text] + 9}]]
    } {trim: */trim/tt/command.log ends within a line, so it was cut short}
} -result $trimuntouched

test trim-failed-run "a calibration that stopped on an error" -body {
    trimdamaged {
        writefile $runs/signoff/spec/trim_scaled/ff_cold/command.log \
            "netlist with the leff of 18 xhigh_po segments scaled by 1.17196\ntrim: ngspice stopped: timestep too small\n"
    } {trim: */ff_cold/command.log line 2: trim: ngspice stopped: timestep too small}
} -result $trimuntouched

test trim-figure-not-run "a tau at code 15 that the runs do not give" -body {
    trimdamaged {trimedit $runs/signoff/spec/trim/fs_cold/command.log {tau_code15_us = 1.053836} {tau_code15_us = 1.054836}} \
        {trim: */fs_cold/command.log: tau_code15_us 1.05484 of half p is not the tau 1.05384 reported at code 15}
} -result $trimuntouched

test trim-margin-other "a row 2 margin that does not follow from the taus" -body {
    trimdamaged {trimedit $runs/extremes/spec/trim_scaled/rc_high_cold/command.log {range_margin_pct = -19.503} \
        {range_margin_pct = -19.603}} \
        {trim: */rc_high_cold/command.log: range_margin_pct -19.603 of half n does not follow from tau 2.4496 and 1.5196 us*}
} -result $trimuntouched

test trim-code-other "a chosen code that the figures do not give" -body {
    trimdamaged {trimedit $runs/signoff/spec/trim/tt/command.log "code = 10\n" "code = 11\n"} \
        {trim: */trim/tt/command.log: code 11 after 3 runs does not follow from code 10 chosen after 3 runs*}
} -result $trimuntouched

test trim-target-other "one calibration aimed at another target, whose margins then disagree" -body {
    trimdamaged {trimedit $runs/signoff/spec/trim/sf_cold/command.log {chosen for 1.27160 us} {chosen for 1.27320 us}} \
        {trim: */sf_cold/command.log: range_margin_pct * of half p does not follow *}
} -result $trimuntouched

# make trim's own calls of signoff sim, answered by tests/cases/trim/signoff.py
proc trimstandin {behaviour} {
    set folder [exec mktemp -d /tmp/aqu-trim.XXXXXX]
    set path $::env(PATH)
    try {
        file mkdir $folder/bin $folder/runs
        writefile $folder/runs/table.csv "earlier\n"
        writefile $folder/bin/signoff \
            "#!/bin/sh\nexec python3 [file normalize [file join $::cases trim signoff.py]] \"\$@\"\n"
        file attributes $folder/bin/signoff -permissions 0755
        set ::env(PATH) $folder/bin:$path
        set ::env(AQU_TRIM_STANDIN) $behaviour
        lassign [trimpython run --jobs 2 --folder $folder/runs] status output
        set files [lsort [glob -nocomplain -tails -directory $folder/runs *]]
    } finally {
        set ::env(PATH) $path
        unset -nocomplain ::env(AQU_TRIM_STANDIN)
        file delete -force $folder
    }
    return [list $status [lindex [split $output \n] end] $files \
        [regexp -all -line {^signoff sim signoff/lpscdac(_extremes)?\.toml trim} $output]]
}

test trim-run "both calls of signoff sim, then the table" -body {
    trimstandin ""
} -match glob -result {0 {signoff sim took * s wall and * CPU seconds} {extremes signoff table.csv} 2}

test trim-run-broken "a run that failed, a run left out, and signoff's own exits" -body {
    lmap behaviour {fail:trim_scaled:sf_hot skip:trim:ss_hot skip:trim_scaled:rc_low_hot exit:2 exit:1} {
        trimstandin $behaviour
    }
} -match glob -result {{1 {trim: 1 failed: trim_scaled sf_hot: the command exited with 1; see */spec/trim_scaled/sf_hot/command.log} {extremes signoff} 2} {1 {trim: 1 failed: trim did not run at ss_hot} {extremes signoff} 2} {1 {trim: 1 failed: trim_scaled did not run at rc_low_hot} {extremes signoff} 2} {1 {trim: signoff sim exited with 2: Not a sign-off. *} {extremes signoff} 1} {1 {trim: signoff sim exited with 1: Not a sign-off. *} {extremes signoff} 1}}

# two outputs of calib/trim.tcl from make trim at commit 26e351f, the trim
# bench at tt and trim_scaled at rc_high_cold, in place of the case's
test trim-real-outputs "outputs of the calibration itself" -body {
    set folder [trimcase]
    try {
        file copy -force [file join $::fixtures trim trim_tt.command.log] $folder/signoff/spec/trim/tt/command.log
        file copy -force [file join $::fixtures trim trim_scaled_rc_high_cold.command.log] \
            $folder/extremes/spec/trim_scaled/rc_high_cold/command.log
        lassign [trimpython read --folder $folder] status output
    } finally {
        file delete -force $folder
    }
    list $status [trimline $output {^tt +trim .*$}] [trimline $output {^rc_high_cold +extreme .*$}]
} -result {0 {tt            trim          1.66101   1.66513   1.06143   1.06327    10   1.26146   1.26521   0.61258   0.61514     3} {rc_high_cold  extreme       2.51158   2.52162   1.59733   1.60246    15   1.59733   1.60246   0.68771   0.68926     2}}
