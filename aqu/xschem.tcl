namespace eval aqu::xschem {
    variable version "xschem version=3.4.7 file_version=1.2"
    variable pitch 200
}

# pin centres of a kit symbol, or of one that aqu wrote, as a dict
# name -> {x y}
proc aqu::xschem::pins {symbol} {
    set path [file join $aqu::kit libs.tech xschem $symbol]
    if {![file exists $path] && [file exists [file join $aqu::xschemdir $symbol]]} {
        set path [file join $aqu::xschemdir $symbol]
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*name=([^ \}]+)} $line -> x1 y1 x2 y2 name]} {
            dict set pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    if {[dict size $pins] == 0} {
        error "no pins found in $path"
    }
    return $pins
}

proc aqu::xschem::attributes {values} {
    set words {}
    foreach {key value} $values {
        if {[string match {*[ "]*} $value]} {
            set value "\"[string map {\" \\\"} $value]\""
        }
        lappend words $key=$value
    }
    return [join $words " "]
}

# ports: list of {name direction}; devices: list of dicts with
# symbol, name, values (attribute list) and nets (pin -> net)
proc aqu::xschem::schematic {cell ports devices} {
    variable version
    variable pitch
    set lines [list "v \{$version\}" "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]

    # ports in a column at the left
    set y 0
    set index 0
    foreach port $ports {
        lassign $port name direction
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $direction]
        lappend lines "C \{$symbol\} -200 $y 0 0 \{name=p[incr index] lab=$name\}"
        incr y 40
    }

    # devices in a row, each pin tied to its net by a label
    set x 0
    set label 0
    foreach device $devices {
        set symbol [dict get $device symbol]
        set values [concat [list name [dict get $device name]] [dict get $device values]]
        lappend lines "C \{$symbol\} $x 0 0 0 \{[attributes $values]\}"
        dict for {pin position} [pins $symbol] {
            lassign $position px py
            set flip [expr {$px > 0 ? 1 : 0}]
            set net [dict get $device nets $pin]
            lappend lines "C \{lab_pin.sym\} [expr {$x + $px}] $py 0 $flip \{name=l[incr label] lab=$net\}"
        }
        incr x $pitch
    }
    return [join $lines \n]\n
}

proc aqu::xschem::symbol {cell ports} {
    variable version
    set left {}
    set right {}
    foreach port $ports {
        if {[lindex $port 1] eq "in"} {lappend left $port} else {lappend right $port}
    }
    set rows [expr {max([llength $left], [llength $right], 1)}]
    set height [expr {$rows * 20 + 20}]
    set top [expr {-$height / 2}]
    set lines [list "v \{$version\}" "G \{\}"]
    lappend lines "K \{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\}"
    lappend lines "V \{\}" "S \{\}" "E \{\}"
    lappend lines "P 4 5 -60 $top 60 $top 60 [expr {-$top}] -60 [expr {-$top}] -60 $top \{\}"
    lappend lines "T \{@symname\} -55 [expr {$top - 25}] 0 0 0.25 0.25 \{\}"
    lappend lines "T \{@name\} -55 [expr {-$top + 5}] 0 0 0.25 0.25 \{\}"

    # pins in port order, inputs on the left
    foreach port $ports {
        lassign $port name direction
        if {$direction eq "in"} {
            set y [expr {$top + 20 + 20 * [lsearch -exact $left $port]}]
            set x -80
            lappend lines "L 4 -80 $y -60 $y \{\}"
            lappend lines "T \{$name\} -55 [expr {$y - 6}] 0 0 0.2 0.2 \{\}"
        } else {
            set y [expr {$top + 20 + 20 * [lsearch -exact $right $port]}]
            set x 80
            lappend lines "L 4 60 $y 80 $y \{\}"
            lappend lines "T \{$name\} 55 [expr {$y - 6}] 0 1 0.2 0.2 \{\}"
        }
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] \{name=$name dir=$direction\}"
    }
    return [join $lines \n]\n
}

# writes both views through temporary files, so a failure leaves neither
proc aqu::xschem::write {cell ports devices} {
    set folder $aqu::xschemdir
    file mkdir $folder
    set views [dict create sym [symbol $cell $ports] sch [schematic $cell $ports $devices]]
    set written {}
    try {
        dict for {suffix text} $views {
            set path [file join $folder $cell.$suffix]
            set handle [open $path.tmp w]
            puts -nonewline $handle $text
            close $handle
            lappend written $path
        }
        foreach path $written {
            file rename -force $path.tmp $path
        }
    } on error {message options} {
        foreach path $written {
            file delete $path.tmp
        }
        return -options $options $message
    }
    return $written
}
