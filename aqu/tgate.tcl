# the generator draws a gate about its centre, so a size on an odd 5 nm
# step comes out 5 nm larger than the schematic's
proc aqu::centred {size} {
    return [expr {abs(round($size * 100) - $size * 100) < 1e-4}]
}

# one finger under widest, or an even count of fingers of at most widest
# in 0.01 um steps, so that X sits on the inner strips
proc aqu::fingers {command option width widest narrowest} {
    if {$width < $widest - 1e-9 && [centred $width]} {
        return 1
    }
    for {set count 2} {$count <= 400} {incr count 2} {
        set finger [expr {$width / $count}]
        if {$finger > $widest + 1e-9} continue
        if {$finger < $narrowest - 1e-9} break
        if {[centred $finger]} {
            return $count
        }
    }
    fail $command $option "[fmt $width] is neither one finger under [fmt $widest] nor an even\
        number of fingers of [fmt $narrowest] to [fmt $widest] in 0.01 um steps"
}

# places a kit transistor with its tap ring, its left edge on x and its
# strips centred on y, and tells where the generator put the strips, the
# gate pads and the ring
proc aqu::mos {instance device x y parameters} {
    set pads both
    foreach key {w nf l pads} {
        if {[dict exists $parameters $key]} {
            set $key [dict get $parameters $key]
        }
    }

    # the generator alternates the pads of short fingers, top and bottom
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set topc [expr {$alternate || $pads ne "bottom"}]
    set botc [expr {$alternate || $pads ne "top"}]

    # measured away from the rest, as the area is read through all cells
    lassign [place $instance $device -1000 -1000 [list w $w l $l nf $nf guard 1 topc $topc botc $botc \
        viagl 100 viagr 100]] x1 y1 x2 y2
    lassign [extent ndiffc,pdiffc $x1 $y1 $x2 $y2] sx1 sy1 sx2 sy2
    lassign [extent psc,nsc $x1 $y1 $x2 $y2] rx1 ry1 rx2 ry2
    set cy [expr {($sy1 + $sy2) / 2.0}]
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $cy}]
    set ytop ""
    set ybottom ""
    if {$topc} {
        lassign [extent pc $x1 $cy $x2 $y2] - py1 - py2
        set ytop [snap [expr {($py1 + $py2) / 2.0 + $dy}]]
    }
    if {$botc} {
        lassign [extent pc $x1 $y1 $x2 $cy] - py1 - py2
        set ybottom [snap [expr {($py1 + $py2) / 2.0 + $dy}]]
    }
    shift $instance $dx $dy

    # contacts are 0.17 um wide, so strips and ring lie 0.085 um inside
    set first [expr {$sx1 + 0.085 + $dx}]
    set pitch [expr {($sx2 - $sx1 - 0.17) / $nf}]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [snap [expr {$first + $j * $pitch}]]
    }
    set gates {}
    set top {}
    set bottom {}
    for {set k 0} {$k < $nf} {incr k} {
        set gx [snap [expr {$first + ($k + 0.5) * $pitch}]]
        lappend gates $gx
        if {$topc && (!$alternate || $k % 2)} {lappend top $gx}
        if {$botc && (!$alternate || $k % 2 == 0)} {lappend bottom $gx}
    }
    return [dict create instance $instance box [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
            [expr {$x2 + $dx}] [expr {$y2 + $dy}]] \
        cx [expr {($x1 + $x2) / 2.0 + $dx}] cy $y \
        strips $strips gates $gates top $top bottom $bottom ytop $ytop ybottom $ybottom \
        alternate $alternate \
        ring [list [expr {$rx1 + 0.085 + $dx}] [expr {$ry1 + 0.085 + $dy}] \
            [expr {$rx2 - 0.085 + $dx}] [expr {$ry2 - 0.085 + $dy}]]]
}

proc aqu::moved {geometry dx dy} {
    foreach key {box ring} {
        lassign [dict get $geometry $key] x1 y1 x2 y2
        dict set geometry $key [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
            [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    foreach key {strips gates top bottom} {
        dict set geometry $key [lmap value [dict get $geometry $key] {expr {$value + $dx}}]
    }
    dict set geometry cx [expr {[dict get $geometry cx] + $dx}]
    foreach key {cy ytop ybottom} {
        if {[dict get $geometry $key] ne ""} {
            dict set geometry $key [expr {[dict get $geometry $key] + $dy}]
        }
    }
    foreach key {tbar bbar} {
        if {[dict exists $geometry $key]} {
            lassign [dict get $geometry $key] x1 x2 y
            dict set geometry $key [list [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$y + $dy}]]
        }
    }
    return $geometry
}

# a row of transistors on one centre line, or on one of its tracks; each
# strip goes to a net on a metal2 track above or below the line, a net that
# is the device's body to a bar across its own ring, and the gate pads to
# bars above and below
proc aqu::row_draw {parameters} {
    set anchor ""
    set bottom ""
    set extend {}
    dict with parameters {}

    set placed {}
    set x 0
    foreach device $devices {
        set x [expr {$x + [dict get $device gap]}]
        set offset 0
        if {[dict exists $device track]} {
            set offset [expr {[dict get $tracks [dict get $device track]] * $reach}]
        }
        set geometry [mos [dict get $device instance] [dict get $device device] $x $offset $device]
        lappend placed [dict merge $device $geometry]
        set x [lindex [dict get $geometry box] 2]
    }

    # anchor: the centre of one device on a given x; bottom: the lowest edge
    set dx 0
    set dy $y
    if {$anchor ne ""} {
        lassign $anchor index ax
        set dx [expr {$ax - [dict get [lindex $placed $index] cx]}]
    }
    if {$bottom ne ""} {
        set low [tcl::mathfunc::min {*}[lmap device $placed {lindex [dict get $device box] 1}]]
        set dy [expr {$bottom - $low}]
    }
    set placed [lmap device $placed {
        shift [dict get $device instance] $dx $dy
        moved $device $dx $dy
    }]
    set y $dy
    set left [tcl::mathfunc::min {*}[lmap device $placed {lindex [dict get $device box] 0}]]
    set right [tcl::mathfunc::max {*}[lmap device $placed {lindex [dict get $device box] 2}]]

    # strips
    set spans [dict create]
    foreach device $placed {
        set strips [dict get $device strips]
        set body [dict get $device body]
        for {set j 0} {$j < [llength $strips]} {incr j} {
            set net [dict get $device [expr {$j % 2 ? "inner" : "outer"}]]
            set sy [expr {$y + [dict get $tracks $net] * $reach}]
            via via1 [lindex $strips $j] $sy
            if {$net ne $body} {
                dict lappend spans $net [lindex $strips $j]
            }
        }
        if {$body in [list [dict get $device inner] [dict get $device outer]]} {
            set sy [expr {$y + [dict get $tracks $body] * $reach}]
            lassign [dict get $device ring] rx1 - rx2
            via via1 $rx1 $sy
            via via1 $rx2 $sy
            rect metal2 [expr {$rx1 - 0.13}] [expr {$sy - 0.16}] [expr {$rx2 + 0.13}] [expr {$sy + 0.16}]
        }
    }

    # the body bars of abutting devices on one net are one bar
    foreach a [lrange $placed 0 end-1] b [lrange $placed 1 end] {
        set net [dict get $a body]
        if {[dict get $b gap] != 0 || [dict get $b body] ne $net} continue
        if {$net ni [list [dict get $a inner] [dict get $a outer]]} continue
        if {$net ni [list [dict get $b inner] [dict get $b outer]]} continue
        set sy [expr {$y + [dict get $tracks $net] * $reach}]
        rect metal2 [lindex [dict get $a ring] 2] [expr {$sy - 0.16}] [lindex [dict get $b ring] 0] [expr {$sy + 0.16}]
    }
    set bars [dict create]
    dict for {net xs} $spans {
        set sy [expr {$y + [dict get $tracks $net] * $reach}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        if {[dict exists $extend $net]} {
            if {[dict get $extend $net] eq "left"} {set x1 $left} else {set x2 $right}
        }
        rect metal2 $x1 [expr {$sy - 0.16}] $x2 [expr {$sy + 0.16}]
        dict set bars $net [list $x1 $x2 $sy]
    }

    # gate pads to a bar on each side that has them, the bars of
    # alternating pads joined on metal3 over the first finger
    set placed [lmap device $placed {
        set joined [expr {[dict get $device alternate] && [dict get $device join] eq "inner"}]
        set first [lindex [dict get $device gates] 0]
        foreach key {tbar bbar} side {top bottom} at {ytop ybottom} sense {1 -1} {
            set xs [dict get $device $side]
            if {$xs eq {}} continue
            set by [expr {[dict get $device $at] + $sense * 0.1}]
            foreach gx $xs {
                via via1 $gx $by
            }
            set bar [list [expr {[lindex $xs 0] - 0.13}] [expr {[lindex $xs end] + 0.13}] $by]
            if {$joined && $key eq "tbar"} {
                lset bar 0 [expr {min([lindex $bar 0], $first - 0.2)}]
            }
            rect metal2 [lindex $bar 0] [expr {$by - 0.16}] [lindex $bar 1] [expr {$by + 0.16}]
            dict set device $key $bar
        }
        if {$joined} {
            set y1 [lindex [dict get $device bbar] 2]
            set y2 [lindex [dict get $device tbar] 2]
            via via2 $first $y1
            via via2 $first $y2
            rect metal3 [expr {$first - 0.2}] $y1 [expr {$first + 0.2}] $y2
        }
        set device
    }]

    set result [dict create y $y reach $reach left $left right $right bars $bars \
        top [tcl::mathfunc::max {*}[lmap device $placed {lindex [dict get $device box] 3}]] \
        bottom [tcl::mathfunc::min {*}[lmap device $placed {lindex [dict get $device box] 1}]]]
    foreach device $placed {
        dict set result devices [dict get $device instance] $device
    }
    return $result
}

# the first attempt: an nfet and a pfet side by side between X and Y
proc aqu::single_draw {parameters} {
    dict with parameters {}

    set common [list guard 1 viagl 100 viagr 100]
    set nbox [place xn $ntype 0 0 [concat [list w $wn nf $nn l $l] $common]]
    set pbox [place xp $ptype 0 0 [concat [list w $wp nf $np l $lp] $common]]
    set nhalf [expr {([lindex $nbox 2] - [lindex $nbox 0]) / 2.0}]
    set phalf [expr {([lindex $pbox 2] - [lindex $pbox 0]) / 2.0}]
    set px [snap [expr {$nhalf + 1.0 + $phalf}]]
    select cell xp
    move e [fmt $px]um
    select clear

    # strip pitch of the generator: gate plus two contact spacings
    set reach [expr {min($wn, $wp) / 4.0}]
    set sides {}
    foreach cx [list 0 $px] count [list $nn $np] width [list $wn $wp] gap {0.275 0.32} \
        length [list $l $lp] {
        set half [snap [expr {($count > 1 ? max($length, 0.185) : $length) / 2.0}]]
        set pitch [expr {2 * ($half + 0.29) - 0.29}]
        set alternate [expr {$count > 1 && $length < 0.26}]
        lappend sides [list $cx $count $width $gap $pitch $alternate]
    }

    # inner strips to X above the centre line, outer strips to Y below
    set xs {}
    foreach side $sides {
        lassign $side cx count width gap pitch
        for {set j 0} {$j <= $count} {incr j} {
            set sx [expr {$cx + ($j - $count / 2.0) * $pitch}]
            lappend xs $sx
            set sy [expr {$j % 2 ? $reach : -$reach}]
            rect via1 [expr {$sx - 0.13}] [expr {$sy - 0.16}] [expr {$sx + 0.13}] [expr {$sy + 0.16}]
        }
    }
    set left [expr {[lindex $xs 0] - 0.13}]
    set right [expr {[lindex $xs end] + 0.13}]
    rect metal2 $left [expr {$reach - 0.16}] $right [expr {$reach + 0.16}]
    rect metal2 $left [expr {-$reach - 0.16}] $right [expr {-$reach + 0.16}]
    pin X metal2 $left [expr {$reach - 0.16}] [expr {$left + 0.26}] [expr {$reach + 0.16}] 1
    pin Y metal2 $left [expr {-$reach - 0.16}] [expr {$left + 0.26}] [expr {-$reach + 0.16}] 2

    # gate pads to a bar above and below each device, bars joined on metal3
    set joins [list [expr {[lindex $nbox 0] - 0.6}] [expr {$px + $phalf + 0.6}]]
    foreach side $sides join $joins gate {EN ENB} index {3 4} {
        lassign $side cx count width gap pitch alternate
        set pady [expr {$width / 2.0 + $gap}]
        set bars {}
        foreach sense {1 -1} {
            set y [expr {$sense * ($pady + 0.1)}]
            lappend bars $y
            for {set k 0} {$k < $count} {incr k} {
                if {$alternate && ($k % 2 == 0) == ($sense > 0)} continue
                set gx [expr {$cx + ($k - ($count - 1) / 2.0) * $pitch}]
                rect via1 [expr {$gx - 0.13}] [expr {$y - 0.16}] [expr {$gx + 0.13}] [expr {$y + 0.16}]
            }
            set first [expr {$cx - ($count - 1) / 2.0 * $pitch - 0.13}]
            set last [expr {$cx + ($count - 1) / 2.0 * $pitch + 0.13}]
            rect metal2 [expr {min($first, $join - 0.2)}] [expr {$y - 0.16}] \
                [expr {max($last, $join + 0.2)}] [expr {$y + 0.16}]
            rect via2 [expr {$join - 0.2}] [expr {$y - 0.2}] [expr {$join + 0.2}] [expr {$y + 0.2}]
        }
        rect metal3 [expr {$join - 0.2}] [lindex $bars 1] [expr {$join + 0.2}] [lindex $bars 0]
        pin $gate metal3 [expr {$join - 0.2}] -0.2 [expr {$join + 0.2}] 0.2 $index
    }

    # taps: the generator's rings carry metal1 on their sides
    set ring [expr {[lindex $nbox 0] + 0.2}]
    pin VSS metal1 [expr {$ring - 0.1}] -0.1 [expr {$ring + 0.1}] 0.1 5
    set ring [expr {[lindex $pbox 2] + $px - 0.2}]
    pin $wellnet metal1 [expr {$ring - 0.1}] -0.1 [expr {$ring + 0.1}] 0.1 6
}

# the transistors of S2 in row order, each with its finger width w, the
# nets of its inner and outer strips, its gate and its body: the X half, the
# Y half and the midpoint reset, or the first attempt's pair
proc aqu::s2_devices {parameters} {
    dict with parameters {}

    set nx [list instance xnx device $ntype w $wn nf $nn l $l pads bottom gate EN body VSS \
        join inner gap 0]
    set px [list instance xpx device $ptype w $wp nf $np l $lp pads top gate $gate body $well \
        join inner gap 1.0]
    if {$structure ne "tee"} {
        return [list [concat $nx {inner X outer Y}] [concat $px {inner X outer Y}]]
    }
    return [list \
        [concat $nx {inner X outer M}] \
        [concat $px {inner X outer M}] \
        [list instance xpy device $ptype w $wpy nf $npy l $lpy pads top inner Y outer M \
            gate $gate body $well join inner gap 0] \
        [list instance xny device $ntype w $wn nf $nn l $l pads bottom inner Y outer M \
            gate EN body VSS join inner gap 1.0] \
        [list instance xnr device $ntype w 1 nf 1 l $l pads bottom inner VREFN outer M \
            gate RST body VSS join inner gap 1.0 track M]]
}

# the driver's transistors in row order: the clamp, the inverter to its
# gate K, and the two inverters to the bottom plate P of Cb
proc aqu::driver_devices {parameters} {
    dict with parameters {}

    return [list \
        [list instance xc device pfet_01v8 w $wc nf $nc l 0.15 pads top inner G outer VREFP \
            gate K body VREFP join none gap 0] \
        [list instance xpk device pfet_01v8 w 6 nf 1 l 0.15 pads top inner K outer VREFP \
            gate ENB body VREFP join none gap 0] \
        [list instance xnk device nfet_01v8 w 2 nf 2 l 0.15 pads top inner K outer VSS \
            gate ENB body VSS join inner gap 1.0] \
        [list instance xn1 device nfet_01v8 w 1 nf 1 l 0.15 pads top inner PN outer VSS \
            gate ENB body VSS join none gap 0] \
        [list instance xp1 device pfet_01v8 w 1 nf 1 l 0.3 pads top inner PN outer VDD \
            gate ENB body VDD join none gap 1.0] \
        [list instance xp2 device pfet_01v8 w 2 nf 2 l 0.15 pads top inner P outer VDD \
            gate PN body VDD join inner gap 0] \
        [list instance xn2 device nfet_01v8 w 4 nf 2 l 0.15 pads top inner P outer VSS \
            gate PN body VSS join none gap 1.0]]
}

# schematic devices of a row's transistors, M1 up, each with its drain on
# the inner strips and its width the sum of its fingers
proc aqu::mosdevices {transistors} {
    set devices {}
    foreach transistor $transistors {
        set model [dict get $transistor device]
        set nf [dict get $transistor nf]
        lappend devices [dict create symbol sky130_fd_pr/$model.sym name M[expr {[llength $devices] + 1}] \
            values [list L [fmt [dict get $transistor l]] W [fmt [expr {[dict get $transistor w] * $nf}]] \
                nf $nf mult 1 model $model spiceprefix X] \
            nets [list D [dict get $transistor inner] G [dict get $transistor gate] \
                S [dict get $transistor outer] B [dict get $transistor body]]]
    }
    return $devices
}

# metal1 ties from the left side of each device's ring up to a rail at y,
# with their vias; their x
proc aqu::ringties {devices y} {
    set xs {}
    foreach device $devices {
        lassign [dict get $device ring] rx - - ry
        rect metal1 [expr {$rx - 0.115}] [expr {$ry - 0.3}] [expr {$rx + 0.115}] [expr {$y + 0.16}]
        via via1 $rx $y
        lappend xs $rx
    }
    return $xs
}

# a VSS rail on metal2 over a row at y, the rings tied up to it and the
# pin at its left end
proc aqu::vssrail {devices y index} {
    set xs [ringties $devices $y]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    rect metal2 $x1 [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    pin VSS metal2 $x1 [expr {$y - 0.2}] [expr {$x1 + 0.4}] [expr {$y + 0.2}] $index
    return $xs
}

# S2 as one row; EN and RST leave below, the pfet gates meet in a bar
# above, and VSS runs in a rail over the row
proc aqu::tee_draw {parameters} {
    dict with parameters {}

    if {$structure eq "tee"} {
        set tracks {X 1 Y 1 M -1 VREFN -1}
        set extend {X left Y right VREFN right}
    } else {
        set tracks {X 1 Y -1}
        set extend {X left Y left}
    }

    # tracks a quarter of the narrowest finger off the line, and far
    # enough apart for metal2; the reset sits on its track instead
    set narrow [tcl::mathfunc::min {*}[lmap device $devices {
        if {[dict exists $device track]} continue
        dict get $device w
    }]]
    set row [row_draw [dict create devices $devices tracks $tracks extend $extend y 0 \
        reach [expr {max(0.25, $narrow / 4.0)}]]]
    set placed [dict get $row devices]
    set nfets [lmap device [dict values $placed] {
        if {[dict get $device body] ne "VSS"} continue
        set device
    }]
    set pfets [lmap device [dict values $placed] {
        if {[dict get $device body] eq "VSS"} continue
        set device
    }]

    # signal pins at the ends of their tracks
    dict for {net side} $extend {
        lassign [dict get $row bars $net] x1 x2 y
        set x [expr {$side eq "left" ? $x1 : $x2 - 0.26}]
        pin $net metal2 $x [expr {$y - 0.16}] [expr {$x + 0.26}] [expr {$y + 0.16}] [dict get $ports $net]
    }
    if {$structure eq "tee"} {
        lassign [dict get $row bars M] x1 x2 y
        set mx [expr {($x1 + $x2) / 2.0}]
        tag M metal2 [expr {$mx - 0.13}] [expr {$y - 0.16}] [expr {$mx + 0.13}] [expr {$y + 0.16}]
    }

    # pfet gates: one bar across the top, a jog where the pads differ in height
    set first [lindex $pfets 0]
    set last [lindex $pfets end]
    lassign [dict get $first tbar] gx1 - gy
    foreach a [lrange $pfets 0 end-1] b [lrange $pfets 1 end] {
        lassign [dict get $a tbar] - ax ay
        lassign [dict get $b tbar] bx - by
        set middle [lindex [dict get $a box] 2]
        route metal2 0.32 [list [expr {$ax - 0.16}] $ay $middle $ay $middle $by [expr {$bx + 0.16}] $by]
    }
    if {$gate eq "ENB"} {
        pin ENB metal2 $gx1 [expr {$gy - 0.16}] [expr {$gx1 + 0.26}] [expr {$gy + 0.16}] [dict get $ports ENB]
    } else {
        tag G metal2 $gx1 [expr {$gy - 0.16}] [expr {$gx1 + 0.26}] [expr {$gy + 0.16}]
    }

    # pfet rings joined where they abut, the well pin on the first
    foreach a [lrange $pfets 0 end-1] b [lrange $pfets 1 end] {
        set cy [dict get $a cy]
        rect metal1 [expr {[lindex [dict get $a ring] 2] - 0.1}] [expr {$cy - 0.2}] \
            [expr {[lindex [dict get $b ring] 0] + 0.1}] [expr {$cy + 0.2}]
    }
    set rx [lindex [dict get $first ring] 0]
    pin $well metal1 [expr {$rx - 0.1}] -0.1 [expr {$rx + 0.1}] 0.1 [dict get $ports $well]

    # EN and RST: stubs from the bottom pads to a line under the row
    set low [expr {[dict get $row bottom] - 0.4}]
    set stubs {}
    foreach device $nfets {
        lassign [dict get $device bbar] x1 - by
        set sx [expr {$x1 + 0.13}]
        rect metal2 [expr {$sx - 0.13}] [expr {$low - 0.16}] [expr {$sx + 0.13}] $by
        dict lappend stubs [dict get $device gate] $sx
    }
    dict for {net xs} $stubs {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        rect metal2 $x1 [expr {$low - 0.16}] $x2 [expr {$low + 0.16}]
        pin $net metal2 $x1 [expr {$low - 0.16}] [expr {$x1 + 0.26}] [expr {$low + 0.16}] [dict get $ports $net]
    }

    set rail [expr {[dict get $row top] + 0.6}]
    set xs [vssrail $nfets $rail [dict get $ports VSS]]

    set gatebar [list $gx1 [lindex [dict get $last tbar] 1] $gy]
    return [dict merge $row [dict create rail $rail taps $xs pfets $pfets gatebar $gatebar]]
}

# the boosted-gate driver over the row: the clamp from VREFP to G, the
# inverter that drives its gate K, the two inverters that drive the bottom
# plate P of Cb, and Cb above them with its top plate on G
proc aqu::boost_draw {parameters} {
    dict with parameters {}

    set rowtop [dict get $row top]
    set pfets [dict get $row pfets]
    set gatebar [dict get $row gatebar]

    # the clamp over the pfet gates of the row, the band 1.2 um above it
    set centre [expr {([lindex $gatebar 0] + [lindex $gatebar 1]) / 2.0}]
    if {[llength $pfets] == 2} {
        set centre [lindex [dict get [lindex $pfets 0] box] 2]
    }
    set band [row_draw [dict create devices $devices extend {} y 0 reach 0.25 \
        tracks {VREFP 1 VSS 1 VDD 1 G -1 K -1 PN -1 P -1} anchor [list 0 $centre] \
        bottom [expr {$rowtop + 1.2}]]]
    set y [dict get $band y]
    foreach instance {xc xpk xnk xn1 xp1 xp2 xn2} name {c pk nk n1 p1 p2 n2} {
        set $name [dict get $band devices $instance]
    }

    # one n-well for the clamp, its inverter and the pfets of the row, and
    # their rings joined in metal1 under the rail
    lassign [dict get $c box] x1 cbottom
    lassign [dict get $pk box] - kbottom x2
    set high [expr {max($cbottom, $kbottom)}]
    rect nwell $x1 $rowtop $x2 $high
    foreach device $pfets {
        lassign [dict get $device box] px1 - px2 py2
        if {$px1 < $x2 && $px2 > $x1} {
            rect nwell [expr {max($px1, $x1)}] $py2 [expr {min($px2, $x2)}] $high
        }
    }
    lassign [dict get $c ring] cx1 cy1
    lassign [dict get [lindex $pfets 0] ring] - - px2 py2
    set middle [expr {$rowtop + 0.25}]
    route metal1 0.23 [list $px2 [expr {$py2 - 0.3}] $px2 $middle $cx1 $middle $cx1 [expr {$cy1 + 0.3}]]

    # VSS: the nfets of the band tied down to the rail
    set rail [dict get $row rail]
    set xs [dict get $row taps]
    foreach device [list $nk $n1 $n2] {
        lassign [dict get $device ring] rx ry
        rect metal1 [expr {$rx - 0.115}] [expr {$rail - 0.16}] [expr {$rx + 0.115}] [expr {$ry + 0.3}]

        # a tie that meets one from below shares its via
        set near ""
        foreach tap $xs {
            if {abs($tap - $rx) < 0.6} {set near $tap}
        }
        if {$near eq ""} {
            via via1 $rx $rail
            lappend xs $rx
        } else {
            rect metal1 [expr {min($near, $rx) - 0.13}] [expr {$rail - 0.16}] \
                [expr {max($near, $rx) + 0.13}] [expr {$rail + 0.16}]
        }
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$rail - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$rail + 0.2}]

    # K: the clamp's gate bars round the inverter's pfet to a join beside it
    set kx [expr {[lindex [dict get $pk box] 2] + 0.5}]
    lassign [dict get $band bars K] - - ky
    set ends [list $ky]
    if {[dict exists $c tbar]} {
        lassign [dict get $c tbar] - cx2 cy
        set high [expr {max($cy, [lindex [dict get $pk tbar] 2] + 0.6)}]
        route metal2 0.32 [list [expr {$cx2 - 0.13}] $cy [expr {$cx2 - 0.13}] $high $kx $high]
        via via2 $kx $high
        lappend ends $high
    }
    if {[dict exists $c bbar]} {
        lassign [dict get $c bbar] - cx2 cy
        route metal2 0.32 [list [expr {$cx2 - 0.13}] $cy $kx $cy]
        via via2 $kx $cy
        lappend ends $cy
    }
    via via2 $kx $ky
    rect metal3 [expr {$kx - 0.2}] [tcl::mathfunc::min {*}$ends] [expr {$kx + 0.2}] [tcl::mathfunc::max {*}$ends]
    tag K metal2 [expr {$kx - 0.6}] [expr {$ky - 0.16}] [expr {$kx - 0.34}] [expr {$ky + 0.16}]

    # ENB: the top bars of the inverters' inputs in one chain
    set chain [list $pk $nk $n1 $p1]
    foreach a [lrange $chain 0 end-1] b [lrange $chain 1 end] {
        lassign [dict get $a tbar] - ax ay
        lassign [dict get $b tbar] bx - by
        set middle [expr {([lindex [dict get $a box] 2] + [lindex [dict get $b box] 0]) / 2.0}]
        route metal2 0.32 [list [expr {$ax - 0.16}] $ay $middle $ay $middle $by [expr {$bx + 0.16}] $by]
    }
    lassign [dict get $pk tbar] ex1 - ey
    pin ENB metal2 $ex1 [expr {$ey - 0.16}] [expr {$ex1 + 0.26}] [expr {$ey + 0.16}] [dict get $ports ENB]

    # PN: the first inverter's output down to the bottom bar of the second
    set gx [expr {([lindex [dict get $n1 box] 2] + [lindex [dict get $p1 box] 0]) / 2.0}]
    lassign [dict get $band bars PN] - - ny
    lassign [dict get $p2 bbar] bx1 - by
    via via2 $gx $ny
    via via2 $gx $by
    rect metal3 [expr {$gx - 0.2}] $by [expr {$gx + 0.2}] $ny
    rect metal2 [expr {$gx - 0.2}] [expr {$by - 0.16}] $bx1 [expr {$by + 0.16}]
    tag PN metal2 [expr {$gx - 0.13}] [expr {$ny - 0.16}] [expr {$gx + 0.13}] [expr {$ny + 0.16}]
    set middle [expr {([lindex [dict get $p2 box] 2] + [lindex [dict get $n2 box] 0]) / 2.0}]
    foreach key {tbar bbar} {
        lassign [dict get $p2 $key] - ax ay
        lassign [dict get $n2 $key] bx - by
        route metal2 0.32 [list [expr {$ax - 0.16}] $ay $middle $ay $middle $by [expr {$bx + 0.16}] $by]
    }

    # VDD on the ring of the second inverter's pfet
    lassign [dict get $p2 ring] - - rx2
    pin VDD metal1 [expr {$rx2 - 0.1}] [expr {$y - 0.1}] [expr {$rx2 + 0.1}] [expr {$y + 0.1}] \
        [dict get $ports VDD]

    # Cb: a column of MIM units whose lowest top plate sits over the clamp
    set top [dict get $band top]
    set inner {}
    foreach {- strip} [dict get $c strips] {
        if {$strip ne ""} {lappend inner $strip}
    }
    set tx [expr {([lindex $inner 0] + [lindex $inner end]) / 2.0}]
    set half [expr {$side / 2.0}]

    # centred over both rows but for the bottom plate's contact, 1.46 um
    # on the right of each unit
    set want [expr {([dict get $row left] + [dict get $band right]) / 2.0 - 0.73}]
    set ux [expr {min(max($want, $tx - $half + 1.5), $tx + $half - 1.5)}]

    # the plates keep 1.34 um from the metal3 risers of K, PN and G below
    lassign [dict get $band bars G] - - cgy
    set up [expr {$cgy + 0.75}]
    set risers [list [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] [expr {$ny + 0.2}] [expr {$up + 0.2}]]
    set capbottom [expr {max($top + 1.2, [tcl::mathfunc::max {*}$risers] + 1.5)}]
    place xcb cap_mim_m3_1 -1000 -1000 [list w $side l $side ny $units]
    lassign [extent mimcap -1200 -1200 -800 -800] cx1 cy1 cx2 cy2
    shift xcb [snap [expr {$ux - $half - $cx1}]] [snap [expr {$capbottom - $cy1}]]
    lassign [extent mimcap [expr {$ux - $half - 1}] [expr {$capbottom - 1}] \
        [expr {$ux + $half + 1}] [expr {$capbottom + $side + 1}]] cx1 cy1 cx2

    # G: from the row's gate bar up through the clamp to the top plate
    set gy [lindex $gatebar 2]
    via via2 $tx $gy
    via via2 $tx $cgy
    via via3 $tx $up
    rect metal3 [expr {$tx - 0.2}] $gy [expr {$tx + 0.2}] [expr {$up + 0.2}]
    rect metal4 [expr {$tx - 0.5}] [expr {$up - 0.2}] [expr {$tx + 0.5}] [expr {$cy1 + 1.0}]

    # P: from the second inverter's output up into the bottom plate
    lassign [dict get $band bars P] - - py
    via via2 $middle $py
    tag P metal2 [expr {$middle - 0.6}] [expr {$py - 0.16}] [expr {$middle - 0.34}] [expr {$py + 0.16}]
    set edge [expr {min(max($middle, $cx1 + 0.5), $cx2 - 0.5)}]
    set jog [expr {$cy1 + 0.2}]
    route metal3 0.4 [list $middle $py $middle $jog $edge $jog $edge $jog]

    return $band
}

proc aqu::tgate {args} {
    set command aqu::tgate
    set o [options $command {
        {-name name aqu_tgate}
        {-structure choice single {single tee}}
        {-driver choice none {none boost}}
        {-wn number 4}
        {-wp number 12}
        {-wpy number {}}
        {-l number 0.15}
        {-lp number {}}
        {-lpy number {}}
        {-finger number 2}
        {-well choice {} {vdd pin}}
        {-cb number {}}
        {-clamp number {}}
        {-ntype device nfet_01v8 nfet}
        {-ptype device pfet_01v8 pfet}
    } $args]
    dict with o {}
    set name ${-name}
    set ntype ${-ntype}
    set ptype ${-ptype}
    set tee [expr {${-structure} eq "tee"}]
    set boost [expr {${-driver} eq "boost"}]

    # options that belong to the tee or to the driver
    foreach option {-wpy -lpy} {
        if {!$tee && [set $option] ne ""} {
            fail $command $option "only with -structure tee"
        }
    }
    foreach option {-cb -clamp} {
        if {!$boost && [set $option] ne ""} {
            fail $command $option "only with -driver boost"
        }
    }
    if {$boost && ${-well} ne ""} {
        fail $command -well "the pfets' n-well is on VREFP with -driver boost"
    }

    # each length against its own device's shortest gate in the kit,
    # under the option that carries it
    set nkit [defaults $ntype]
    set pkit [defaults $ptype]
    set lengths [list -l ${-l} [dict get $nkit lmin]]
    set lpoption [expr {${-lp} eq "" ? "-l" : "-lp"}]
    set lp [expr {${-lp} eq "" ? ${-l} : ${-lp}}]
    lappend lengths $lpoption $lp [dict get $pkit lmin]
    set lpyoption [expr {${-lpy} eq "" ? $lpoption : "-lpy"}]
    set lpy [expr {${-lpy} eq "" ? $lp : ${-lpy}}]
    if {$tee} {
        lappend lengths $lpyoption $lpy [dict get $pkit lmin]
    }
    foreach {option length lmin} $lengths {
        within $command $option $length $lmin 10 "the kit's shortest gate is [fmt $lmin]"
        if {![centred $length]} {
            fail $command $option "[fmt $length] is not in 0.01 um steps"
        }
    }

    # widths: the primitive's own two via pads per strip need a finger of
    # 1 um at least
    set wpy [expr {${-wpy} eq "" ? ${-wp} : ${-wpy}}]
    set widths [list -wn ${-wn} -wp ${-wp}]
    if {$tee} {
        lappend widths [expr {${-wpy} eq "" ? "-wp" : "-wpy"}] $wpy
    }
    set narrowest [expr {max(1.0, [dict get $nkit wmin], [dict get $pkit wmin])}]
    within $command -finger ${-finger} $narrowest 10
    set counts {}
    foreach {option width} $widths {
        within $command $option $width $narrowest 400 "one finger of [fmt $narrowest] at least"
        lappend counts [fingers $command $option $width ${-finger} $narrowest]
    }
    lassign $counts nn np npy

    # the driver: Cb in MIM units of at most the kit's largest side, and
    # the clamp in fingers like the rest
    set cb [expr {${-cb} eq "" ? 2.5e-12 : ${-cb}}]
    set clamp [expr {${-clamp} eq "" ? 16 : ${-clamp}}]
    if {$boost} {
        within $command -cb $cb 0.5e-12 10e-12 "0.5 to 10 pF of the kit's MIM"
        within $command -clamp $clamp 1 40
        set nc [fingers $command -clamp $clamp ${-finger} 1.0]
        set largest [lindex [mimrange cap_mim_m3_1] 1]
        set units [expr {int(ceil($cb / $largest - 1e-9))}]
        set side [mimside [expr {$cb / $units}]]
    }
    set well [expr {$boost ? "VREFP" : [dict get {"" VDD vdd VDD pin NWELL} ${-well}]}]
    set gate [expr {$boost ? "G" : "ENB"}]
    fresh $command $name

    # ports in the order of the finished cell
    set ports [list {X inout} {Y inout} {EN in} {ENB in}]
    if {$tee} {lappend ports {RST in}}
    lappend ports {VSS inout}
    lappend ports [list [expr {$boost ? "VDD" : $well}] inout]
    if {$boost} {lappend ports {VREFP inout}}
    if {$tee} {lappend ports {VREFN inout}}
    set index [portindex $ports]

    # the first attempt keeps its own drawing; the rest share one table of
    # transistors between layout and schematic
    set l [snap ${-l}]
    set parameters [dict create structure ${-structure} ntype $ntype ptype $ptype \
        wn [snap [expr {${-wn} / $nn}]] nn $nn wp [snap [expr {${-wp} / $np}]] np $np \
        l $l lp [snap $lp] well $well gate $gate]
    set driver {}
    if {$tee} {
        dict set parameters wpy [snap [expr {$wpy / $npy}]]
        dict set parameters npy $npy
        dict set parameters lpy [snap $lpy]
    }
    set s2 [s2_devices $parameters]
    if {$boost} {
        set driver [driver_devices [dict create wc [snap [expr {$clamp / $nc}]] nc $nc]]
    }

    # schematic: the transistors, then Cb
    set devices [mosdevices [concat $s2 $driver]]
    if {$boost} {
        lappend devices [dict create symbol sky130_fd_pr/cap_mim_m3_1.sym name C1 \
            values [list W [fmt $side] L [fmt $side] MF $units model cap_mim_m3_1 spiceprefix X] \
            nets {c0 G c1 P}]
    }

    build $name {
        if {!$tee && !$boost} {
            single_draw [dict merge $parameters [dict create wellnet $well]]
        } else {
            set row [tee_draw [dict create structure ${-structure} devices $s2 \
                gate $gate well $well ports $index]]
            if {$boost} {
                boost_draw [dict create row $row devices $driver side $side units $units \
                    ports $index]
            }
        }
        xschem::write $name $ports $devices
    }

    return $name
}
