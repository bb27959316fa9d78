# bench/steps.py through signoff sim on the small decks of tests/cases/steps,
# whose figures are set by the step and, through k, by the corner
set stepsconfig [file join tests cases steps steps.toml]

proc steps {args} {
    set status [catch {exec python3 bench/steps.py {*}$args 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

proc study {bench args} {
    set folder [exec mktemp -d /tmp/aqu-steps.XXXXXX]
    try {
        set status [catch {exec python3 bench/steps.py study --config $::stepsconfig $bench {*}$args \
            --folder $folder 2>@1} output]
    } finally {
        file delete -force $folder
    }
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

proc chosen {output} {
    if {![regexp -line {^largest step that holds every judged figure at every corner: (\S+)$} $output -> step]} {
        return none
    }
    return $step
}

# judgement

test steps-inside-past "0.0099 inside a tolerance of 0.01 passes, 0.0101 past it fails" -body {
    lassign [study near 0.1n 0.2n] status output
    list $status [chosen $output] \
        [regexp -all -line {^\S+ +5 +0\.01 +5\.0099 \+0\.0099 pass +4\.9899 -0\.0101 FAIL$} $output]
} -result {0 0.1n 3}

test steps-first-corner "0.2n past the tolerance at the first corner only" -body {
    lassign [study first 0.1n 0.2n 0.5n] status output
    list $status [chosen $output] \
        [regexp -line {^0\.2n does not hold: gain at tt changes by \+0\.0101 against 0\.01$} $output]
} -result {0 0.1n 1}

test steps-last-corner "0.2n past the tolerance at the last corner only, steps given longest first" -body {
    lassign [study last 0.5n 0.2n 0.1n] status output
    list $status [chosen $output] \
        [regexp -line {^0\.2n does not hold: gain at ff_hot changes by -0\.0101 against 0\.01$} $output]
} -result {0 0.1n 1}

test steps-gap "a step that holds above one that does not is not taken" -body {
    lassign [study gap 0.1n 0.2n] status output
    list $status [chosen $output] \
        [regexp -line {^0\.2n holds, but a shorter step does not, so it is not taken$} $output]
} -result {0 0.05n 1}

# lead = 5 under min = 0: 0.1 % of 5; level under max = 2: 0.1 % of 2
test steps-lone-limits "tolerances of a lone limit of 0 and of 2, against hand values" -body {
    lassign [study zero 0.1n 0.2n 0.5n] status output
    set lead [regexp -all -line {^\S+ +5 +(\S+) +5\.0049 \+0\.0049 pass +5\.0051 \+0\.0051 FAIL} $output]
    regexp -line {^tt +5 +(\S+) } $output -> tolerance
    list $status [chosen $output] $lead [expr {abs($tolerance - 0.001 * 5) < 1e-12}] \
        [regexp -line {^0\.5n moves a figure of a stretch row past its tolerance, which sets no step: level at tt changes by \+0\.0021 against 0\.002$} $output]
} -result {0 0.1n 3 1 1}

test steps-vanish "a figure that a step no longer prints fails that step" -body {
    lassign [study vanish 0.1n 0.2n] status output
    list $status [chosen $output] [regexp -line {^0\.2n does not hold: gain at tt not printed$} $output]
} -result {0 0.1n 1}

test steps-row-corners "a bench whose rows name one corner is studied there alone" -body {
    lassign [study lone 0.1n] status output
    list $status [regexp -all -line {^(tt|ss_cold|ff_hot) } $output] [regexp -line {^ss_cold } $output]
} -result {0 2 1}

# row 6 of the project's own specification: 0.1 % of 1.25 - 0.8
test steps-tolerance-hand "the tolerance of ron_ratio against 0.1 % of its window" -body {
    lassign [steps tolerances tgate] status output
    regexp -line {^ron_ratio = (\S+)  row ron_ratio,} $output -> tolerance
    list $status [expr {abs($tolerance - 0.001 * (1.25 - 0.8)) < 1e-12}]
} -result {0 1}

# the margins of the trim span have a lone limit of 0 and take 0.01
# percentage points, not 0.1 % of a margin of about 2 %
test steps-tolerance-span "the tolerances of the span's margins" -body {
    lassign [steps tolerances trim] status output
    list $status [regexp -all -line {^span_(cold|hot)_margin_pct = 0.01  row span_(cold|hot)_margin, 0.01 for row} $output]
} -result {0 2}

test steps-cpu "every run has its CPU seconds, and the mean row is their mean" -body {
    lassign [study near 0.1n --corner tt,ff_hot] status output
    set rows [regexp -all -inline -line {^(tt|ff_hot|mean) +([0-9.]+) +([0-9.]+) +([0-9.]+) +([0-9.]+)$} $output]
    set seconds {}
    foreach {line corner reference step setup models} $rows {
        dict set seconds $corner $reference
    }
    list $status [llength $rows] \
        [expr {abs([dict get $seconds mean] - ([dict get $seconds tt] + [dict get $seconds ff_hot]) / 2) < 0.011}]
} -result {0 18 1}

# the tables of finished studies
test steps-table "a table from a study and a bench with no transient" -body {
    set folder [exec mktemp -d /tmp/aqu-steps.XXXXXX]
    try {
        exec python3 bench/steps.py study --config $::stepsconfig near 0.1n 0.2n --corner tt,ff_hot \
            --folder [file join $folder near]
        set text [exec python3 bench/steps.py table --config $::stepsconfig --folder $folder near dc]
    } finally {
        file delete -force $folder
    }
    list [string match {.. generated by python3 bench/steps.py table from python3 bench/steps.py study *} $text] \
        [regexp -line {^near +0\.1 ns +2 } $text] [regexp -line {^dc +DC } $text] \
        [regexp -line {^near +gain +- +0\.01 +0\.1 ns +\+0\.0099 +99 % +tt$} $text]
} -result {1 1 1 1}

# refusals
foreach {name bench arguments pattern} {
    no-figure      nofigure  {0.1n}          {steps: 6 of 6 runs failed, the first at tt tstep=0.05n: no line 'name = number' was printed*}
    run-fails      crash     {0.1n 0.2n}     {steps: 3 of 9 runs failed, the first at tt tstep=0.2n: ngspice: *}
    missing-deck   absent    {0.1n}          {steps: deck of bench absent: there is no file tests/cases/steps/absent.spice}
    garbled-step   near      {0.1x}          {steps: "0.1x" is not a time step such as 0.2n}
    zero-step      near      {0n}            {steps: "0n" is not a time step such as 0.2n}
    reference-step near      {0.05n 0.1n}    {steps: 0.05n is not longer than the reference step 0.05n}
    twice          near      {0.1n 100p}     {steps: a step is given twice}
    fixed-step     fixed     {0.1n}          {steps: the .tran of bench fixed does not take its maximum step from tstep: *}
    no-transient   dc        {0.1n}          {steps: bench dc runs no transient, so it has no maximum step}
    command-deck   nodeck    {0.1n}          {steps: the command of bench nodeck names no deck (a word ending in .spice)}
    no-row         unjudged  {0.1n}          {steps: no row of * judges a figure of bench unjudged}
    no-bench       nobench   {0.1n}          {steps: there is no bench nobench in *}
    no-corner      near      {0.1n --corner tt,nocorner} {steps: no corner nocorner in *}
} {
    test steps-fails-$name "fails: $name" -body {
        lassign [study $bench {*}$arguments] status output
        list $status [string match $pattern $output]
    } -result {1 1}
}

test steps-fails-no-study "a table of a bench that was not studied" -body {
    set folder [exec mktemp -d /tmp/aqu-steps.XXXXXX]
    try {
        set status [catch {exec python3 bench/steps.py table --config $::stepsconfig --folder $folder near 2>@1} output]
    } finally {
        file delete -force $folder
    }
    list $status [string match {steps: study */near/steps.json: No such file or directory*} $output]
} -result {1 1}

test steps-command "a command bench: its deck, the step of run.sp and its figures from command.log" -body {
    lassign [study commanded 0.1n 0.2n] status output
    list $status [chosen $output] \
        [regexp -all -line {^\S+ +5 +0\.01 +5\.0099 \+0\.0099 pass +4\.9899 -0\.0101 FAIL$} $output]
} -result {0 0.1n 3}

test steps-pending "rows on the pending list or stretch whose figures are not printed are named and left out" -body {
    lassign [study waiting 0.1n] status output
    list $status [chosen $output] [regexp -line {^not judged, pending or stretch and not printed: waiting_later, waiting_stretch$} $output]
} -result {0 0.1n 1}

test steps-stretch "a stretch row shows its change and sets no step" -body {
    lassign [study stretchy 0.1n 0.2n] status output
    list $status [chosen $output] [regexp -line \
        {^0\.2n moves a figure of a stretch row past its tolerance, which sets no step: spread at tt changes by \+0\.02 against 0\.01$} \
        $output]
} -result {0 0.2n 1}
