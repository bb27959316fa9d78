namespace eval calib {
    # what in ngspice's answer means that a command failed
    variable failure {(?n)^\s*((Error|ERROR|Fatal|FATAL)\y(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|^Undefined parameter|Unable to open|is not a valid}
    variable marker @@calib@@
}

# a deck for ngspice: the header of the corner, the netlist and the body of
# an xschem deck, whose own .param lines the header's follow
proc calib::compose {deck header netlist path title} {
    set lines [split [readtext $deck deck] \n]
    set end [lsearch -exact [lmap line $lines {string tolower [string trim $line]}] **.ends]
    if {$end < 0 || [lsearch -regexp [lrange $lines 0 $end] {^\.control}] < 0} {
        error "$deck is not a deck of xschem with a .control block before **.ends"
    }
    set body [lmap line [lrange $lines 1 $end-1] {
        if {[string match -nocase **.subckt* $line]} continue
        set line
    }]
    set text [readtext $header header]
    set parameters [lsearch -all -inline -regexp [split $text \n] {(?i)^\.param}]
    set include [file normalize $netlist]
    if {[file dirname $include] eq [file dirname [file normalize $path]]} {
        set include [file tail $include]
    }
    set handle [open $path w]
    puts $handle [join [list "* $title" [string trimright $text \n] ".include $include" \
        {*}$body {*}$parameters .end] \n]
    close $handle
    return $path
}

# ngspice in its pipe mode, in a folder of its own, with every word it says
# kept in a log; returns the session
proc calib::start {deck folder log} {
    set here [pwd]
    cd $folder
    try {
        set pipe [open [list |ngspice -p [file tail $deck] 2>@1] r+]
    } finally {
        cd $here
    }
    fconfigure $pipe -buffering line

    # ngspice forgets the deck's save list on reset, so the lines of its
    # .control block are given again after each one
    set setup {}
    set inside 0
    foreach line [split [readtext $deck deck] \n] {
        set line [string trim $line]
        switch -glob -nocase -- $line {
            .control {set inside 1}
            .endc {set inside 0}
            default {
                if {$inside && $line ne "" && ![string match {\**} $line]} {
                    lappend setup $line
                }
            }
        }
    }
    set session [dict create pipe $pipe log [open $log w] folder $folder setup $setup]
    try {
        send $session "echo started"
    } on error {message} {
        stop $session
        error $message
    }
    return $session
}

proc calib::reset {session} {
    send $session reset
    foreach line [dict get $session setup] {
        send $session $line
    }
}

# one command; ngspice's answer, or an error with the line that says why
proc calib::send {session command} {
    variable failure
    variable marker
    set pipe [dict get $session pipe]
    set log [dict get $session log]
    if {[catch {
        puts $pipe $command
        puts $pipe "echo $marker"
    } message]} {
        error "ngspice has stopped: $message"
    }
    set answer {}
    while {1} {
        if {[gets $pipe line] < 0} {
            puts $log "** ngspice ended during: $command"
            flush $log
            error "ngspice ended during '$command'"
        }
        if {$line eq $marker} break
        puts $log $line
        lappend answer $line

        # on a deck that it cannot expand ngspice asks whether to run anyway
        # and waits for y or n, which never come, so the question fails the
        # command at once
        if {[string match {*y/n ?} [string trim $line]]} {
            flush $log
            if {![regexp $failure [join $answer \n] found]} {
                set found $line
            }
            error "ngspice failed in [dict get $session folder] on '$command': [string trim $found]"
        }
    }
    flush $log
    set text [join $answer \n]
    if {[regexp $failure $text found]} {
        error "ngspice failed in [dict get $session folder] on '$command': [string trim $found]"
    }
    return $text
}

proc calib::stop {session} {
    set pipe [dict get $session pipe]
    catch {puts $pipe quit}
    catch {close $pipe write}
    catch {read $pipe} rest
    set status [catch {close $pipe} message]
    puts [dict get $session log] $rest
    close [dict get $session log]
    return $status
}

# the values that "print" gives for names
proc calib::printed {text names} {
    variable number
    set found {}
    foreach name $names {
        if {![regexp -line "^\\s*[regsub -all {[().]} $name {\\&}]\\s*=\\s*($number)\\s*$" $text -> value]} {
            error "ngspice printed no value of $name"
        }
        lappend found $value
    }
    return $found
}
