# numbers on the lines of named rules in the kit's Magic deck, in um, as
# a dict of lists; the deck counts in nanometres
proc aqu::rules {names} {
    variable kit
    variable pdk
    set path [file join $kit libs.tech magic $pdk.tech]
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines [split [regsub -all {\\[ \t]*\n} $text " "] \n]
    set result [dict create]
    foreach name $names {
        set index [lsearch -glob $lines "*($name)\"*"]
        if {$index < 0} {
            error "no rule $name in $path"
        }
        set numbers [regexp -all -inline {(?:^|\s)[0-9]+(?=\s)} [lindex $lines $index]]
        dict set result $name [lmap number $numbers {expr {[string trim $number] / 1000.0}}]
    }
    return $result
}

# ports of an xschem symbol that aqu wrote, as {name direction}
proc aqu::symbolports {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set ports {}
    foreach {line name direction} [regexp -all -inline -line \
        {^B 5 .*\{name=(\S+) dir=(\w+)\}} $text] {
        lappend ports [list $name $direction]
    }
    return $ports
}

# name, layer, box and the box of the metal under it of each port label
# of the edit cell, in port order
proc aqu::portlabels {command cell ports} {
    set carriers {
        locali {locali psc nsc pdc ndc pc mcon} metal1 {metal1 mcon via1}
        metal2 {metal2 via1 via2} metal3 {metal3 via2 via3} metal4 {metal4 via3 via4}
        metal5 {metal5 via4}
    }
    set saved [units]
    units microns
    set labels {}

    # magic's findlabel misses the labels of a cell just loaded until
    # something in it has been selected
    select top cell
    select clear
    try {
        foreach port $ports {
            set net [lindex $port 0]
            if {[catch {findlabel $net}]} {
                fail $command -cell "port $net of $cell has no label in the layout"
            }
            set box [lmap value [box values] {fmt $value}]
            select clear
            select area labels
            set layer ""
            foreach label [lindex [what -list] 1] {
                lassign $label text type owner
                if {$text eq $net && $owner eq ""} {
                    set layer $type
                }
            }
            select clear
            if {![dict exists $carriers $layer]} {
                fail $command -cell "port $net of $cell has no label on metal or li1"
            }

            # magic may have stretched the label past the metal under it;
            # each type is read alone, as magic's selection warns of
            # stacked contacts
            set under {}
            foreach type [dict get $carriers $layer] {
                select area $type
                select less area labels
                if {[lindex [what -list] 0] ne {}} {
                    lassign [select bbox] ux1 uy1 ux2 uy2
                    if {$under ne {}} {
                        lassign $under vx1 vy1 vx2 vy2
                        set ux1 [expr {min($ux1, $vx1)}]
                        set uy1 [expr {min($uy1, $vy1)}]
                        set ux2 [expr {max($ux2, $vx2)}]
                        set uy2 [expr {max($uy2, $vy2)}]
                    }
                    set under [lmap value [list $ux1 $uy1 $ux2 $uy2] {fmt $value}]
                }
                select clear
            }
            lappend labels [list $net $layer $box $under]
        }
    } finally {
        units {*}[lindex $saved 0]
    }
    return $labels
}

# a rectangle ring between an inner and an outer box
proc aqu::frame {layer inner outer} {
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    rect $layer $ox1 $oy1 $ox2 $iy1
    rect $layer $ox1 $iy2 $ox2 $oy2
    rect $layer $ox1 $iy1 $ix1 $iy2
    rect $layer $ix2 $iy1 $ox2 $iy2
}

# one row of cuts along each side of a ring of width w, centred on the
# ring; the rows of the top and bottom run over the corners and end
# inside them by end, the side rows keep gap from them
proc aqu::cuts {layer size end gap outer w} {
    lassign $outer ox1 oy1 ox2 oy2
    set inset [snap [expr {($w - $size) / 2.0}]]
    foreach y [list [expr {$oy1 + $inset}] [expr {$oy2 - $inset - $size}]] {
        rect $layer [expr {$ox1 + $end}] $y [expr {$ox2 - $end}] [expr {$y + $size}]
    }
    set y1 [expr {$oy1 + $inset + $size + $gap}]
    set y2 [expr {$oy2 - $inset - $size - $gap}]
    if {$y2 - $y1 >= $size} {
        foreach x [list [expr {$ox1 + $inset}] [expr {$ox2 - $inset - $size}]] {
            rect $layer $x $y1 [expr {$x + $size}] $y2
        }
    }
}

proc aqu::guardring {args} {
    set command aqu::guardring
    set o [options $command {
        {-name name aqu_guardring}
        {-cell name {}}
        {-around list {}}
        {-kind choice pdiff {pdiff ndiff}}
        {-net name {}}
        {-width number {}}
        {-space number {}}
    } $args]
    dict with o {}
    set name ${-name}
    set kind ${-kind}
    set net [expr {${-net} ne "" ? ${-net} : [dict get {pdiff VSS ndiff VDD} $kind]}]

    # the box, in um and on the grid
    set around ${-around}
    if {$around eq ""} {
        fail $command -around "needs a box x1 y1 x2 y2, such as \[aqu::bbox\]"
    }
    if {[llength $around] != 4} {
        fail $command -around "'$around' is not four numbers x1 y1 x2 y2"
    }
    set box {}
    foreach value $around {
        if {![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $value]} {
            fail $command -around "'$value' is not a number in um"
        }
        scan $value %g number
        if {abs([snap $number] - $number) > 1e-6} {
            fail $command -around "[fmt $number] is off the [fmt $aqu::grid] grid"
        }
        lappend box [snap $number]
    }
    lassign $box x1 y1 x2 y2
    if {$x1 >= $x2 || $y1 >= $y2} {
        fail $command -around "'$around' is not in order, x1 < x2 and y1 < y2"
    }

    # width and spacing from the kit's rules: a row of licon and of mcon
    # with metal1 round it, and room for any device at the box's edge
    set rule [rules {licon.1 licon.2 licon.7 mcon.1 mcon.2 met1.3b met1.4 met1.5 li.3
        diff/tap.3 diff/tap.9 diff/tap.10 diff/tap.11 nwell.1 nwell.2a}]
    foreach key [dict keys $rule] {
        set $key [lindex [dict get $rule $key] 0]
    }
    lassign [dict get $rule met1.3b] wide widespace
    set narrowest [expr {max(${licon.1}, ${mcon.1} + 2 * ${met1.4})}]
    set widest [expr {$wide - $aqu::grid}]
    set enclosure ${diff/tap.10}
    if {$kind eq "pdiff"} {
        set least [expr {max(${diff/tap.3}, ${diff/tap.11}, ${li.3}, $widespace)}]
        set reason "tap to diffusion, to n-well and metal1 to wide metal1"
    } else {
        set least [expr {$enclosure + max(${nwell.2a}, ${diff/tap.9})}]
        set reason "n-well enclosure of the tap and n-well spacing"
    }
    set width [expr {${-width} eq "" ? $narrowest : ${-width}}]
    set space [expr {${-space} eq "" ? $least : ${-space}}]
    within $command -width $width $narrowest $widest \
        "a row of contacts at least, and metal1 under the wide-metal rule"
    within $command -space $space $least 100 $reason
    foreach option {-width -space} value [list $width $space] {
        if {abs([snap $value] - $value) > 1e-6} {
            fail $command $option "[fmt $value] is off the [fmt $aqu::grid] grid"
        }
    }
    set width [snap $width]
    set space [snap $space]

    # the enclosed cell: the edit cell unless named, with its own symbol
    set cell ${-cell}
    if {$cell eq ""} {
        set cell [cellname list self]
        if {$cell in {"" "(UNNAMED)"}} {
            fail $command -cell "no edit cell to enclose"
        }
    } elseif {[cellname list exists $cell] in {0 ""}} {
        fail $command -cell "no cell $cell"
    }
    set symbol [file join $aqu::xschemdir $cell.sym]
    if {![file exists $symbol]} {
        fail $command -cell "cell $cell has no symbol $symbol"
    }
    set ports [symbolports $symbol]
    fresh $command $name

    # the cell's extent and port labels, read with it as the edit cell
    if {[cellname list self] ne $cell} {
        load $cell
    }
    lassign [bbox] cx1 cy1 cx2 cy2
    if {$cx1 < $x1 - 1e-6 || $cy1 < $y1 - 1e-6 || $cx2 > $x2 + 1e-6 || $cy2 > $y2 + 1e-6} {
        fail $command -around "'$around' does not contain cell $cell ($cx1 $cy1 $cx2 $cy2)"
    }
    set labels [portlabels $command $cell $ports]

    # a p+ ring shares the substrate with the cell's own p+ taps, so it
    # must carry the port that those taps are on
    set names [lmap port $ports {lindex $port 0}]
    if {$kind eq "pdiff" && $net ni $names} {
        box values [fmt $cx1]um [fmt $cy1]um [fmt $cx2]um [fmt $cy2]um
        select area psd,psc
        set taps [lindex [what -list] 0]
        select clear
        if {$taps ne {}} {
            fail $command -net "$net is no port of $cell, whose own p+ taps tie the\
                substrate; name the port on those taps"
        }
    }

    # ports: the cell's, and the ring's unless it is one of them
    set schematicports $ports
    if {$net ni $names} {
        lappend schematicports [list $net inout]
    }
    set pins [dict create]
    foreach pin $names {
        dict set pins $pin $pin
    }
    set device [dict create symbol [file tail $symbol] name x1 values {} nets $pins]

    set inner [list [expr {$x1 - $space}] [expr {$y1 - $space}] \
        [expr {$x2 + $space}] [expr {$y2 + $space}]]
    set outer [list [expr {$x1 - $space - $width}] [expr {$y1 - $space - $width}] \
        [expr {$x2 + $space + $width}] [expr {$y2 + $space + $width}]]
    lassign [dict get {pdiff {psd psc} ndiff {nsd nsc}} $kind] tap contact
    set end [expr {max(${licon.7}, ${met1.5})}]

    build $name {
        box values 0 0 0 0
        set instance [getcell $cell child 0 0 parent 0 0]
        select cell $instance
        identify x1
        select clear

        # tap, its contacts, li1 and metal1 over the whole ring
        frame $tap $inner $outer
        cuts $contact ${licon.1} $end ${licon.2} $outer $width
        frame locali $inner $outer
        frame metal1 $inner $outer
        cuts mcon ${mcon.1} $end ${mcon.2} $outer $width

        # the n-well keeps its enclosure inside and its width outside
        if {$kind eq "ndiff"} {
            set grow [expr {max($enclosure, ${nwell.1} - $enclosure - $width)}]
            lassign $inner ix1 iy1 ix2 iy2
            lassign $outer ox1 oy1 ox2 oy2
            frame nwell [list [expr {$ix1 + $enclosure}] [expr {$iy1 + $enclosure}] \
                    [expr {$ix2 - $enclosure}] [expr {$iy2 - $enclosure}]] \
                [list [expr {$ox1 - $grow}] [expr {$oy1 - $grow}] \
                    [expr {$ox2 + $grow}] [expr {$oy2 + $grow}]]
        }

        # the cell's ports again in this cell, each on a copy of the metal
        # under it, as magic ties a label only to paint of its own cell;
        # then the ring's pin on the middle of its bottom side
        set index 0
        foreach label $labels {
            lassign $label port layer place under
            if {$under ne {}} {
                lassign $under ux1 uy1 ux2 uy2
                if {$ux2 > $ux1 && $uy2 > $uy1} {
                    rect $layer {*}$under
                }
            }
            pin $port $layer {*}$place [incr index]
        }
        lassign $outer ox1 oy1 ox2
        set middle [snap [expr {($ox1 + $ox2) / 2.0}]]
        set position [lsearch -exact $names $net]
        set index [expr {$position < 0 ? [llength $names] + 1 : $position + 1}]
        pin $net metal1 $middle $oy1 [expr {$middle + $width}] [expr {$oy1 + $width}] $index

        xschem::write $name $schematicports [list $device]
    }

    return $name
}
