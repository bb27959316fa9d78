if {![info exists env(PYTHON_EXE)]} {
    error "PYTHON_EXE is not set, so check/layout.py cannot be run"
}

# the cases are written by tests/cases/layout_cases.py into a folder of their own
set layoutscript [file join [pwd] check layout.py]
set layoutcases [exec mktemp -d /tmp/aqu-layout.XXXXXX]
if {[catch {exec $env(PYTHON_EXE) [file join $cases layout_cases.py] $layoutcases} message]} {
    file delete -force $layoutcases
    error "layout cases: $message"
}

# exit status, lines and complaint of one run on some cases; the folder is
# left out of the lines
proc layoutcheck {args} {
    set paths [lmap name $args {file join $::layoutcases $name}]
    set errors [exec mktemp /tmp/aqu-layout-stderr.XXXXXX]
    try {
        set status [catch {exec $::env(PYTHON_EXE) $::layoutscript {*}$paths 2> $errors} output options]
        set complaint [string trim [readfile $errors]]
    } finally {
        file delete $errors
    }
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    set output [regsub {\n?child process exited abnormally$} $output ""]
    set lines [split [string map [list $::layoutcases/ ""] $output] \n]
    return [dict create status $status lines $lines error $complaint]
}

# status and lines only
proc layoutlines {args} {
    set run [layoutcheck {*}$args]
    list [dict get $run status] {*}[dict get $run lines]
}

# mim arrays
test layout-mim-full "a 6x6 array with its frame of dummies passes" -body {
    layoutlines mim_full.gds
} -result {0 {pass array mim_array mim 6x6: 16 units, 20 dummies, 0 missing} {layout check: 0 failures}}

test layout-mim-gone "an edge dummy gone is a missing dummy" -body {
    layoutlines mim_gone.gds
} -result {1 {FAIL array mim_array mim 6x6: 16 units, 19 dummies, 1 missing, missing dummy at row 0 col 3} {layout check: 1 failure}}

test layout-mim-edge "an edge unit without its tie fails" -body {
    layoutlines mim_edge.gds
} -result {1 {FAIL array mim_array mim 6x6: 17 units, 19 dummies, 0 missing, missing dummy at row 2 col 0 (unit not tied)} {layout check: 1 failure}}

test layout-mim-inner "an inner unit gone is a missing unit" -body {
    layoutlines mim_inner.gds
} -result {1 {FAIL array mim_array mim 6x6: 15 units, 20 dummies, 1 missing, missing unit at row 2 col 3} {layout check: 1 failure}}

test layout-mim-moved "a unit 0.5 um off its place is off the grid" -body {
    layoutlines mim_moved.gds
} -result {1 {FAIL array mim_array mim 6x6: 16 units, 20 dummies, 1 missing, unit off the grid at 18.5 20 um, missing unit at row 3 col 2} {layout check: 1 failure}}

test layout-mim-pair "two units are no array" -body {
    layoutlines mim_pair.gds
} -result {0 {pass file mim_pair.gds: no arrays or rings} {layout check: 0 failures}}

test layout-mim-twice "an array placed twice is judged once, its parent not at all" -body {
    layoutlines mim_twice.gds
} -result {0 {pass array mim_array mim 6x6: 16 units, 20 dummies, 0 missing} {layout check: 0 failures}}

test layout-mim-nested-one "two units in a child and one of its own are no array" -body {
    layoutlines mim_nested_one.gds
} -result {0 {pass file mim_nested_one.gds: no arrays or rings} {layout check: 0 failures}}

test layout-mim-nested-three "two units in a child and three of its own are an array" -body {
    lindex [layoutlines mim_nested_three.gds] 1
} -match glob -result {FAIL array switch mim 2x5: 5 units, 0 dummies, *}

# resistor arrays, segments in a kit-named cell and ties above it
test layout-res-full "eight segments and two dummies at each end pass" -body {
    layoutlines res_full.gds
} -result {0 {pass array res_array res 1x12: 8 units, 4 dummies, 0 missing} {layout check: 0 failures}}

test layout-res-outer "an outer dummy gone leaves the two ends unequal" -body {
    layoutlines res_outer.gds
} -result {1 {FAIL array res_array res 1x11: 8 units, 3 dummies, 0 missing, missing dummy at the left end of row 0 (1 against 2 dummies)} {layout check: 1 failure}}

test layout-res-inner "an inner dummy gone is a missing dummy" -body {
    layoutlines res_inner.gds
} -result {1 {FAIL array res_array res 1x12: 8 units, 3 dummies, 1 missing, missing dummy at row 0 col 1} {layout check: 1 failure}}

test layout-res-edge "an end segment without its met1 tie fails" -body {
    layoutlines res_edge.gds
} -result {1 {FAIL array res_array res 1x12: 9 units, 3 dummies, 0 missing, missing dummy at row 0 col 11 (unit not tied)} {layout check: 1 failure}}

# segments of unequal lengths on one centre line, as resarray -lengths draws them
test layout-res-lengths "unequal segments with two dummies at each end pass" -body {
    layoutlines res_lengths.gds
} -result {0 {pass array res_array res 1x14: 10 units, 4 dummies, 0 missing} {layout check: 0 failures}}

test layout-res-lengths-gone "unequal segments with an outer dummy gone fail" -body {
    layoutlines res_lengths_gone.gds
} -result {1 {FAIL array res_array res 1x13: 10 units, 3 dummies, 0 missing, missing dummy at the right end of row 0 (1 against 2 dummies)} {layout check: 1 failure}}

# the same drawn by resarray, and again without its outer right dummy, D4.
# Magic leaves urpm out of a subcell that it writes to GDS a second time in
# one session, so both arrays go into one file, side by side.
foreach name {layout_res_lengths layout_res_gone} {
    aqu::resarray -name $name -strings 2 -lengths {4 0.51 1.33 2.6} -taps {1 2} -dummies 2
}
load layout_res_gone
select cell D4
delete
select clear
aqu::build layout_res_drawn {
    aqu::child layout_res_lengths full 0 0
    aqu::child layout_res_gone gone 0 12
}
gds write [file join $layoutcases res_drawn.gds]

# the lines sorted, as the order of the cells in the file is magic's
test layout-res-drawn "a drawn -lengths array passes, and fails without an outer dummy" -body {
    set lines [layoutlines res_drawn.gds]
    list [lindex $lines 0] {*}[lsort [lrange $lines 1 end]]
} -result {1 {FAIL array layout_res_gone res 1x11: 8 units, 3 dummies, 0 missing, missing dummy at the right end of row 0 (1 against 2 dummies)} {layout check: 1 failure} {pass array layout_res_lengths res 1x12: 8 units, 4 dummies, 0 missing} {pass ring layout_res_gone pdiff: closed, metal over all, 11 instances inside} {pass ring layout_res_lengths pdiff: closed, metal over all, 12 instances inside}}

# guard rings
test layout-ring-closed "a closed p+ ring with metal over it passes" -body {
    layoutlines ring_closed.gds
} -result {0 {pass ring ring pdiff: closed, metal over all, 1 instance inside} {layout check: 0 failures}}

test layout-ring-ndiff "a closed n+ ring in an n-well passes" -body {
    layoutlines ring_ndiff.gds
} -result {0 {pass ring ring ndiff: closed, metal over all, 1 instance inside} {layout check: 0 failures}}

test layout-ring-nowell "an n+ ring without its n-well fails" -body {
    layoutlines ring_nowell.gds
} -result {1 {FAIL ring ring ndiff: nwell missing under the ring} {layout check: 1 failure}}

# the instance's metal2 leaves the ring, its devices do not
test layout-ring-reach "an instance is judged by its device layers when its box leaves the hole" -body {
    layoutlines ring_reach.gds
} -result {0 {pass ring ring pdiff: closed, metal over all, 1 instance inside} {layout check: 0 failures}}

test layout-ring-gap "a gap of one grid step, 0.005 um, is open" -body {
    layoutlines ring_gap.gds
} -result {1 {FAIL ring ring pdiff: open} {layout check: 1 failure}}

test layout-ring-outside "a closed ring with its instance across it fails" -body {
    layoutlines ring_outside.gds
} -result {1 {FAIL ring ring pdiff: instance core outside the hole} {layout check: 1 failure}}

test layout-ring-metal "met1 missing over one side fails" -body {
    layoutlines ring_metal.gds
} -result {1 {FAIL ring ring pdiff: metal missing over the ring (met1)} {layout check: 1 failure}}

# files that cannot be read
foreach {name reason} {
    missing.gds not\ found
    empty.gds   empty
    text.gds    not\ GDS
    nocells.gds no\ cells
    garbled.gds unreadable*
} {
    test layout-file-$name "$name fails as a file" -body {
        layoutlines $name
    } -match glob -result [list 1 "FAIL file $name: $reason" {layout check: 1 failure}]
}

test layout-file-folder "a folder is not a file" -body {
    layoutlines ""
} -match glob -result {1 {FAIL file *: not a file} {layout check: 1 failure}}

# the count over several files, a failing one first and last
test layout-count-first "a failing file first" -body {
    layoutlines missing.gds mim_full.gds ring_gap.gds
} -result {1 {FAIL file missing.gds: not found} {pass array mim_array mim 6x6: 16 units, 20 dummies, 0 missing} {FAIL ring ring pdiff: open} {layout check: 2 failures}}

test layout-count-last "a failing file last" -body {
    layoutlines ring_gap.gds mim_full.gds missing.gds
} -result {1 {FAIL ring ring pdiff: open} {pass array mim_array mim 6x6: 16 units, 20 dummies, 0 missing} {FAIL file missing.gds: not found} {layout check: 2 failures}}

test layout-count-passes "two good files give no failures" -body {
    set lines [layoutlines ring_closed.gds res_full.gds]
    list [lindex $lines 0] [lindex $lines end]
} -result {0 {layout check: 0 failures}}

test layout-usage "no file is a usage error" -body {
    set run [layoutcheck]
    list [dict get $run status] [dict get $run lines] [string match *usage:* [dict get $run error]]
} -result {2 {} 1}

file delete -force $layoutcases
