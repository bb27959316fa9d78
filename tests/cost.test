# bench/cost.py on small decks; its CPU figure is the run's own rusage
set costcases [file join $cases cost]

proc cost {deck args} {
    set folder [exec mktemp -d /tmp/aqu-cost.XXXXXX]
    try {
        set status [catch {exec python3 bench/cost.py --deck [file join $::costcases $deck] \
            --netlist [file join $::costcases tiny_cell.spice] --folder $folder {*}$args 2>@1} output]
    } finally {
        file delete -force $folder
    }
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

test cost-runs "two steps of a small deck, its figure and no change" -body {
    lassign [cost tiny.spice --periods 2 0.1n 0.2n] status output
    list $status [regexp -all {fbp_jump_mv = 5.0000, change = \+0.000 %} $output]
} -result {0 2}

test cost-per-period "the CPU figure is a number for each step" -body {
    lassign [cost tiny.spice --periods 2 0.1n] status output
    regexp {cpu_s_per_period = ([0-9.eE+-]+),} $output -> cpu
    expr {$status == 0 && [string is double -strict $cpu] && $cpu >= 0}
} -result 1

foreach {name deck arguments pattern} {
    missing-deck   absent.spice   {--periods 2 0.1n}   {cost: deck *absent.spice*}
    no-step        nostep.spice   {--periods 2 0.1n}   {cost: the deck sets no tstep parameter}
    no-figure      nofigure.spice {--periods 2 0.1n}   {cost: *0 lines "fbp_jump_mv = ..."*}
    garbled-step   tiny.spice     {--periods 2 0.1}    {cost: "0.1" is not a step*}
    zero-step      tiny.spice     {--periods 2 0n}     {cost: "0n" is not a step*}
    zero-periods   tiny.spice     {--periods 0 0.1n}   {cost: 0 periods}
} {
    test cost-fails-$name "fails: $name" -body {
        lassign [cost $deck {*}$arguments] status output
        list $status [string match $pattern $output]
    } -result {1 1}
}
