# even finger count that splits width into fingers of at most widest on the grid
proc aqu::fingers {command option width widest narrowest} {
    for {set count 2} {$count <= 400} {incr count 2} {
        set finger [expr {$width / $count}]
        if {$finger > $widest + 1e-9} continue
        if {$finger < $narrowest - 1e-9} break
        if {abs([snap $finger] - $finger) < 1e-6} {
            return $count
        }
    }
    fail $command $option "[fmt $width] does not split into an even number of fingers\
        of [fmt $narrowest] to [fmt $widest] on the [fmt $aqu::grid] grid"
}

proc aqu::tgate {args} {
    set command aqu::tgate
    set o [options $command {
        {-name name aqu_tgate}
        {-wn number 4}
        {-wp number 12}
        {-l number 0.15}
        {-finger number 2}
        {-well choice vdd {vdd pin}}
        {-ntype device nfet_01v8 nfet}
        {-ptype device pfet_01v8 pfet}
    } $args]
    dict with o {}
    set name ${-name}
    set ntype ${-ntype}
    set ptype ${-ptype}

    # limits from the kit's generator defaults, and the primitive's own
    # two via pads per strip need a finger of 1 um at least
    set nkit [defaults $ntype]
    set pkit [defaults $ptype]
    set lmin [expr {max([dict get $nkit lmin], [dict get $pkit lmin])}]
    set narrowest [expr {max(1.0, [dict get $nkit wmin], [dict get $pkit wmin])}]
    within $command -l ${-l} $lmin 10 "the kit's shortest gate is [fmt $lmin]"
    within $command -finger ${-finger} $narrowest 10
    foreach option {-wn -wp} {
        within $command $option [set $option] [expr {2 * $narrowest}] 400 \
            "two fingers of [fmt $narrowest] at least"
    }
    if {abs([snap ${-l}] - ${-l}) > 1e-6} {
        fail $command -l "[fmt ${-l}] is off the [fmt $aqu::grid] grid"
    }
    set nn [fingers $command -wn ${-wn} ${-finger} $narrowest]
    set np [fingers $command -wp ${-wp} ${-finger} $narrowest]
    set wn [snap [expr {${-wn} / $nn}]]
    set wp [snap [expr {${-wp} / $np}]]
    set l [snap ${-l}]
    set wellnet [dict get {vdd VDD pin NWELL} ${-well}]
    fresh $command $name

    set ports [list {X inout} {Y inout} {EN in} {ENB in} {VSS inout} [list $wellnet inout]]
    set devices [list \
        [dict create symbol sky130_fd_pr/nfet_01v8.sym name M1 \
            values [list L [fmt $l] W [fmt ${-wn}] nf $nn mult 1 model $ntype spiceprefix X] \
            nets {D X G EN S Y B VSS}] \
        [dict create symbol sky130_fd_pr/pfet_01v8.sym name M2 \
            values [list L [fmt $l] W [fmt ${-wp}] nf $np mult 1 model $ptype spiceprefix X] \
            nets [list D X G ENB S Y B $wellnet]]]
    build $name {
        set common [list l $l guard 1 viagl 100 viagr 100]
        set nbox [place xn $ntype 0 0 [concat [list w $wn nf $nn] $common]]
        set pbox [place xp $ptype 0 0 [concat [list w $wp nf $np] $common]]
        set nhalf [expr {([lindex $nbox 2] - [lindex $nbox 0]) / 2.0}]
        set phalf [expr {([lindex $pbox 2] - [lindex $pbox 0]) / 2.0}]
        set px [snap [expr {$nhalf + 1.0 + $phalf}]]
        select cell xp
        move e [fmt $px]um
        select clear

        # strip pitch of the generator: gate plus two contact spacings
        set half [snap [expr {max($l, 0.185) / 2.0}]]
        set pitch [expr {2 * ($half + 0.29) - 0.29}]
        set alternate [expr {$l < 0.26}]
        set reach [expr {min($wn, $wp) / 4.0}]

        # inner strips to X above the centre line, outer strips to Y below
        set sides [list [list 0 $nn $wn 0.275] [list $px $np $wp 0.32]]
        set xs {}
        foreach side $sides {
            lassign $side cx count width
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
            lassign $side cx count width gap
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

        xschem::write $name $ports $devices
    }

    return $name
}
