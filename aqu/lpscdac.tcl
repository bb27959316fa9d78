# the signed charge-sharing gate and its driver (cells/lpscdac_s2.tcl)
namespace eval aqu {
    variable s2 {-structure tee -driver boost -wn 2 -wp 9.2 -wpy 13.8 -l 0.15 -lp 0.35 -lpy 0.5
        -ptype pfet_01v8_lvt -finger 4 -cb 2.5p -clamp 16}
}

# the DAC's coldest and hottest temperatures
namespace eval aqu {
    variable temperatures {-40 125}
}

# sheet resistance, head constants, length and width offsets and the body's
# temperature coefficients of the res_xhigh_po model at the typical corner
proc aqu::resmodel {} {
    variable kit
    set models [file join $kit libs.tech combined continuous models_resistors.spice]
    set parameters [file join $kit libs.tech combined continuous parameters_res_nom.spice]
    set text ""
    foreach path [list $models $parameters] {
        set handle [open $path]
        append text [read $handle] \n
        close $handle
    }
    set number {([0-9.]+(?:[eE][+-]?[0-9]+)?)}
    set signed {([+-]?[0-9.]+(?:[eE][+-]?[0-9]+)?)}
    set patterns [list \
        sheet "sw_sky130_fd_pr__res_xhigh_po_rs = \\x7b$number" \
        head "rhead0 = \\x7b$number/\\(weff-0.0672\\*max\\(0.69-w,0\\)\\+$number\\)" \
        dl "leff = \\x7bl-$number\\x7d" \
        dw "weff = \\x7bw-$number\\+2\\*sw_polycd\\x7d" \
        tc1 ".model resbody r tc1 = \\x7b$signed-$number\\*sw_sky130_fd_pr__res_xhigh_po_rs\\x7d" \
        tc2 ".model resbody r tc1 = \\S+ tc2 = $signed tnom = $number"]
    set model [dict create]
    foreach {key pattern} $patterns {
        if {![regexp $pattern $text -> value extra]} {
            error "no $key of res_xhigh_po in $models"
        }
        dict set model $key $value
        switch -- $key {
            head {dict set model headw $extra}
            tc1 {dict set model tc1 [expr {$value - $extra * [dict get $model sheet]}]}
            tc2 {dict set model tnom $extra}
        }
    }
    return $model
}

# resistance of one segment of width w and length l, heads and body
proc aqu::segment {model w l} {
    dict with model {}
    set weff [expr {$w - $dw}]
    return [expr {2 * $head / ($weff + $headw) + $sheet * ($l - $dl) / $weff}]
}

# drawn length of a segment of resistance r, on the 0.01 um grid
proc aqu::seglength {model w r} {
    dict with model {}
    set weff [expr {$w - $dw}]
    set l [expr {$dl + ($r - 2 * $head / ($weff + $headw)) * $weff / $sheet}]
    return [expr {round($l * 100) / 100.0}]
}

# the body's resistance at temp against tnom, by the model's coefficients
proc aqu::bodyscale {model temp} {
    dict with model {}
    set delta [expr {$temp - $tnom}]
    return [expr {1 + $tc1 * $delta + $tc2 * $delta * $delta}]
}

# R of the string at a code: a high bit shorts its segment through its switch
proc aqu::stringr {fixed trim ron code} {
    set r [tcl::mathop::+ {*}$fixed]
    set bit 0
    foreach segment $trim {
        if {($code >> $bit) & 1} {
            set r [expr {$r + $ron * $segment / ($ron + $segment)}]
        } else {
            set r [expr {$r + $segment}]
        }
        incr bit
    }
    return $r
}

# the values of the DAC from its options, as a dict
proc aqu::dacvalues {command o} {
    dict with o {}
    set pi [expr {acos(-1)}]
    foreach option {-fb -cs -clp} {
        if {[set $option] <= 0} {
            fail $command $option "[show [set $option]] is not above zero"
        }
    }

    # Cs is one MIM unit, which the kit's sides limit
    lassign [mimrange cap_mim_m3_1] smallest largest wmin wmax
    within $command -cs ${-cs} $smallest $largest "one MIM unit of [fmt $wmin] to [fmt $wmax] um a side"
    set units [expr {${-clp} / ${-cs}}]
    if {abs($units - round($units)) > 1e-6 * $units} {
        fail $command -clp "[show ${-clp}] is not a whole number of units of Cs ([show ${-cs}])"
    }
    set units [expr {int(round($units))}]
    within $command -clp $units 4 44 "4 to 44 units of Cs in the array"

    set tau [expr {2.0 / (5 * $pi * ${-fb})}]
    set beta [expr {${-cs} / (${-cs} + ${-clp})}]
    set gamma [expr {1 - $beta}]
    set fclk [expr {1.0 / ($tau * log(1 / $gamma))}]
    set r [expr {1.0 / ($fclk * ${-cs})}]

    # R that tau needs in simulation, where the body keeps its value at
    # tnom, lowest and highest over the halves; R of the hand calculation by
    # default
    set need ${-rneed}
    if {$need eq ""} {
        set need [list $r $r]
    }
    if {[catch {llength $need} count] || $count < 1 || $count > 2} {
        fail $command -rneed "give one or two resistances"
    }
    set need [lmap value $need {
        if {[catch {number $value} parsed]} {
            fail $command -rneed "'$value' is not a number"
        }
        within $command -rneed $parsed [expr {0.5 * $r}] [expr {2 * $r}] "half to twice R = [show $r] ohm"
    }]
    lassign [lsort -real $need] rlow rhigh
    if {$rhigh eq ""} {set rhigh $rlow}
    within $command -margin ${-margin} 0 0.2
    within $command -fixed ${-fixed} 1 8
    within $command -trimbits ${-trimbits} 1 8

    # codes 15 and 0 reach the R needed at the coldest and hottest corner by
    # the model's coefficients, each with the margin. ngspice leaves the body
    # at its value at tnom, so the scales are taken against tnom.
    set model [resmodel]
    variable temperatures
    lassign [lmap temp $temperatures {bodyscale $model $temp}] cold hot
    set steps [expr {(1 << ${-trimbits}) - 1}]
    set rmin [expr {$rlow / $cold / (1 + ${-margin})}]
    set rmax [expr {$rhigh / $hot * (1 + ${-margin})}]
    set unit [expr {($rmax - $rmin) / $steps}]

    # trim segments of 2^bit units, each with the on-resistance of its switch
    # so that the steps are equal; the fixed part makes up code 15. A unit
    # too short to draw is put down to the bits where there are more than the
    # plan's four, and otherwise to the R that sets the span.
    set w 0.69
    set shortest 0.51
    if {${-trimbits} > 4} {
        set option -trimbits
    } else {
        set option [expr {${-rneed} eq "" ? "-fb" : "-rneed"}]
    }
    set trim {}
    set lengths {}
    for {set bit 0} {$bit < ${-trimbits}} {incr bit} {
        set l [seglength $model $w [expr {(1 << $bit) * $unit + ${-ron}}]]
        if {$l < $shortest} {
            fail $command $option "the segment of 1 R_u ([show $unit] ohm) is [fmt $l] um long, under $shortest um"
        }
        if {$l > 100} {
            fail $command -trimbits "the segment of [expr {1 << $bit}] R_u is [fmt $l] um long, over 100 um"
        }
        lappend lengths $l
        lappend trim [segment $model $w $l]
    }
    within $command -ron ${-ron} 0 [expr {0.5 * $unit}] "half of R_u = [show $unit] ohm"
    set shorted [tcl::mathop::+ {*}[lmap segment $trim {expr {${-ron} * $segment / (${-ron} + $segment)}}]]
    set l [seglength $model $w [expr {($rmin - $shorted) / ${-fixed}}]]
    if {$l < $shortest || $l > 100} {
        fail $command -fixed "[show ${-fixed}] fixed segments are [fmt $l] um long each, outside $shortest to 100 um"
    }
    set fixed [lrepeat ${-fixed} [segment $model $w $l]]
    set lengths [concat [lrepeat ${-fixed} $l] $lengths]

    set rcode {}
    for {set code 0} {$code <= $steps} {incr code} {
        lappend rcode [stringr $fixed $trim ${-ron} $code]
    }
    set stepsizes {}
    for {set code 0} {$code < $steps} {incr code} {
        lappend stepsizes [expr {[lindex $rcode $code] - [lindex $rcode $code+1]}]
    }
    set taps {}
    for {set bit 0} {$bit < ${-trimbits}} {incr bit} {
        lappend taps [expr {${-fixed} + $bit}]
    }
    set codes [lsort -integer [lmap need [list $rlow $rhigh] {
        expr {max(0, min($steps, $steps - round(($need - [lindex $rcode end]) / $unit)))}
    }]]
    return [dict create tau $tau tauc [expr {$tau / 2}] beta $beta gamma $gamma fclk $fclk \
        ts [expr {1 / $fclk}] r $r tail [expr {(1 - $beta) * $gamma}] units $units \
        rlow $rlow rhigh $rhigh cold $cold hot $hot margin ${-margin} unit $unit ron ${-ron} \
        w $w lengths $lengths fixed $fixed trim $trim steps $steps segments [llength $lengths] \
        taps $taps rcode $rcode stepsizes $stepsizes codes $codes]
}

proc aqu::dacreport {values} {
    dict with values {}
    set middle [tcl::mathfunc::min {*}$codes]
    set low [lindex $rcode end]
    set high [lindex $rcode 0]
    set lines [list \
        [format "tau %.5g us, tau_c %.5g us" [expr {$tau * 1e6}] [expr {$tau * 5e5}]] \
        [format "beta %.6f, gamma %.6f, tail ratio %.6f" $beta $gamma $tail] \
        [format "fclk %.5g MHz, Ts %.5g ns, R = 1/(fclk Cs) %.5g kohm" \
            [expr {$fclk * 1e-6}] [expr {$ts * 1e9}] [expr {$r * 1e-3}]] \
        [format "R needed %.5g to %.5g kohm with the body at tnom, at -40 C %.4f and at 125 C %.4f of it, margin %.3g %%" \
            [expr {$rlow * 1e-3}] [expr {$rhigh * 1e-3}] $cold $hot [expr {$margin * 100}]] \
        [format "string %d fixed segments %s x %s um, trim segments %s um, taps %s" \
            [llength $fixed] $w [lindex $lengths 0] [lrange $lengths [llength $fixed] end] $taps] \
        [format "R_u %.4g ohm, trim switch %.4g ohm, R(%d) %.5g, R(%d) %.5g, R(0) %.5g kohm" \
            $unit $ron $steps [expr {$low * 1e-3}] $middle [expr {[lindex $rcode $middle] * 1e-3}] \
            [expr {$high * 1e-3}]] \
        [format "steps %.4g to %.4g of R_u, the body at tnom needs codes %d to %d" \
            [expr {[tcl::mathfunc::min {*}$stepsizes] / $unit}] \
            [expr {[tcl::mathfunc::max {*}$stepsizes] / $unit}] {*}$codes]]
    foreach line $lines {
        puts "aqu::lpscdac: $line"
    }
    return $lines
}

# the hand values of the string as "name = value" lines, which the string's
# bench holds its DC run against
proc aqu::dacfile {path values} {
    dict with values {}
    set lines [list [format "r_unit_ohm = %.6g" $unit] [format "ron_ohm = %.6g" $ron] \
        [format "cold_scale = %.6g" $cold] [format "hot_scale = %.6g" $hot]]
    set code 0
    foreach value $rcode {
        lappend lines [format "r_code%d_ohm = %.6g" $code $value]
        incr code
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# name -> {layer box under} of the port labels of a cell, read with the
# cell as the edit cell
proc aqu::cellpins {command cell} {
    set symbol [file join $aqu::xschemdir $cell.sym]
    load $cell
    set pins [dict create]
    foreach label [portlabels $command $cell [symbolports $symbol]] {
        lassign $label net layer box under
        dict set pins $net [list $layer $box $under]
    }
    return $pins
}

# a box of a child placed at dx dy, mirrored in x when flip is set
proc aqu::placed {box dx dy {flip 0}} {
    lassign $box x1 y1 x2 y2
    if {$flip} {
        return [list [expr {$dx - $x2}] [expr {$y1 + $dy}] [expr {$dx - $x1}] [expr {$y2 + $dy}]]
    }
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# a child cell placed with its origin at x y, mirrored in x when flip is set
proc aqu::child {cell instance x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        set placed [getcell $cell h child 0 0 parent 0 0]
    } else {
        set placed [getcell $cell child 0 0 parent 0 0]
    }
    select cell $placed
    identify $instance
    select clear
    shift $instance $x $y
    return $instance
}

# a vertical metal2 stub down to the pin line, with its pin
proc aqu::drop {net x y1 y2 index} {
    variable pieces
    rect metal2 [expr {$x - 0.13}] $y2 [expr {$x + 0.13}] $y1
    pin $net metal2 [expr {$x - 0.13}] $y2 [expr {$x + 0.13}] [expr {$y2 + 0.32}] $index
    dict lappend pieces $net $x
}

# a via onto metal2 above the pin line and its label below, clear of the via
proc aqu::lift {net x pinline cut index} {
    via $cut $x [expr {$pinline + 0.8}]
    rect metal2 [expr {$x - 0.13}] $pinline [expr {$x + 0.13}] [expr {$pinline + 1.0}]
    piece $net $x $pinline metal2 $index
}

# a label at the pin line, recorded with the pins
proc aqu::piece {net x y layer index} {
    variable pieces
    if {$index eq ""} {
        tag $net $layer [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.32}]
    } else {
        pin $net $layer [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.32}] $index
    }
    dict lappend pieces $net $x
}

# one half of the DAC but its capacitors and resistor: the reference
# selector and S1 in a row, S2 with its driver on their right, and the
# balancing capacitor on FB beside S2. Every port ends on metal2 at the
# bottom edge, and X on the metal2 between S1 and S2.
proc aqu::dacswitch {command name s2 balance} {
    variable pieces [dict create]
    variable switch [dict create]
    set ports {{X inout} {FB inout} {SEL in} {PHI1 in} {PHI1B in} {PHI2 in} {PHI2B in}
        {VDD inout} {VSS inout} {VREFP inout} {VREFN inout}}
    set index [portindex $ports]
    set devices {
        {instance xps device pfet_01v8 w 4 nf 4 l 0.15 pads bottom inner A outer VREFP gate SEL
            body VDD join inner gap 0}
        {instance xns device nfet_01v8 w 2 nf 1 l 0.15 pads bottom inner A outer VREFN gate SEL
            body VSS join none gap 1.0}
        {instance xn1 device nfet_01v8 w 1 nf 1 l 0.15 pads bottom inner X outer A gate PHI1
            body VSS join none gap 0}
        {instance xp1 device pfet_01v8 w 4 nf 2 l 0.15 pads bottom inner X outer A gate PHI1B
            body VDD join inner gap 1.0}
    }

    set side [mimside $balance]
    set s2pins [cellpins $command $s2]
    set schematic [concat [list [dict create symbol $s2.sym name x1 values {} \
        nets {X X Y FB EN PHI2 ENB PHI2B RST PHI1 VSS VSS VDD VDD VREFP VREFP VREFN VREFN}]] \
        [mosdevices $devices]]
    lappend schematic [dict create symbol sky130_fd_pr/cap_mim_m3_1.sym name C1 \
        values [list W [fmt $side] L [fmt $side] MF 1 model cap_mim_m3_1 spiceprefix X] \
        nets {c0 FB c1 VSS}]

    build $name {
        # selector and S1, X on the track of S2's X
        set row [row_draw [dict create devices $devices tracks {X 1 VREFP 1 VREFN 1 A -1} \
            extend {X right} y 0.25 reach 0.25]]
        set placed [dict get $row devices]
        set dx [expr {[dict get $row right] + 1.5 + 0.105}]
        child $s2 x1 $dx 0

        set at [dict create]
        dict for {net pin} $s2pins {
            lassign $pin layer box under
            dict set at $net [placed [expr {$under ne {} ? $under : $box}] $dx 0]
        }
        set bottom [expr {min([dict get $row bottom] - 1.2, [lindex [dict get $at EN] 1] - 0.6)}]
        set pinline [expr {$bottom - 0.8}]
        set left [expr {[dict get $row left] - 1.4}]

        # X from S1 into S2
        lassign [dict get $row bars X] - x2 y
        lassign [dict get $at X] px1
        rect metal2 $x2 [expr {$y - 0.16}] [expr {$px1 + 0.2}] [expr {$y + 0.16}]
        set xx [expr {($x2 + $px1) / 2.0}]
        pin X metal2 [expr {$xx - 0.13}] [expr {$y - 0.16}] [expr {$xx + 0.13}] [expr {$y + 0.16}] \
            [dict get $index X]

        # VSS: the nfet rings up to S2's rail, carried on past S2
        lassign [dict get $at VSS] - ry1 - ry2
        set rail [expr {($ry1 + $ry2) / 2.0}]
        set xs [ringties [list [dict get $placed xns] [dict get $placed xn1]] $rail]
        set vssx [expr {$dx + 28.4}]
        set mx [expr {$dx + 29.6}]
        set tie [expr {$mx + $side + 0.65}]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$rail - 0.2}] \
            [expr {$tie + 0.25}] [expr {$rail + 0.2}]
        drop VSS $vssx $rail $pinline [dict get $index VSS]

        # VDD: the pfet rings down to a metal1 line, and S2's ring on its own
        set vddy [expr {[dict get $row bottom] - 0.5}]
        set xs {}
        foreach instance {xps xp1} {
            lassign [dict get $placed $instance ring] rx ry
            rect metal1 [expr {$rx - 0.115}] [expr {$vddy - 0.115}] [expr {$rx + 0.115}] [expr {$ry + 0.3}]
            lappend xs $rx
        }
        rect metal1 [expr {[lindex $xs 0] - 0.115}] [expr {$vddy - 0.115}] \
            [expr {[lindex $xs 1] + 0.115}] [expr {$vddy + 0.115}]
        set vx [lindex $xs 0]
        rect metal1 [expr {$vx - 0.115}] [expr {$pinline + 0.6}] [expr {$vx + 0.115}] $vddy
        lift VDD $vx $pinline via1 [dict get $index VDD]
        lassign [dict get $at VDD] x1 y1 x2
        set sx [expr {($x1 + $x2) / 2.0}]
        rect metal1 [expr {$sx - 0.1}] [expr {$pinline + 0.6}] [expr {$sx + 0.1}] [expr {$y1 + 0.3}]
        lift VDD $sx $pinline via1 ""

        # VREFP: S2's well ring and the selector's pfet
        lassign [dict get $at VREFP] x1 y1 x2
        set sx [expr {($x1 + $x2) / 2.0}]
        rect metal1 [expr {$sx - 0.1}] [expr {$pinline + 0.6}] [expr {$sx + 0.1}] [expr {$y1 + 0.3}]
        lift VREFP $sx $pinline via1 ""
        # the selector's references leave on metal3 clear of the gate stubs
        set drops [list VREFP [expr {[lindex [dict get $placed xps ring] 0] - 0.6}] \
            VREFN [expr {([lindex [dict get $placed xps box] 2] + [lindex [dict get $placed xns box] 0]) / 2.0}]]
        foreach {net sx} $drops {
            lassign [dict get $row bars $net] x1 x2 y
            set strip [expr {($x1 + $x2) / 2.0}]
            via via2 $strip $y
            route metal3 0.4 [list $strip $y $strip $vddy $sx $vddy $sx [expr {$pinline + 0.8}]]
            lift $net $sx $pinline via2 [dict get $index $net]
        }

        # VREFN of S2: its track carried right and down
        lassign [dict get $at VREFN] - y1 x2 y2
        set sx [expr {$dx + 26.0}]
        rect metal2 [expr {$x2 - 0.1}] $y1 [expr {$sx + 0.13}] $y2
        drop VREFN $sx $y2 $pinline [dict get $index VREFN]

        # FB: Y carried right and down, up to the balancing MIM on metal4
        lassign [dict get $at Y] - y1 x2 y2
        set fx [expr {$dx + 27.2}]
        rect metal2 [expr {$x2 - 0.1}] $y1 [expr {$fx + 0.13}] $y2
        drop FB $fx $y2 $pinline [dict get $index FB]
        set fy [expr {($y1 + $y2) / 2.0}]
        via via2 $fx $fy
        via via3 $fx $fy
        rect metal3 [expr {$fx - 0.25}] [expr {$fy - 0.25}] [expr {$fx + 0.25}] [expr {$fy + 0.25}]
        set my [expr {$rail - 0.6}]
        box values [fmt $mx]um [fmt $my]um [fmt $mx]um [fmt $my]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcb w $side l $side
        select clear
        set top [expr {$my + $side / 2.0}]
        rect metal4 [expr {$fx - 0.3}] [expr {$fy - 0.3}] [expr {$fx + 0.3}] [expr {$top + 0.8}]
        rect metal4 [expr {$fx - 0.3}] [expr {$top - 0.8}] [expr {$mx + 1.0}] [expr {$top + 0.8}]
        via via2 $tie $rail

        # gates: a stub from each bottom pad to the pin line, SEL's two joined
        set stubs {}
        foreach instance {xps xns xn1 xp1} {
            lassign [dict get $placed $instance bbar] x1 - by
            set sx [expr {$x1 + 0.13}]
            dict lappend stubs [dict get $placed $instance gate] $sx $by
        }
        dict for {net list} $stubs {
            foreach {sx by} $list {
                rect metal2 [expr {$sx - 0.13}] $pinline [expr {$sx + 0.13}] $by
            }
            piece $net [lindex $list 0] $pinline metal2 [dict get $index $net]
        }
        lassign [dict get $stubs SEL] ax - bx
        set sy [expr {$pinline + 1.6}]
        rect metal2 [expr {$ax - 0.13}] [expr {$sy - 0.16}] [expr {$bx + 0.13}] [expr {$sy + 0.16}]

        # PHI2 and PHI1 of S2 from its bottom bars
        foreach {net s2net} {PHI2 EN PHI1 RST} {
            lassign [dict get $at $s2net] x1 y1
            set sx [expr {$x1 + 0.13}]
            rect metal2 [expr {$sx - 0.13}] $pinline [expr {$sx + 0.13}] [expr {$y1 + 0.1}]
            piece $net $sx $pinline metal2 [expr {$net eq "PHI2" ? [dict get $index PHI2] : ""}]
        }

        # PHI2B: from S2's inner pin up over the row, left and down past the selector
        lassign [dict get $at ENB] x1 y1 x2 y2
        set ex [expr {($x1 + $x2) / 2.0}]
        set ey [expr {($y1 + $y2) / 2.0}]
        # the MIM of S2's driver sits 1.3 um above, and wants its own metal3 clear
        via via2 $ex $ey
        route metal3 0.4 [list $ex $ey $left $ey $left [expr {$pinline + 0.8}]]
        lift PHI2B $left $pinline via2 [dict get $index PHI2B]
        set switch [dict create pinline $pinline x [list $xx $y]]

        xschem::write $name $ports $schematic
    }
    return $name
}

# the trim switches of both halves in one row, each an nfet across its
# segment of the string; a high TRIM bit shorts its segment
proc aqu::dactrim {command name trimbits} {
    set devices {}
    set tracks {}
    set nets {}
    foreach half {P N} {
        set names {}
        for {set tap 1} {$tap <= $trimbits} {incr tap} {
            lappend names T$tap$half
        }
        lappend names OUT$half
        set k 0
        foreach net $names {
            dict set tracks $net [expr {$k % 2 ? -1 : 1}]
            incr k
        }
        for {set bit 0} {$bit < $trimbits} {incr bit} {
            lappend devices [list instance x$half$bit device nfet_01v8 w 4 nf 1 l 0.15 pads bottom \
                inner [lindex $names [expr {$bit + 1}]] outer [lindex $names $bit] \
                gate TRIM\[$bit\] body VSS join none gap 0]
        }
        lappend nets {*}$names
    }
    set ports {}
    foreach net $nets {lappend ports [list $net inout]}
    for {set bit 0} {$bit < $trimbits} {incr bit} {lappend ports [list TRIM\[$bit\] in]}
    lappend ports {VSS inout}
    set index [portindex $ports]

    set schematic [mosdevices $devices]

    build $name {
        set row [row_draw [dict create devices $devices tracks $tracks y 0 reach 1.0]]
        set placed [dict get $row devices]

        # the nets on their bars
        dict for {net bar} [dict get $row bars] {
            lassign $bar x1 x2 y
            set x [expr {($x1 + $x2) / 2.0}]
            pin $net metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] \
                [dict get $index $net]
        }

        vssrail [lmap device $devices {dict get $placed [dict get $device instance]}] \
            [expr {[dict get $row top] + 0.6}] [dict get $index VSS]

        # gates: each bit's two stubs joined on metal3 at its own height,
        # the pin at the end of the first stub
        set low [dict get $row bottom]
        set pinline [expr {$low - 0.8 - 0.8 * $trimbits}]
        for {set bit 0} {$bit < $trimbits} {incr bit} {
            set level [expr {$low - 0.6 - 0.8 * $bit}]
            set xs {}
            foreach half {P N} {
                lassign [dict get $placed x$half$bit bbar] bx1 - by
                set sx [expr {$bx1 + 0.13}]
                set end [expr {$half eq "P" ? $pinline : $level - 0.2}]
                rect metal2 [expr {$sx - 0.13}] $end [expr {$sx + 0.13}] $by
                via via2 $sx $level
                lappend xs $sx
            }
            rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$level - 0.2}] \
                [expr {[lindex $xs 1] + 0.2}] [expr {$level + 0.2}]
            set sx [lindex $xs 0]
            pin TRIM\[$bit\] metal2 [expr {$sx - 0.13}] $pinline [expr {$sx + 0.13}] \
                [expr {$pinline + 0.32}] [dict get $index TRIM\[$bit\]]
        }
        xschem::write $name $ports $schematic
    }
    return $name
}

# the plan of the cap array: each half three columns wide, its Cs in the
# middle column at the centroid of its C_lp,fb in x, spare places beside
# Cs drawn as dummies, and the negative half the mirror image
proc aqu::dacplan {units} {
    set rows [expr {($units + 3) / 3}]
    set spares [expr {3 * $rows - $units - 1}]
    set x [expr {($rows - 1) / 2}]
    set middle {}
    for {set r 0} {$r < $rows} {incr r} {
        if {$r == $x} {
            lappend middle X
        } elseif {$r > $x && $r <= $x + $spares} {
            lappend middle -
        } else {
            lappend middle FB
        }
    }
    set plan {}
    for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
        set entry [lindex $middle $r]
        set half [list FB [expr {$entry eq "-" ? "-" : $entry}] FB]
        set positive [lmap place $half {expr {$place eq "-" ? "-" : "${place}P"}}]
        set negative [lmap place [lreverse $half] {expr {$place eq "-" ? "-" : "${place}N"}}]
        lappend plan [concat $positive $negative]
    }
    return $plan
}

# one cut of each via from metal2 up to metal5 at x y, and the pads between
proc aqu::stack {x y {from metal2} {to metal5}} {
    set layers {metal1 metal2 metal3 metal4 metal5}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set k $first} {$k < $last} {incr k} {
        switch -- [lindex $layers $k] {
            metal1 {via via1 $x $y}
            metal2 {via via2 $x $y}
            metal3 {
                rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
                via via3 $x $y
            }
            metal4 {
                rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
                rect via4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
            }
        }
    }
}

proc aqu::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc aqu::lpscdac {args} {
    set command aqu::lpscdac
    set o [options $command {
        {-name name lpscdac}
        {-fb number 100e3}
        {-cs number 1p}
        {-clp number 10p}
        {-trimbits integer 4}
        {-balance number 0.3p}
        {-rneed list {}}
        {-margin number 0.02}
        {-fixed integer 3}
        {-ron number 310}
    } $args]
    dict with o {}
    set name ${-name}
    set values [dacvalues $command $o]
    within $command -balance ${-balance} 0.05e-12 1e-12 "a MIM of 0.05 to 1 pF"

    set plan [dacplan [dict get $values units]]
    set edges [list [lindex $plan 0] [lindex $plan end]]
    foreach line $edges {
        if {"-" in $line} {
            fail $command -clp "[dict get $values units] units of Cs leave a spare place at the edge of the array"
        }
    }
    foreach cell [list $name lpscdac_caps lpscdac_string lpscdac_switch lpscdac_half \
        lpscdac_trimsw lpscdac_trim] {
        fresh $command $cell
    }
    dacreport $values

    # the parts, each a cell of its own
    variable s2
    set before [cellname list allcells]
    if {[catch {
        if {[cellname list exists lpscdac_s2] in {0 ""}} {
            tgate -name lpscdac_s2 {*}$s2
        }
        set units [dict get $values units]
        mimarray -name lpscdac_caps -unit ${-cs} -plan $plan \
            -groups [list XP 1 XN 1 FBP $units FBN $units] -edge top -dummies 1 \
            -mirror {XP XN FBP FBN}
        resarray -name lpscdac_string -type xhigh_po -w [dict get $values w] \
            -lengths [dict get $values lengths] -taps [dict get $values taps] -dummies 2 -strings 2
        dacswitch $command lpscdac_switch lpscdac_s2 ${-balance}
        load lpscdac_switch
        guardring -name lpscdac_half -cell lpscdac_switch -around [bbox] -kind pdiff
        dactrim $command lpscdac_trimsw ${-trimbits}
        load lpscdac_trimsw
        guardring -name lpscdac_trim -cell lpscdac_trimsw -around [bbox] -kind pdiff
        dactop $command $name $values
        dacfile [file join $aqu::xschemdir $name.values] $values
    } message options]} {
        foreach cell [cellname list allcells] {
            if {$cell ni $before} {catch {cellname delete $cell}}
        }
        return -options $options $message
    }
    return $name
}

# x of each tap route's vertical from the string, one of each route's
# places, the first one where all else is equal, so that the verticals lie as
# far apart as they can and at least 0.7 um; empty if they cannot
proc aqu::tapends {ends} {
    set bars [lsearch -all -regexp $ends {^\S+ \S+$}]
    set best ""
    set widest 0
    for {set mask 0} {$mask < (1 << [llength $bars])} {incr mask} {
        set xs [lmap end $ends {lindex $end 0}]
        set bit 0
        foreach index $bars {
            if {($mask >> $bit) & 1} {
                lset xs $index [lindex $ends $index 1]
            }
            incr bit
        }
        set nearest inf
        set count [llength $xs]
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set nearest [expr {min($nearest, abs([lindex $xs $i] - [lindex $xs $j]))}]
            }
        }
        if {$best eq "" ? $nearest >= 0.7 : $nearest > $widest + 1e-9} {
            set widest $nearest
            set best $xs
        }
    }
    return $best
}

# levels of the tap routes, lowest 0. Each route runs down from the string at
# its tap's x to its level and down again to the trim switch at its pin's x,
# so where one route's tap lies above another's pin, the tap's route must turn
# above the other's level. No order exists if two routes need it both ways,
# and the result is then empty.
proc aqu::tapranks {stringx trimx} {
    set count [llength $stringx]
    set below [lrepeat $count {}]
    set waiting [lrepeat $count 0]
    for {set j 0} {$j < $count} {incr j} {
        for {set k 0} {$k < $count} {incr k} {
            if {$j != $k && abs([lindex $stringx $j] - [lindex $trimx $k]) < 1.0} {
                lset below $k [concat [lindex $below $k] $j]
                lset waiting $j [expr {[lindex $waiting $j] + 1}]
            }
        }
    }
    set ranks [lrepeat $count ""]
    for {set rank 0} {$rank < $count} {incr rank} {
        set next [lsearch -exact $waiting 0]
        if {$next < 0} {
            return ""
        }
        lset ranks $next $rank
        lset waiting $next -1
        foreach j [lindex $below $next] {
            lset waiting $j [expr {[lindex $waiting $j] - 1}]
        }
    }
    return $ranks
}

# bbox of a cell, read with it as the edit cell
proc aqu::cellbox {cell} {
    load $cell
    return [bbox]
}

# the DAC: the cap array below, the rails of the ports above it, and over
# them the positive half on the left, the negative half mirrored on the
# right, and the string over its trim switches in the middle
proc aqu::dactop {command name values} {
    variable pieces
    variable switch
    set trimbits [llength [dict get $values taps]]

    set capbox [cellbox lpscdac_caps]
    set cappins [cellpins $command lpscdac_caps]
    set halfbox [cellbox lpscdac_half]
    set stringbox [cellbox lpscdac_string]
    set stringpins [cellpins $command lpscdac_string]
    set trimbox [cellbox lpscdac_trim]
    set trimpins [cellpins $command lpscdac_trim]
    set ringwidth [expr {[lindex [cellbox lpscdac_switch] 1] - [lindex $halfbox 1]}]

    # rails, lowest first
    set rails [list VSS 1.2 VDD 1.2 VREFP 0.8 VREFN 0.8 PHI1 0.4 PHI1B 0.4 PHI2 0.4 PHI2B 0.4 D 0.4 DB 0.4]
    for {set bit 0} {$bit < $trimbits} {incr bit} {lappend rails TRIM\[$bit\] 0.4}
    set y [expr {[lindex $capbox 3] + 2.0}]
    set levels [dict create]
    foreach {net width} $rails {
        dict set levels $net [list [expr {$y + $width / 2.0}] $width]
        set y [expr {$y + $width + 0.6}]
    }
    set fblevel [expr {$y + 2.2}]
    set base [expr {$y + 3.4}]

    # the top row across the array's centre
    lassign $halfbox hx1 hy1 hx2 hy2
    lassign $stringbox sx1 sy1 sx2 sy2
    lassign $trimbox tx1 ty1 tx2 ty2
    set xc [expr {([lindex $capbox 0] + [lindex $capbox 2]) / 2.0}]
    set middle [expr {max($sx2 - $sx1, $tx2 - $tx1)}]
    set row [expr {2 * ($hx2 - $hx1) + $middle + 6.0}]
    set dxp [snap [expr {$xc - $row / 2.0 - $hx1}]]
    set dxn [snap [expr {$xc + $row / 2.0 + $hx1}]]
    set dyh [snap [expr {$base - $hy1}]]
    set dxs [snap [expr {$xc - ($sx1 + $sx2) / 2.0}]]
    set dyt [snap [expr {$base - $ty1}]]

    # tap routes: string nets, their trim nets and a level each between the two
    set routes {}
    foreach {string half} {A P B N} {
        for {set bit 1} {$bit <= $trimbits} {incr bit} {
            lappend routes T$bit$string T$bit$half
        }
        lappend routes M$string OUT$half
    }
    set gap [expr {0.8 * [llength $routes] / 2 + 1.5}]
    set dys [snap [expr {$base + ($ty2 - $ty1) + $gap - $sy1}]]

    # the trim row under the string's taps, where no vertical of one route
    # meets one of another
    # A via on a tap's bar goes at the end that the other string's bar leaves
    # free. The free end of a string's last segment shares its column with the
    # other string's last tap when both are taps, so that pin may move one
    # pitch out over the dummies on metal2.
    set pitch [expr {[dict get $values w] + 0.48}]
    set ends {}
    set taps [dict create]
    foreach {net trimnet} $routes {
        lassign [dict get $stringpins $net] layer box
        lassign [placed $box $dxs $dys] bx1 - bx2
        lassign [centre [placed $box $dxs $dys]] px py
        if {$layer eq "metal2"} {
            set px [expr {[string index $net end] eq "A" ? $bx1 + 0.3 : $bx2 - 0.3}]
        }
        dict set taps $net [list $layer $px $py]
        lappend ends [list $px]
    }
    set xs [lmap end $ends {lindex $end 0}]
    foreach pad {PA PB} {
        lappend xs [lindex [centre [placed [lindex [dict get $stringpins $pad] 1] $dxs $dys]] 0]
    }
    set index 0
    foreach {net trimnet} $routes {
        lassign [dict get $taps $net] layer px
        if {$layer ne "metal2"} {
            if {$px >= [tcl::mathfunc::max {*}$xs]} {
                lset ends $index [list $px [expr {$px + $pitch}]]
            } elseif {$px <= [tcl::mathfunc::min {*}$xs]} {
                lset ends $index [list $px [expr {$px - $pitch}]]
            }
        }
        incr index
    }
    set stringx [tapends $ends]
    if {$stringx eq ""} {
        error "no place for the string's tap routes 0.7 um apart"
    }
    foreach {net trimnet} $routes px $stringx {
        dict lappend taps $net $px
    }
    set lowest [expr {$dxp + $hx2 + 3.0}]
    set highest [expr {$dxn - $hx2 - 3.0 - ($tx2 - $tx1)}]
    set start [expr {min([tcl::mathfunc::max {*}$stringx] - ($tx2 - $tx1), $highest)}]
    set dxt ""
    for {set step 0} {$step < 2000} {incr step} {
        set left [expr {$start - 0.05 * $step}]
        if {$left < $lowest} break
        set candidate [snap [expr {$left - $tx1}]]
        set trimx [lmap {net trimnet} $routes {
            lindex [centre [placed [lindex [dict get $trimpins $trimnet] 1] $candidate $dyt]] 0
        }]
        set ranks [tapranks $stringx $trimx]
        if {$ranks ne ""} {
            set dxt $candidate
            break
        }
    }
    if {$dxt eq ""} {
        error "no place for the trim switches under the string's taps"
    }

    # schematic
    set ports [list {VDD inout} {VSS inout} {VREFP inout} {VREFN inout} {D in} {DB in} \
        {PHI1 in} {PHI1B in} {PHI2 in} {PHI2B in}]
    for {set bit 0} {$bit < $trimbits} {incr bit} {lappend ports [list TRIM\[$bit\] in]}
    lappend ports {OUTP inout} {OUTN inout}
    set common {PHI1 PHI1 PHI1B PHI1B PHI2 PHI2 PHI2B PHI2B VDD VDD VSS VSS VREFP VREFP VREFN VREFN}
    set stringnets {B VSS}
    set trimnets {VSS VSS}
    foreach {net trimnet} $routes {
        dict set stringnets $net $trimnet
        dict set trimnets $trimnet $trimnet
    }
    dict set stringnets PA FBP
    dict set stringnets PB FBN
    for {set bit 0} {$bit < $trimbits} {incr bit} {dict set trimnets TRIM\[$bit\] TRIM\[$bit\]}
    set devices [list \
        [dict create symbol lpscdac_caps.sym name x1 values {} nets {BOT VSS XP XP XN XN FBP FBP FBN FBN}] \
        [dict create symbol lpscdac_half.sym name x2 values {} nets [concat {X XP FB FBP SEL DB} $common]] \
        [dict create symbol lpscdac_half.sym name x3 values {} nets [concat {X XN FB FBN SEL D} $common]] \
        [dict create symbol lpscdac_string.sym name x4 values {} nets $stringnets] \
        [dict create symbol lpscdac_trim.sym name x5 values {} nets $trimnets]]

    build $name {
        child lpscdac_caps xcaps 0 0
        child lpscdac_half xp $dxp $dyh
        child lpscdac_half xn $dxn $dyh 1
        child lpscdac_string xstring $dxs $dys
        child lpscdac_trim xtrim $dxt $dyt

        set left [expr {min($dxp + $hx1, [lindex $capbox 0]) - 2.0}]
        set right [expr {max($dxn - $hx1, [lindex $capbox 2]) + 2.0}]

        # rails, each a port at its left end
        set index 0
        set order [lmap port $ports {lindex $port 0}]
        dict for {net level} $levels {
            lassign $level ry width
            set half [expr {$width / 2.0}]
            rect metal3 $left [expr {$ry - $half}] $right [expr {$ry + $half}]
            pin $net metal3 $left [expr {$ry - $half}] [expr {$left + 0.4}] [expr {$ry + $half}] \
                [expr {[lsearch -exact $order $net] + 1}]
        }

        # the halves' pins down to their rails
        set pinline [expr {$dyh + [dict get $switch pinline]}]
        foreach flip {0 1} dx [list $dxp $dxn] select {DB D} {
            dict for {net xs} $pieces {
                if {$net in {X FB}} continue
                set rail [expr {$net eq "SEL" ? $select : $net}]
                set ry [lindex [dict get $levels $rail] 0]
                foreach x $xs {
                    set x [expr {$flip ? $dx - $x : $dx + $x}]
                    rect metal2 [expr {$x - 0.13}] [expr {$ry - 0.2}] [expr {$x + 0.13}] [expr {$pinline + 0.32}]
                    via via2 $x $ry
                }
            }
        }

        # the trim switches' gates down to their rails
        for {set bit 0} {$bit < $trimbits} {incr bit} {
            lassign [placed [lindex [dict get $trimpins TRIM\[$bit\]] 1] $dxt $dyt] x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set ry [lindex [dict get $levels TRIM\[$bit\]] 0]
            rect metal2 [expr {$x - 0.13}] [expr {$ry - 0.2}] [expr {$x + 0.13}] $y2
            via via2 $x $ry
        }

        # rings on VSS: a pad under the middle of each ring's bottom side
        set rings [list [list $dxp $dyh 0] [list $dxn $dyh 1] [list $dxt $dyt 0]]
        set ringboxes [list [placed $halfbox $dxp $dyh] [placed $halfbox $dxn $dyh 1] \
            [placed $trimbox $dxt $dyt]]
        set ry [lindex [dict get $levels VSS] 0]
        foreach box $ringboxes {
            lassign $box x1 y1 x2
            set x [snap [expr {$x1 + ($x2 - $x1) * 0.5 + 1.3}]]
            rect metal1 [expr {$x - 0.2}] [expr {$y1 - 0.5}] [expr {$x + 0.2}] [expr {$y1 + $ringwidth / 2.0}]
            via via1 $x [expr {$y1 - 0.3}]
            rect metal2 [expr {$x - 0.13}] [expr {$ry - 0.2}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
            via via2 $x $ry
        }

        # the string's ring
        lassign [placed [lindex [dict get $stringpins B] 1] $dxs $dys] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        via via1 $x [expr {$y1 + 0.3}]
        rect metal2 [expr {$x - 0.13}] [expr {$ry - 0.2}] [expr {$x + 0.13}] [expr {$y1 + 0.4}]
        via via2 $x $ry

        # the cap array's bottom plates up to VSS at both ends
        lassign $capbox cx1 - cx2 cy2
        lassign [dict get $levels VSS] vy vw
        foreach x [list [expr {$cx1 + 2.0}] [expr {$cx2 - 2.0}]] {
            rect metal3 [expr {$x - 1.5}] [expr {$cy2 - 14.0}] [expr {$x + 1.5}] $vy
        }

        # X: from its bus on metal5 to the gap between S1 and S2
        lassign [dict get $switch x] sx sy
        foreach net {XP XN} flip {0 1} dx [list $dxp $dxn] {
            lassign [lindex [dict get $cappins $net] 1] bx1 by1 - by2
            set bx [expr {$bx1 + 0.8}]
            set by [expr {($by1 + $by2) / 2.0}]
            set x [expr {$flip ? $dx - $sx : $dx + $sx}]
            set y [expr {$dyh + $sy}]
            rect via4 [expr {$bx - 0.8}] [expr {$by - 0.8}] [expr {$bx + 0.8}] [expr {$by + 0.8}]
            route metal5 1.6 [list $bx $by $bx $y $x $y]
            stack $x $y
            tag $net metal5 [expr {$bx - 0.8}] [expr {$by + 2.0}] [expr {$bx + 0.8}] [expr {$by + 3.6}]
        }

        # FB: its bus carried to under the half's FB pin, then up to it
        set fbx {}
        foreach net {FBP FBN} flip {0 1} dx [list $dxp $dxn] {
            lassign [lindex [dict get $cappins $net] 1] bx1 by1 - by2
            set by [expr {($by1 + $by2) / 2.0}]
            set x [lindex [dict get $pieces FB] 0]
            set x [expr {$flip ? $dx - $x : $dx + $x}]
            route metal4 1.6 [list [expr {$bx1 + 0.8}] $by $x $by]
            route metal4 1.0 [list $x $by $x $pinline]
            stack $x [expr {$pinline + 0.16}] metal2 metal4
            tag $net metal4 [expr {$x - 0.5}] [expr {$by + 2.0}] [expr {$x + 0.5}] [expr {$by + 3.0}]
            dict set fbx $net $x
        }

        # FB up beside its half and over the string to the string's first
        # heads, so that it crosses none of the tap routes under the string
        set top [expr {$dys + $sy2 + 1.5}]
        set sides [list [expr {($dxp + $hx2 + $dxs + $sx1) / 2.0}] [expr {($dxn - $hx2 + $dxs + $sx2) / 2.0}]]
        # both strings start at their left end, so FBN runs further over them
        # than FBP; FBP crosses higher by half the difference, which makes the
        # two wires equally long
        set runs {}
        foreach pad {PA PB} side $sides {
            lassign [centre [placed [lindex [dict get $stringpins $pad] 1] $dxs $dys]] px
            lappend runs [expr {abs($px - $side)}]
        }
        set longest [tcl::mathfunc::max {*}$runs]
        foreach net {FBP FBN} pad {PA PB} side $sides run $runs {
            set x [dict get $fbx $net]
            lassign [dict get $stringpins $pad] layer box
            lassign [centre [placed $box $dxs $dys]] px py
            set cross [snap [expr {$top + ($longest - $run) / 2.0}]]
            route metal4 0.6 [list $x $fblevel $side $fblevel $side $cross $px $cross $px $py]
            stack $px $py $layer metal4
        }

        # taps to their trim switches, a level each, crossing over on metal4
        # or, where the two verticals nearly meet, on metal3
        foreach {net trimnet} $routes rank $ranks {
            lassign [dict get $taps $net] layer pad py px
            lassign [centre [placed [lindex [dict get $trimpins $trimnet] 1] $dxt $dyt]] tx ty
            set level [expr {$dyt + $ty2 + 0.8 + 0.8 * $rank}]
            if {$px != $pad} {
                via via1 $pad $py
                rect metal2 [expr {min($pad, $px) - 0.13}] [expr {$py - 0.16}] \
                    [expr {max($pad, $px) + 0.13}] [expr {$py + 0.16}]
                set layer metal2
            }
            stack $px $py $layer metal3
            rect metal3 [expr {$px - 0.2}] $level [expr {$px + 0.2}] $py
            if {abs($px - $tx) < 1.0} {
                set across metal3
                set half 0.2
            } else {
                set across metal4
                set half 0.3
                via via3 $px $level
                via via3 $tx $level
            }
            rect $across [expr {min($px, $tx) - $half}] [expr {$level - 0.2}] \
                [expr {max($px, $tx) + $half}] [expr {$level + 0.2}]
            rect metal3 [expr {$tx - 0.2}] $ty [expr {$tx + 0.2}] $level
            via via2 $tx $ty
            if {$trimnet in {OUTP OUTN}} {
                pin $trimnet $across [expr {$tx - $half}] [expr {$level - 0.2}] [expr {$tx + $half}] \
                    [expr {$level + 0.2}] [expr {[lsearch -exact $order $trimnet] + 1}]
            }
        }

        xschem::write $name $ports $devices
    }
    return $name
}
