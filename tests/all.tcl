# a call that should be refused: its message, or what it let through
proc refusal {script} {
    set cells [cellname list allcells]
    set files [glob -nocomplain -tails -directory $aqu::xschemdir *]
    set failed [catch {uplevel 1 $script} message]

    set newcells [lmap cell [cellname list allcells] {
        if {$cell in $cells} continue
        set cell
    }]
    set newfiles [lmap file [glob -nocomplain -tails -directory $aqu::xschemdir *] {
        if {$file in $files} continue
        set file
    }]

    # undo a call that went through, so later tests start from the same state
    removecells $newcells
    foreach file $newfiles {
        file delete [file join $aqu::xschemdir $file]
    }

    if {!$failed} {
        return "accepted, returned '$message'"
    }
    if {$newcells ne {}} {
        return "left cells [lsort $newcells]"
    }
    if {$newfiles ne {}} {
        return "left files [lsort $newfiles]"
    }
    return $message
}

# a cell still used by another cannot be deleted, so parents go first
proc removecells {cells} {
    for {set pass 0} {$pass < 4 && $cells ne {}} {incr pass} {
        foreach cell $cells {
            catch {cellname delete $cell}
        }
        set left [cellname list allcells]
        set cells [lmap cell $cells {
            if {$cell ni $left} continue
            set cell
        }]
    }
}

proc readfile {path} {
    set handle [open $path]
    try {
        return [read $handle]
    } finally {
        close $handle
    }
}

proc writefile {path text} {
    set handle [open $path w]
    try {
        puts -nonewline $handle $text
    } finally {
        close $handle
    }
}

# the last bytes of a binary file, replaced
proc replacetail {path count bytes} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set handle [open $path wb]
    puts -nonewline $handle [string range $data 0 end-$count]$bytes
    close $handle
}

# ngspice reads ascii waveforms and writes them back as its binary raw file
proc binaryraw {path} {
    set folder [file dirname $path]
    file rename $path [file join $folder ascii.txt]
    writefile [file join $folder convert.sp] \
        "* convert\n.control\nload ascii.txt\nwrite [file tail $path]\n.endc\n.end\n"
    catch {exec sh -c "cd $folder && ngspice -b convert.sp 2>&1"}
    file delete [file join $folder ascii.txt] [file join $folder convert.sp]
}

# written views, read back without aqu's own reader

proc symbolports {path} {
    set ports {}
    foreach {line name} [regexp -all -inline -line {^B 5 .*\{name=(\S+)} [readfile $path]] {
        lappend ports $name
    }
    return $ports
}

# the pin of a kit symbol, or of one that aqu wrote, whose centre is at dx dy
# from the symbol's origin
proc pinat {symbol dx dy} {
    set path [file join $aqu::kit libs.tech xschem $symbol]
    if {![file exists $path]} {
        set path [file join $aqu::xschemdir $symbol]
    }
    set text [readfile $path]
    set boxes [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=([^ \}]+)} $text]
    foreach {line x1 y1 x2 y2 name} $boxes {
        if {abs(($x1 + $x2) / 2.0 - $dx) < 0.01 && abs(($y1 + $y2) / 2.0 - $dy) < 0.01} {
            return $name
        }
    }
    return "none at $dx $dy"
}

# ports as {name direction}; devices as dicts of symbol, values and nets,
# each net taken from the label that sits on a pin of the device before it
proc schematic {path} {
    set ports {}
    set devices {}
    set directions {ipin.sym in opin.sym out iopin.sym inout}
    foreach line [split [readfile $path] \n] {
        if {![regexp {^C \{([^\}]*)\} (\S+) (\S+) \S+ \S+ \{(.*)\}$} $line -> symbol x y text]} {
            continue
        }
        set values [dict create]
        foreach word $text {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set values $key $value
            }
        }

        if {[dict exists $directions $symbol]} {
            lappend ports [list [dict get $values lab] [dict get $directions $symbol]]
        } elseif {$symbol eq "lab_pin.sym"} {
            set device [lindex $devices end]
            set dx [expr {$x - [dict get $device x]}]
            set dy [expr {$y - [dict get $device y]}]
            dict set device nets [pinat [dict get $device symbol] $dx $dy] [dict get $values lab]
            lset devices end $device
        } else {
            lappend devices [dict create symbol $symbol x $x y $y values $values nets {}]
        }
    }
    return [dict create ports $ports devices $devices]
}

# symbol, the chosen values and the nets sorted by pin, as one line
proc describe {device keys} {
    set words [list [dict get $device symbol]]
    foreach key $keys {
        lappend words $key=[dict get $device values $key]
    }
    foreach pin [lsort [dict keys [dict get $device nets]]] {
        lappend words $pin=[dict get $device nets $pin]
    }
    return [join $words " "]
}

# magic ends a script that stops on an error with status 0, so every
# outcome below leaves through an explicit exit
set broken 0
set scratch ""
try {
    # tcltest would read magic's own command line as its options
    set argv {}
    package require tcltest
    namespace import ::tcltest::test

    lappend auto_path [pwd]
    package require aqu
    set scratch [exec mktemp -d /tmp/aqu-tests.XXXXXX]
    set aqu::xschemdir $scratch

    set folder [file dirname [file normalize [info script]]]
    if {[info exists env(AQU_TESTS)]} {
        set folder [file normalize $env(AQU_TESTS)]
    }
    set cases [file join $folder cases]
    set fixtures [file join $folder fixtures]

    # AQU_MISSES=1 runs the listed misses too
    tcltest::testConstraint knownMiss \
        [expr {[info exists env(AQU_MISSES)] && $env(AQU_MISSES) eq "1"}]
    tcltest::configure -verbose {body error skip}

    # a file that stops while it is sourced counts as one failure
    foreach file [lsort [glob -directory $folder *.test]] {
        if {[catch {source $file} message]} {
            puts "error in [file tail $file]: $message"
            incr broken
        }
    }
} on error {message} {
    puts "error: $message"
    incr broken
} finally {
    if {$scratch ne ""} {
        file delete -force $scratch
    }
}

# summary
set counts {Passed 0 Failed 0 Skipped 0}
if {[array exists tcltest::numTests]} {
    set counts [array get tcltest::numTests]
}
set failed [expr {[dict get $counts Failed] + $broken}]
if {[dict get $counts Skipped] > 0} {
    set reasons [lmap constraint [lsort [array names tcltest::skippedBecause]] {
        format "%s %d" $constraint $tcltest::skippedBecause($constraint)
    }]
    puts "[dict get $counts Skipped] skipped ([join $reasons {, }])"
}
puts "[dict get $counts Passed] passed, $failed failed"
exit [expr {$failed > 0}]
