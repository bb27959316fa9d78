namespace eval calib {}

# one plot of ngspice's raw file, binary or ascii, as a dict: plot, names
# (in the file's order) and columns (name -> list of values)
proc calib::readraw {path} {
    if {![file isfile $path]} {
        error "no raw file $path"
    }
    set handle [open $path rb]
    try {
        set data [read $handle]
    } finally {
        close $handle
    }

    # the header is text up to the line that starts the values
    set binary [string first "\nBinary:\n" $data]
    set ascii [string first "\nValues:\n" $data]
    if {$binary < 0 && $ascii < 0} {
        error "$path: no line Binary: or Values:, so it is no raw file of ngspice"
    }
    set start [expr {$binary >= 0 && ($ascii < 0 || $binary < $ascii) ? $binary : $ascii}]
    set header [encoding convertfrom iso8859-1 [string range $data 0 $start]]
    set fields [dict create]
    set names {}
    set inside 0
    foreach line [split $header \n] {
        if {$inside} {
            if {[string trim $line] eq ""} continue
            if {![regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
                error "$path: variable line '[string range $line 0 60]' cannot be read"
            }
            if {$index != [llength $names]} {
                error "$path: variable $index where [llength $names] was due"
            }
            lappend names [string tolower $name]
            continue
        }
        if {[regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            if {$key eq "Variables"} {
                set inside 1
            } else {
                dict set fields $key [string trim $value]
            }
        }
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $fields $key]} {
            error "$path: no '$key:' in its header"
        }
    }
    set count [dict get $fields {No. Variables}]
    set points [dict get $fields {No. Points}]
    if {![string is integer -strict $count] || ![string is integer -strict $points] || $count < 1 || $points < 0} {
        error "$path: '$count' variables and '$points' points cannot be read"
    }
    if {[llength $names] != $count} {
        error "$path: [llength $names] variables listed against $count in its header"
    }
    if {[string match *complex* [dict get $fields Flags]]} {
        error "$path: complex values, where a transient run was expected"
    }

    if {$start == $binary} {
        set body [string range $data [expr {$start + 9}] end]
        set need [expr {8 * $count * $points}]
        if {[string length $body] < $need} {
            error "$path: [string length $body] bytes of values where $count variables at $points points need $need, so the file is cut short"
        }
        binary scan $body q[expr {$count * $points}] values
    } else {
        set words [regexp -all -inline {\S+} [string range $data [expr {$start + 9}] end]]
        if {[llength $words] < ($count + 1) * $points} {
            error "$path: [llength $words] words of values where $count variables at $points points need [expr {($count + 1) * $points}], so the file is cut short"
        }
        set values {}
        for {set point 0} {$point < $points} {incr point} {
            set base [expr {$point * ($count + 1)}]
            if {[lindex $words $base] ne $point} {
                error "$path: point [lindex $words $base] where $point was due"
            }
            lappend values {*}[lrange $words $base+1 $base+$count]
        }
    }

    set columns [dict create]
    set index 0
    foreach name $names {
        set column {}
        for {set k $index} {$k < $count * $points} {incr k $count} {
            set value [lindex $values $k]
            if {![finite $value]} {
                error "$path: '$value' of $name at point [expr {$k / $count}] is no finite number"
            }
            lappend column $value
        }
        dict set columns $name $column
        incr index
    }
    return [dict create plot [dict get $fields Plotname] names $names columns $columns]
}

proc calib::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}
