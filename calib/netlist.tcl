namespace eval calib {
    variable mim sky130_fd_pr__cap_mim_m3_1
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc calib::readtext {path what} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set handle [open $path]
    try {
        return [read $handle]
    } finally {
        close $handle
    }
}

# the lines of a netlist with their continuations joined
proc calib::logical {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && $lines ne {}} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# the text of every model file that a header of signoff reads, with the
# includes and library sections inside them followed
proc calib::models {header} {
    set text ""
    foreach line [logical [readtext $header header]] {
        append text [modelline $line [file dirname $header] 0]
    }
    return $text
}

proc calib::modelline {line folder depth} {
    set words [regexp -all -inline {\S+} $line]
    set keyword [string tolower [lindex $words 0]]
    if {$keyword ni {.include .lib} || [llength $words] < 2} {
        return $line\n
    }
    if {$depth > 20} {
        error "model files include each other deeper than 20"
    }
    set path [string trim [lindex $words 1] {"'}]
    if {[file pathtype $path] ne "absolute"} {
        set path [file join $folder $path]
    }
    set text [readtext $path "model file"]
    if {$keyword eq ".lib"} {
        if {[llength $words] < 3} {
            return ""
        }
        set text [section $text .lib [lindex $words 2] .endl]
        if {$text eq ""} {
            error "$path has no section [lindex $words 2]"
        }
    }
    set found ""
    foreach inner [logical $text] {
        append found [modelline $inner [file dirname $path] [expr {$depth + 1}]]
    }
    return $found
}

# the lines from "KEYWORD NAME" to the next line that starts with END
proc calib::section {text keyword name end} {
    set found ""
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {$inside} {
            if {[string match $end* [lindex $words 0]]} {
                return $found
            }
            append found $line \n
        } elseif {[lindex $words 0] eq $keyword && [lindex $words 1] eq [string tolower $name]} {
            set inside 1
        }
    }
    return ""
}

# the last .param NAME = {a+corner_factor*b} of the models, as a number
proc calib::modelparam {text name} {
    variable number
    set corner [lindex [regexp -all -inline -nocase -line "^\\.param\\s+corner_factor\\s*=\\s*($number)\\s*$" $text] end]
    if {$corner eq ""} {
        error "the models set no corner_factor"
    }
    set found [regexp -all -inline -nocase -line \
        "^\\.param\\s+$name\\s*=\\s*\\{\\s*($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*\\}" $text]
    if {$found eq ""} {
        error "the models set no $name as a value plus corner_factor times a step"
    }
    lassign [lrange $found end-2 end] -> value step
    return [expr {$value + $corner * $step}]
}

# size words name=value of an instance line, lower case names
proc calib::sizes {words} {
    set found [dict create]
    foreach word $words {
        if {[regexp {^([A-Za-z_]+)=(.+)$} $word -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc calib::netof {node} {
    return [string tolower [lindex [split [string map {__ \x01} $node] \x01] 0]]
}

# C_X and C_FB of each half: every capacitor of the extraction on a piece of
# X or FB and the MIM units by the kit's model, less those between X and FB,
# whose charge S2 moves from one to the other
proc calib::capacitance {netlist header {cell lpscdac}} {
    variable mim
    variable number
    set area ""
    set inside 0
    set sums [dict create xp 0.0 fbp 0.0 xn 0.0 fbn 0.0]
    set count 0
    foreach line [logical [readtext $netlist netlist]] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq $cell}]
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || $keyword eq ""} continue
        set first [string index $keyword 0]
        if {$first eq "c"} {
            set value [lindex $words 3]
            if {![regexp "^$number\$" $value]} {
                error "$netlist: capacitor '[string range $line 0 60]' has no plain value"
            }
        } elseif {$first eq "x" && [string tolower [lindex $words 3]] eq $mim} {
            if {$area eq ""} {
                set models [models $header]
                set area [modelparam $models sw_cap_mim_ca]
                set grow [expr {[modelparam $models sw_cap_mim_dw] * 1e6}]
            }
            set size [sizes [lrange $words 4 end]]
            if {![dict exists $size w] || ![dict exists $size l]} {
                error "$netlist: '[string range $line 0 60]' has no plain w and l"
            }
            set mult 1.0
            foreach key {mult m} {
                if {[dict exists $size $key]} {
                    set mult [expr {$mult * [dict get $size $key]}]
                }
            }
            set value [expr {$area * ([dict get $size w] + $grow) * ([dict get $size l] + $grow) * $mult}]
        } else {
            continue
        }
        incr count
        set nets [lsort -unique [list [netof [lindex $words 1]] [netof [lindex $words 2]]]]
        if {[llength $nets] != 2 || $nets in {{fbp xp} {fbn xn}}} continue
        foreach net $nets {
            if {[dict exists $sums $net]} {
                dict set sums $net [expr {[dict get $sums $net] + $value}]
            }
        }
    }
    if {$count == 0} {
        error "$netlist holds no capacitor in a subcircuit $cell"
    }
    dict for {net value} $sums {
        if {$value <= 0} {
            error "$netlist: no capacitor on [string toupper $net]"
        }
    }
    return $sums
}

# the body of the xhigh_po segments by the model's own temperature
# coefficients: leff = l - dl scaled by 1 + tc1 dT + tc2 dT^2 against tnom,
# as ngspice leaves the body flat over temperature
proc calib::bodyscale {header temp} {
    variable number
    set models [models $header]
    set rsheet [modelparam $models sw_sky130_fd_pr__res_xhigh_po_rs]
    set body [section $models .subckt sky130_fd_pr__res_xhigh_po .ends]
    if {![regexp -nocase "leff\\s*=\\s*\\{\\s*l\\s*-\\s*($number)\\s*\\}" $body -> dl]} {
        error "the models give no leff = l - dl for sky130_fd_pr__res_xhigh_po"
    }
    set pattern "\\.model\\s+resbody\\s+r\\s+tc1\\s*=\\s*\\{\\s*($number)\\s*-\\s*($number)\\s*\\*\\s*sw_sky130_fd_pr__res_xhigh_po_rs\\s*\\}\\s+tc2\\s*=\\s*($number)\\s+tnom\\s*=\\s*($number)"
    if {![regexp -nocase $pattern $models -> tc1 perohm tc2 tnom]} {
        error "the models give no tc1, tc2 and tnom of the xhigh_po body that can be read"
    }
    set tc1 [expr {$tc1 - $perohm * $rsheet}]
    set delta [expr {$temp - $tnom}]
    set scale [expr {1 + $tc1 * $delta + $tc2 * $delta * $delta}]
    return [dict create scale $scale dl $dl tc1 $tc1 tc2 $tc2 tnom $tnom rsheet $rsheet]
}

# a copy of the netlist whose xhigh_po segments have leff scaled, written to
# path; returns the scaling and the count of segments
proc calib::scalenetlist {netlist header temp path} {
    variable number
    set model [bodyscale $header $temp]
    set scale [dict get $model scale]
    set dl [dict get $model dl]
    set lines {}
    set count 0
    foreach line [logical [readtext $netlist netlist]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] \
                && [lsearch -glob -nocase [lrange $words 1 end] sky130_fd_pr__res_xhigh_po*] >= 0} {
            set found 0
            set words [lmap word $words {
                if {[regexp -nocase "^l=($number)\$" $word -> l]} {
                    incr found
                    set word [format "l=%.9g" [expr {$dl + ($l - $dl) * $scale}]]
                }
                set word
            }]
            if {$found != 1} {
                error "$netlist: segment '[string range $line 0 60]' has no plain l"
            }
            set line [join $words]
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "$netlist holds no xhigh_po segment to scale"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return [dict replace $model segments $count]
}
