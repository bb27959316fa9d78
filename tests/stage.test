# .ci/stage against a child that measures its own CPU time, and a sleep
proc stagerun {args} {
    set status [catch {exec .ci/stage {*}$args 2>@1} output]
    set found [regexp -line {^== \S+: (\d+) s wall, (\d+) s CPU, exit (\d+)$} $output -> wall cpu code]
    if {!$found} {
        return [list $status $output]
    }
    return [list $status $wall $cpu $code $output]
}

# the child spins for 2 s of its own CPU time and prints it
set spin {import time
start = time.process_time()
while time.process_time() - start < 2.0:
    pass
print("own %.2f" % time.process_time())}

test stage-busy "a busy child's CPU time as it measures it itself" -body {
    lassign [stagerun busy python3 -c $spin] status wall cpu code output
    regexp {own ([0-9.]+)} $output -> own
    list $status [expr {abs($cpu - $own) <= 0.6}] [expr {$wall >= 2}] $code
} -result {0 1 1 0}

test stage-sleep "a sleeping child takes wall time and no CPU time" -body {
    lassign [stagerun idle sleep 2] status wall cpu code
    list $status $wall $cpu $code
} -result {0 2 0 0}

test stage-failing "the command's exit status is kept" -body {
    lassign [stagerun failing sh -c {exit 3}] status wall cpu code
    list $status $code
} -result {1 3}

test stage-missing "a command that does not exist fails" -body {
    lassign [stagerun missing /nonexistent/command] status wall cpu code
    list $status $code
} -result {1 127}

test stage-usage "no command is a usage error" -body {
    set status [catch {exec .ci/stage lonely 2>@1} output]
    list $status [string match {usage:*} $output]
} -result {1 1}
