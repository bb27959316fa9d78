package require Tcl 8.6

namespace eval aqu {
    variable here [file dirname [file normalize [info script]]]
    variable xschemdir build/xschem
    variable pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    variable grid 0.005
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) $pdk]]} {
        error "aqu: no kit at \$PDK_ROOT/$pdk"
    }
    variable kit [file join $::env(PDK_ROOT) $pdk]
}

# numbers

proc aqu::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[fpnumkgt])?$}
    if {![regexp -nocase $pattern [string trim $text] -> mantissa suffix]} {
        return -code error "not a number"
    }
    # scan, not expr, so that a leading zero is decimal and not octal
    scan $mantissa %g value
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

proc aqu::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc aqu::show {value} {
    return [format %.6g $value]
}

proc aqu::integer {text} {
    if {![regexp {^[+-]?[0-9]+$} $text]} {
        return -code error "not an integer"
    }
    scan $text %d value
    return $value
}

proc aqu::isname {text} {
    return [regexp {^[A-Za-z][A-Za-z0-9_]*$} $text]
}

proc aqu::fmt {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0"} {set text 0}
    return $text
}

# options

proc aqu::fail {command option message} {
    return -code error -errorcode [list AQU OPTION $option] \
        "$command: option $option: $message"
}

# spec: one entry per option, {name kind default ?detail?}
# kinds: number, integer, choice (detail lists the choices), name, device
# (detail is the device class), list; an empty default means not given
proc aqu::options {command spec arguments} {
    set result [dict create]
    set kinds [dict create]
    set details [dict create]
    foreach entry $spec {
        lassign $entry name kind default detail
        dict set result $name $default
        dict set kinds $name $kind
        dict set details $name $detail
    }

    if {[llength $arguments] % 2} {
        set last [lindex $arguments end]
        if {[dict exists $kinds $last]} {
            fail $command $last "needs a value"
        }
    }
    foreach {name value} $arguments {
        if {![dict exists $kinds $name]} {
            set known [join [lsort [dict keys $kinds]] ", "]
            return -code error -errorcode [list AQU OPTION $name] \
                "$command: unknown option $name (known: $known)"
        }
        if {$value eq "" || ([dict exists $kinds $value] && [dict get $kinds $name] ne "name")} {
            fail $command $name "needs a value"
        }
        set detail [dict get $details $name]
        switch -- [dict get $kinds $name] {
            number {
                if {[catch {number $value} parsed]} {
                    fail $command $name "'$value' is not a number"
                }
                dict set result $name $parsed
            }
            integer {
                if {[catch {integer $value} parsed]} {
                    fail $command $name "'$value' is not an integer"
                }
                dict set result $name $parsed
            }
            choice {
                if {$value ni $detail} {
                    fail $command $name "'$value' is not one of [join $detail {, }]"
                }
                dict set result $name $value
            }
            name {
                if {![isname $value]} {
                    fail $command $name "'$value' is not a cell or net name"
                }
                dict set result $name $value
            }
            device {
                dict set result $name [device $command $name $value $detail]
            }
            list {
                if {[catch {llength $value}]} {
                    fail $command $name "'$value' is not a list"
                }
                dict set result $name $value
            }
        }
    }

    # a number that was not given is still checked against its kind
    foreach name [dict keys $kinds] {
        if {[dict get $kinds $name] eq "number" && [dict get $result $name] ne ""} {
            dict set result $name [number [dict get $result $name]]
        }
    }
    return $result
}

proc aqu::within {command option value low high {reason ""}} {
    if {$reason ne ""} {set reason " ($reason)"}
    set slack [expr {1e-9 * max(abs($low), abs($high))}]
    if {$value < $low - $slack} {
        fail $command $option "[show $value] is below [show $low]$reason"
    }
    if {$value > $high + $slack} {
        fail $command $option "[show $value] is above [show $high]$reason"
    }
    return $value
}

# port name -> its index, from 1 in the order of the list of {name direction}
proc aqu::portindex {ports} {
    set index [dict create]
    foreach port $ports {
        dict set index [lindex $port 0] [expr {[dict size $index] + 1}]
    }
    return $index
}

# kit devices

proc aqu::device {command option name class} {
    variable kit
    set base [regsub {^sky130_fd_pr__} $name ""]
    set symbol [file join $kit libs.tech xschem sky130_fd_pr $base.sym]
    if {![regexp {^[a-z0-9_]+$} $base]
        || [info commands ::sky130::sky130_fd_pr__${base}_draw] eq ""
        || ![file exists $symbol]} {
        fail $command $option "'$name' is not a device of the kit"
    }
    if {![string match $class* $base]} {
        fail $command $option "'$name' is not a ${class} device"
    }
    return $base
}

proc aqu::defaults {device} {
    return [::sky130::sky130_fd_pr__${device}_defaults]
}

# cells

# magic answers with the cell's name, or 0
proc aqu::fresh {command name} {
    if {[cellname list exists $name] ni {0 ""}} {
        fail $command -name "cell $name exists already"
    }
}

# runs script in a new cell; a failure deletes every cell it made
proc aqu::build {name script} {
    set before [cellname list allcells]
    cellname create $name
    load $name
    box values 0 0 0 0
    if {[catch {uplevel 1 $script} message options]} {
        # the new cell goes first, as magic keeps a cell that is still placed
        catch {cellname delete $name}
        foreach cell [cellname list allcells] {
            if {$cell ni $before} {
                catch {cellname delete $cell}
            }
        }
        return -options $options $message
    }
    return $name
}

proc aqu::bbox {} {
    set saved [units]
    units microns
    select top cell
    set box [box values]
    select clear
    units {*}[lindex $saved 0]
    return [lmap value $box {fmt $value}]
}

# drawing, in micrometres

proc aqu::rect {layer x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc aqu::pin {net layer x1 y1 x2 y2 index} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $net c $layer
    select area label
    port make $index
    select clear
}

proc aqu::tag {net layer x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $net c $layer
}

proc aqu::via {layer x y} {
    lassign [dict get {via1 {0.13 0.16} via2 {0.2 0.2} via3 {0.2 0.2}} $layer] dx dy
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# a path of the given width through x y pairs, one rectangle a leg
proc aqu::route {layer width points} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# bbox of some layers under an area, through the subcells
proc aqu::extent {layers x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    select area $layers
    set saved [units]
    units microns
    set result [lmap value [select bbox] {fmt $value}]
    units {*}[lindex $saved 0]
    select clear
    return $result
}

proc aqu::shift {instance dx dy} {
    select cell $instance
    move e [fmt $dx]um
    move n [fmt $dy]um
    select clear
}

# places a kit device through its generator and centres it on x y
proc aqu::place {instance device x y parameters} {
    magic::gencell sky130::sky130_fd_pr__$device $instance {*}$parameters
    select cell $instance
    set saved [units]
    units microns
    lassign [box values] x1 y1 x2 y2
    move e [fmt [expr {$x - ($x1 + $x2) / 2.0}]]um
    move n [fmt [expr {$y - ($y1 + $y2) / 2.0}]]um
    lassign [box values] x1 y1 x2 y2
    units {*}[lindex $saved 0]
    select clear
    return [list $x1 $y1 $x2 $y2]
}

# writes the cell and its subcells as .mag, and the cell as GDS
proc aqu::write {cell folder} {
    set folder [file normalize $folder]
    file mkdir [file join $folder mag] [file join $folder gds]
    load $cell
    set cells [lsearch -all -inline -not [cellname list allcells] {(UNNAMED)}]
    set here [pwd]
    cd [file join $folder mag]
    try {
        writeall force {*}$cells
    } finally {
        cd $here
    }
    gds write [file join $folder gds $cell.gds]
}

source [file join $aqu::here xschem.tcl]
source [file join $aqu::here tgate.tcl]
source [file join $aqu::here mimarray.tcl]
source [file join $aqu::here resarray.tcl]
source [file join $aqu::here pair.tcl]
source [file join $aqu::here guardring.tcl]
source [file join $aqu::here lpscdac.tcl]

package provide aqu 0.1
