namespace eval aqu {
    variable transistors {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt pfet_01v8_hvt}
}

# finger order of a pair, a dummy at each end
proc aqu::pairorder {style fingers} {
    set order {}
    if {$style eq "centroid"} {
        for {set k 0} {$k < $fingers / 2} {incr k} {
            lappend order A B B A
        }
    } else {
        for {set k 0} {$k < $fingers} {incr k} {
            lappend order A B
        }
    }
    return [list dummy {*}$order dummy]
}

# units of a mirror from the centre outward, the input side A first, so
# that the output units B sit round it
proc aqu::mirrororder {input output} {
    set count [expr {$input + $output}]
    set plan [arrange centroid 1 $count [list A $input B $output]]
    set order {}
    for {set c 0} {$c < $count} {incr c} {
        lappend order [dict get $plan 0,$c]
    }
    return [list dummy {*}$order dummy]
}

# checks shared by the pair and the mirror: the device, and finger width
# and length against the kit and the tracks over each strip
proc aqu::unitchecks {command type w l} {
    variable transistors
    if {$type ni $transistors} {
        fail $command -type "'$type' is not one of the kit's 1.8 V transistors\
            ([join $transistors {, }])"
    }
    set kit [defaults $type]

    # below 1.5 um the three metal2 tracks no longer fit over a strip, and
    # above 28 um, with a gate as long, the generator loops for ever
    within $command -w $w 1.5 28
    within $command -l $l [dict get $kit lmin] 100 "the kit's models of $type cover\
        [fmt [dict get $kit lmin]] to 100 um"

    # the generator draws a finger about its centre, so a size on the odd
    # 5 nm step would come out 5 nm larger than in the schematic
    foreach option {-w -l} value [list $w $l] {
        if {abs(round($value / 0.01) * 0.01 - $value) > 1e-6} {
            fail $command $option "[fmt $value] is off the 0.01 um grid"
        }
    }
}

# one single-finger device for each entry of order, each in its own tap
# ring, placed at the ring's pitch so that the rings of neighbours share a
# side; a dummy has its strips tied to the ring in metal1 and its gate in li
proc aqu::units_draw {device w l order} {
    set placed {}
    set x 0
    set pitch ""
    foreach role $order {
        set instance u[expr {[llength $placed] + 1}]
        set geometry [mos $instance $device $x 0 [list w $w nf 1 l $l]]
        dict set geometry ring [lmap value [dict get $geometry ring] {snap $value}]
        if {$pitch eq ""} {
            lassign [dict get $geometry ring] rx1 - rx2
            set pitch [snap [expr {$rx2 - $rx1}]]
        }
        dict set geometry role $role
        lappend placed $geometry
        set x [snap [expr {$x + $pitch}]]
    }

    foreach geometry $placed {
        if {[dict get $geometry role] ne "dummy"} continue
        lassign [dict get $geometry ring] rx1 - rx2 ry2
        rect metal1 [expr {$rx1 - 0.115}] -0.2 [expr {$rx2 + 0.115}] 0.2
        set gx [lindex [dict get $geometry gates] 0]
        rect locali [expr {$gx - 0.085}] [dict get $geometry ytop] [expr {$gx + 0.085}] $ry2
    }
    return $placed
}

# strips to metal2 tracks along the row and gate pads to bars above or
# below it; nets gives each role its drain, source, gate and gate side.
# A diode-connected drain is joined to its gate bar over the finger.
proc aqu::units_wire {placed nets tracks} {
    set active [lmap geometry $placed {
        if {[dict get $geometry role] eq "dummy"} continue
        set geometry
    }]
    set x1 [expr {[lindex [dict get [lindex $active 0] strips] 0] - 0.13}]
    set x2 [expr {[lindex [dict get [lindex $active end] strips] end] + 0.13}]
    set gx1 [expr {[lindex [dict get [lindex $active 0] gates] 0] - 0.13}]
    set gx2 [expr {[lindex [dict get [lindex $active end] gates] 0] + 0.13}]

    # tracks, but for a net that only diode-connected drains reach
    set used {}
    foreach geometry $active {
        set role [dict get $nets [dict get $geometry role]]
        lappend used [dict get $role source]
        if {[dict get $role drain] ne [dict get $role gate]} {
            lappend used [dict get $role drain]
        }
    }
    set result [dict create]
    dict for {net y} $tracks {
        if {$net ni $used} continue
        rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
        dict set result $net [list $x1 $y]
    }

    # bars: the pads' row plus 0.1 um outward, as in aqu::row_draw
    set bars [dict create]
    foreach geometry $active {
        set role [dict get $nets [dict get $geometry role]]
        set gate [dict get $role gate]
        set by [expr {[dict get $role side] eq "top"
            ? [dict get $geometry ytop] + 0.1 : [dict get $geometry ybottom] - 0.1}]
        dict set bars $gate $by
        via via1 [lindex [dict get $geometry gates] 0] $by
    }
    dict for {net by} $bars {
        rect metal2 $gx1 [expr {$by - 0.16}] $gx2 [expr {$by + 0.16}]
        if {![dict exists $result $net]} {
            dict set result $net [list $gx1 $by]
        }
    }

    # a gate pad without a via still needs the via's metal1 area
    foreach geometry $placed {
        set side ""
        if {[dict get $geometry role] ne "dummy"} {
            set side [dict get $nets [dict get $geometry role] side]
        }
        set gx [lindex [dict get $geometry gates] 0]
        if {$side ne "top"} {
            set y [dict get $geometry ytop]
            rect metal1 [expr {$gx - 0.13}] [expr {$y - 0.06}] [expr {$gx + 0.13}] [expr {$y + 0.26}]
        }
        if {$side ne "bottom"} {
            set y [dict get $geometry ybottom]
            rect metal1 [expr {$gx - 0.13}] [expr {$y - 0.26}] [expr {$gx + 0.13}] [expr {$y + 0.06}]
        }
    }

    # strips
    foreach geometry $active {
        set role [dict get $nets [dict get $geometry role]]
        lassign [dict get $geometry strips] drain source
        set gx [lindex [dict get $geometry gates] 0]
        via via1 $drain [dict get $tracks [dict get $role drain]]
        via via1 $source [dict get $tracks [dict get $role source]]

        # the diode's drain meets its gate bar in one block of metal2, as
        # separate shapes would leave a notch under the metal2 spacing
        if {[dict get $role drain] eq [dict get $role gate]} {
            set ty [dict get $tracks [dict get $role drain]]
            set by [dict get $bars [dict get $role gate]]
            rect metal2 [expr {min($drain, $gx) - 0.13}] [expr {min($ty, $by) - 0.16}] \
                [expr {max($drain, $gx) + 0.13}] [expr {max($ty, $by) + 0.16}]
        }
    }
    return $result
}

# pins at the left end of each track or bar, and the body on the first ring
proc aqu::units_pins {placed ends ports} {
    set index 0
    foreach port $ports {
        set net [lindex $port 0]
        incr index
        if {$net eq "B"} {
            set rx [lindex [dict get [lindex $placed 0] ring] 0]
            pin B metal1 [expr {$rx - 0.1}] -0.1 [expr {$rx + 0.1}] 0.1 $index
            continue
        }
        lassign [dict get $ends $net] x y
        pin $net metal2 $x [expr {$y - 0.16}] [expr {$x + 0.26}] [expr {$y + 0.16}] $index
    }
}

# one schematic device for each role, its width the sum of its fingers
proc aqu::units_devices {device w l order nets} {
    set devices {}
    foreach role [concat [lsort -unique [lsearch -all -inline -not $order dummy]] dummy] {
        set count [llength [lsearch -all $order $role]]
        if {$role eq "dummy"} {
            set pins {D B G B S B}
        } else {
            set net [dict get $nets $role]
            set pins [list D [dict get $net drain] G [dict get $net gate] S [dict get $net source]]
        }
        lappend devices [dict create symbol sky130_fd_pr/$device.sym name M[expr {[llength $devices] + 1}] \
            values [list L [fmt $l] W [fmt [expr {$w * $count}]] nf $count mult 1 \
                model $device spiceprefix X] \
            nets [concat $pins {B B}]]
    }
    return $devices
}

# draws, wires and pins the fingers in order and writes the schematic;
# tracks names the nets of the upper, middle and lower track
proc aqu::units_cell {name device w l order nets ports tracks} {
    set w [snap $w]
    set l [snap $l]
    set reach [snap [expr {max(0.5, $w / 4.0)}]]
    lassign $tracks upper middle lower

    build $name {
        set placed [units_draw $device $w $l $order]
        set ends [units_wire $placed $nets [list $upper $reach $middle 0 $lower -$reach]]
        units_pins $placed $ends $ports
        xschem::write $name $ports [units_devices $device $w $l $order $nets]
    }
    return $name
}

proc aqu::pair {args} {
    set command aqu::pair
    set o [options $command {
        {-name name aqu_pair}
        {-type device nfet_01v8 {}}
        {-w number 4}
        {-l number 0.5}
        {-fingers integer 4}
        {-style choice interdigit {interdigit centroid}}
    } $args]
    dict with o {}
    set name ${-name}
    set type ${-type}

    unitchecks $command $type ${-w} ${-l}
    within $command -fingers ${-fingers} 1 16
    if {${-style} eq "centroid" && ${-fingers} % 2} {
        fail $command -fingers "${-fingers} is odd, and -style centroid needs an even count"
    }
    fresh $command $name

    set nets {
        A {drain DA source S gate GA side top}
        B {drain DB source S gate GB side bottom}
    }
    return [units_cell $name $type ${-w} ${-l} [pairorder ${-style} ${-fingers}] $nets \
        {{DA out} {DB out} {GA in} {GB in} {S inout} {B inout}} {DA S DB}]
}

proc aqu::mirror {args} {
    set command aqu::mirror
    set o [options $command {
        {-name name aqu_mirror}
        {-type device nfet_01v8 {}}
        {-ratio list 1:4}
        {-w number 2}
        {-l number 1}
    } $args]
    dict with o {}
    set name ${-name}
    set type ${-type}

    unitchecks $command $type ${-w} ${-l}
    if {![regexp {^([0-9]+):([0-9]+)$} ${-ratio} -> input output]} {
        fail $command -ratio "'${-ratio}' is not two unit counts as input:output"
    }
    set input [integer $input]
    set output [integer $output]
    within $command -ratio $input 1 16 "input units"
    within $command -ratio $output 1 16 "output units"
    fresh $command $name

    set nets {
        A {drain IN source S gate IN side top}
        B {drain OUT source S gate IN side top}
    }
    return [units_cell $name $type ${-w} ${-l} [mirrororder $input $output] $nets \
        {{IN in} {OUT out} {S inout} {B inout}} {IN S OUT}]
}
