# cells to enclose: a small tgate, and a pfet with its ports on li1; the
# pfet's gate has no metal1, whose pads are under magic's minimum area
proc ringpfet {name} {
    aqu::build $name {
        set box [aqu::place xp pfet_01v8 0 0 {w 1 l 0.15 nf 1 viagate 0}]
        lassign [aqu::extent pdiffc {*}$box] sx1 - sx2
        lassign [aqu::extent pc {*}$box] - - - gy
        lassign [aqu::extent nsc {*}$box] rx
        foreach {net x y index} [list D [expr {$sx1 + 0.085}] 0 1 G 0 [expr {$gy - 0.085}] 2 \
            S [expr {$sx2 - 0.085}] 0 3 B [expr {$rx + 0.085}] 0 4] {
            aqu::pin $net locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] \
                [expr {$y + 0.085}] $index
        }
        aqu::xschem::write $name {{D inout} {G in} {S inout} {B inout}} [list \
            [dict create symbol sky130_fd_pr/pfet_01v8.sym name M1 \
                values {L 0.15 W 1 nf 1 mult 1 model pfet_01v8 spiceprefix X} \
                nets {D D G G S S B B}]]
    }
}

aqu::tgate -name aqu_ring_tgate -wn 1 -wp 1
ringpfet aqu_ring_pfet
cellname create aqu_ring_bare
load aqu_ring_tgate
set tgatebox [aqu::bbox]
load aqu_ring_pfet
set pfetbox [aqu::bbox]

# the schematic of a ring, its pins read from the enclosed cell's symbol
proc ringschematic {path} {
    set ports {}
    set devices {}
    set directions {ipin.sym in opin.sym out iopin.sym inout}
    foreach line [split [readfile $path] \n] {
        if {![regexp {^C \{([^\}]*)\} (\S+) (\S+) \S+ \S+ \{(.*)\}$} $line -> symbol x y text]} {
            continue
        }
        regexp {lab=(\S+)} $text -> label
        if {[dict exists $directions $symbol]} {
            lappend ports [list $label [dict get $directions $symbol]]
        } elseif {$symbol eq "lab_pin.sym"} {
            set pins [readfile [file join $aqu::xschemdir [lindex $devices end 0]]]
            set pin "none at $x $y"
            foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line \
                {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $pins] {
                if {abs(($x1 + $x2) / 2.0 - $x) < 0.01 && abs(($y1 + $y2) / 2.0 - $y) < 0.01} {
                    set pin $name
                }
            }
            lset devices end 1 [concat [lindex $devices end 1] [list $pin=$label]]
        } else {
            lappend devices [list $symbol {}]
        }
    }
    return [list $ports [lmap device $devices {list [lindex $device 0] {*}[lsort [lindex $device 1]]}]]
}

# names of the ports of the edit cell in index order
proc portnames {} {
    set names {}
    for {set index [port first]} {$index > 0} {set index [port $index next]} {
        lappend names $index [port $index name]
    }
    return $names
}

# a probe across the ring on every column of the grid along each side:
# the columns in which the layers do not reach from the inner to the outer
# edge, so an opening of the ring is found wherever it is
proc gaps {layers inner outer} {
    set step $aqu::grid
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    set probes {}
    for {set x $ox1} {$x < $ox2 - 1e-6} {set x [expr {$x + $step}]} {
        lappend probes [list $x $oy1 [expr {$x + $step}] $iy1] [list $x $iy2 [expr {$x + $step}] $oy2]
    }
    for {set y $oy1} {$y < $oy2 - 1e-6} {set y [expr {$y + $step}]} {
        lappend probes [list $ox1 $y $ix1 [expr {$y + $step}]] [list $ix2 $y $ox2 [expr {$y + $step}]]
    }
    set missing {}
    foreach probe $probes {
        set probe [lmap value $probe {aqu::fmt $value}]
        if {[aqu::extent $layers {*}$probe] ne $probe} {
            lappend missing $probe
        }
    }
    return $missing
}

# the layers found under an area, through the subcells
proc found {layers x1 y1 x2 y2} {
    box values [aqu::fmt $x1]um [aqu::fmt $y1]um [aqu::fmt $x2]um [aqu::fmt $y2]um
    select area $layers
    set types [lindex [what -list] 0]
    select clear
    return $types
}

proc grown {box by} {
    lassign $box x1 y1 x2 y2
    return [lmap value [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]] {
        aqu::fmt $value
    }]
}

# errors of magic's full rules in the edit cell and under it
proc drcerrors {} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    select clear
    return [drc listall count total]
}

# the kit's rules that set the ring's sizes
test guardring-rules "rules are read from the kit's magic deck in um" -body {
    aqu::rules {licon.1 diff/tap.3 nwell.2a met1.3b}
} -result {licon.1 0.17 diff/tap.3 0.27 nwell.2a 1.27 met1.3b {3.005 0.28}}

test guardring-rules-missing "a rule that the deck does not have is an error" -body {
    aqu::rules {nokit.1}
} -returnCodes error -match glob -result {no rule nokit.1 in *sky130A.tech}

# refusals: the box, the kind, the cell, each size just past its limit
set shrunk [lreplace $tgatebox 2 2 [aqu::fmt [expr {[lindex $tgatebox 2] - 0.005}]]]
foreach {name call pattern} {
    around-missing   {aqu::guardring -name r1 -cell aqu_ring_tgate}                      {*option -around: needs a box*}
    around-empty     {aqu::guardring -name r1 -around {}}                                {*option -around: needs a value}
    around-three     {aqu::guardring -name r1 -around {0 0 1}}                           {*option -around:*not four numbers*}
    around-five      {aqu::guardring -name r1 -around {0 0 1 1 1}}                       {*option -around:*not four numbers*}
    around-list      {aqu::guardring -name r1 -around "\{0 0 1 1"}                       {*option -around:*not a list*}
    around-garbled   {aqu::guardring -name r1 -around {0 0 4x 5}}                        {*option -around: '4x' is not a number*}
    around-dots      {aqu::guardring -name r1 -around {0 0 1..2 5}}                      {*option -around: '1..2' is not a number*}
    around-suffix    {aqu::guardring -name r1 -around {0 0 4u 5}}                        {*option -around: '4u' is not a number*}
    around-x-order   {aqu::guardring -name r1 -around {5 0 1 5}}                         {*option -around:*not in order*}
    around-y-order   {aqu::guardring -name r1 -around {0 5 5 1}}                         {*option -around:*not in order*}
    around-flat      {aqu::guardring -name r1 -around {0 0 5 0}}                         {*option -around:*not in order*}
    around-grid      {aqu::guardring -name r1 -around {0 0 5.0012 5}}                    {*option -around:*grid*}
    kind-pwell       {aqu::guardring -name r1 -around {0 0 5 5} -kind pwell}             {*option -kind: 'pwell' is not one of pdiff, ndiff}
    kind-empty       {aqu::guardring -name r1 -around {0 0 5 5} -kind {}}                {*option -kind: needs a value}
    cell-missing     {aqu::guardring -name r1 -around {0 0 5 5} -cell nocell}            {*option -cell: no cell nocell}
    cell-garbled     {aqu::guardring -name r1 -around {0 0 5 5} -cell 1x}                {*option -cell:*not a cell or net name}
    cell-no-symbol   {aqu::guardring -name r1 -around {0 0 5 5} -cell aqu_ring_bare}     {*option -cell:*no symbol*}
    net-garbled      {aqu::guardring -name r1 -around {0 0 5 5} -net 1x}                 {*option -net:*not a cell or net name}
    width-narrow     {aqu::guardring -name r1 -around {0 0 5 5} -width 0.225}            {*option -width: 0.225 is below 0.23*}
    width-wide       {aqu::guardring -name r1 -around {0 0 5 5} -width 3.005}            {*option -width: 3.005 is above 3*}
    width-grid       {aqu::guardring -name r1 -around {0 0 5 5} -width 0.232}            {*option -width:*grid*}
    width-garbled    {aqu::guardring -name r1 -around {0 0 5 5} -width 0.3x}             {*option -width:*not a number*}
    space-pdiff      {aqu::guardring -name r1 -around {0 0 5 5} -space 0.275}            {*option -space: 0.275 is below 0.28*}
    space-ndiff      {aqu::guardring -name r1 -around {0 0 5 5} -kind ndiff -space 1.445} {*option -space: 1.445 is below 1.45*}
    space-far        {aqu::guardring -name r1 -around {0 0 5 5} -space 100.005}          {*option -space: 100.005 is above 100*}
    space-grid       {aqu::guardring -name r1 -around {0 0 5 5} -space 0.502}           {*option -space:*grid*}
    space-garbled    {aqu::guardring -name r1 -around {0 0 5 5} -space abc}              {*option -space:*not a number*}
    unknown          {aqu::guardring -name r1 -around {0 0 5 5} -size 1}                {*unknown option -size*}
} {
    test guardring-refuses-$name "refused: $call" \
        -body [list refusal $call] -match glob -result $pattern
}

test guardring-refuses-uncontained "refused: a box 5 nm short of the cell on the right" -body {
    refusal [list aqu::guardring -name r1 -cell aqu_ring_tgate -around $shrunk]
} -match glob -result {*option -around:*does not contain cell aqu_ring_tgate*}

test guardring-refuses-substrate "refused: a p+ ring on a net that the cell's p+ taps are not on" -body {
    refusal [list aqu::guardring -name r1 -cell aqu_ring_tgate -around $tgatebox -net GND]
} -match glob -result {*option -net: GND is no port of aqu_ring_tgate*}

test guardring-refuses-edit-cell "refused: an edit cell without a symbol" -setup {
    load aqu_ring_bare
} -body {
    refusal {aqu::guardring -name r1 -around {0 0 5 5}}
} -match glob -result {*option -cell:*no symbol*}

# a p+ ring round the tgate, the edit cell, with the defaults
set sym [file join $aqu::xschemdir aqu_ring_p.sym]
set sch [file join $aqu::xschemdir aqu_ring_p.sch]
set inner [grown $tgatebox 0.28]
set outer [grown $tgatebox 0.51]

test guardring-make "a p+ ring round the edit cell gives the cell and both views" -body {
    load aqu_ring_tgate
    set name [aqu::guardring -name aqu_ring_p -around [aqu::bbox] -kind pdiff]
    list $name [expr {$name in [cellname list allcells]}] [file exists $sym] [file exists $sch]
} -result {aqu_ring_p 1 1 1}

test guardring-refuses-existing-name "refused: a cell of that name exists" -body {
    refusal [list aqu::guardring -name aqu_ring_p -cell aqu_ring_tgate -around $tgatebox]
} -match glob -result {*option -name:*exists*}

test guardring-instance "the cell holds one instance of the tgate where it was" -body {
    load aqu_ring_p
    select cell x1
    set saved [units]
    units microns
    set box [lmap value [box values] {aqu::fmt $value}]
    units {*}[lindex $saved 0]
    select clear
    list [cellname list children aqu_ring_p] $box
} -result [list aqu_ring_tgate $tgatebox]

test guardring-symbol-ports "the ring's VSS is the tgate's VSS, one port" -body {
    symbolports $sym
} -result {X Y EN ENB VSS VDD}

test guardring-layout-ports "the layout has the same ports, the ring's pin on port 5" -body {
    load aqu_ring_p
    set names [portnames]
    lassign $outer ox1 oy1 ox2
    set middle [aqu::fmt [aqu::snap [expr {($ox1 + $ox2) / 2.0}]]]
    box values ${middle}um ${oy1}um [expr {$middle + 0.23}]um [expr {$oy1 + 0.23}]um
    select area labels
    set label [lindex [what -list] 1 0]
    set index [port index]
    select clear
    list $names [lrange $label 0 1] $index
} -result {{1 X 2 Y 3 EN 4 ENB 5 VSS 6 VDD} {VSS metal1} 5}

test guardring-schematic "the tgate's symbol with each pin on its own port" -body {
    ringschematic $sch
} -result {{{X inout} {Y inout} {EN in} {ENB in} {VSS inout} {VDD inout}} {{aqu_ring_tgate.sym EN=EN ENB=ENB VDD=VDD VSS=VSS X=X Y=Y}}}

test guardring-extent "the tap spans the box 0.28 um out on each side, 0.23 um wide" -body {
    load aqu_ring_p
    lassign $tgatebox x1 y1 x2 y2
    lassign $inner ix1 iy1 ix2 iy2
    list [aqu::extent psd,psc {*}[grown $tgatebox 5]] \
        [aqu::extent psd,psc [expr {$x1 - 5}] $y1 $x1 $y2] \
        [aqu::extent psd,psc $x2 $y1 [expr {$x2 + 5}] $y2] \
        [aqu::extent psd,psc $x1 [expr {$y1 - 5}] $x2 $y1] \
        [aqu::extent psd,psc $x1 $y2 $x2 [expr {$y2 + 5}]]
} -result [list $outer \
    [list [lindex $outer 0] [lindex $tgatebox 1] [lindex $inner 0] [lindex $tgatebox 3]] \
    [list [lindex $inner 2] [lindex $tgatebox 1] [lindex $outer 2] [lindex $tgatebox 3]] \
    [list [lindex $tgatebox 0] [lindex $outer 1] [lindex $tgatebox 2] [lindex $inner 1]] \
    [list [lindex $tgatebox 0] [lindex $inner 3] [lindex $tgatebox 2] [lindex $outer 3]]]

# li1 is read as locali or the tap contacts, as magic reports a licon
# under an mcon as either contact
test guardring-closed "tap, li1 and metal1 cover the ring all round" -body {
    load aqu_ring_p
    list [gaps psd,psc $inner $outer] [gaps locali,psc $inner $outer] \
        [gaps metal1,mcon $inner $outer]
} -result {{} {} {}}

test guardring-inside-clear "no tap of the ring inside its spacing" -body {
    load aqu_ring_p
    lassign $tgatebox x1 y1 x2 y2
    found psd,psc [expr {$x1 - 0.275}] $y1 [expr {$x1 - 0.005}] $y2
} -result {}

# a p+ ring round the pfet by name, wider and further out; the pfet has
# no p+ tap, so VSS is a new port
set sym [file join $aqu::xschemdir aqu_ring_pp.sym]
set sch [file join $aqu::xschemdir aqu_ring_pp.sch]

test guardring-pfet-make "a p+ ring of 0.5 um at 0.6 um round the pfet by name" -body {
    load aqu_ring_tgate
    aqu::guardring -name aqu_ring_pp -cell aqu_ring_pfet -around $pfetbox -width 0.5 -space 0.6
    load aqu_ring_pp
    list [aqu::extent psd,psc {*}[grown $pfetbox 5]] [gaps psd,psc [grown $pfetbox 0.6] [grown $pfetbox 1.1]]
} -result [list [grown $pfetbox 1.1] {}]

test guardring-pfet-ports "the ring's VSS comes after the pfet's ports" -body {
    load aqu_ring_pp
    list [symbolports $sym] [portnames]
} -result {{D G S B VSS} {1 D 2 G 3 S 4 B 5 VSS}}

test guardring-pfet-schematic "the pfet's symbol with the ring's pin on its own" -body {
    ringschematic $sch
} -result {{{D inout} {G in} {S inout} {B inout} {VSS inout}} {{aqu_ring_pfet.sym B=B D=D G=G S=S}}}

test guardring-pfet-drc "the p+ ring round the pfet passes magic's full rules" -body {
    load aqu_ring_pp
    drcerrors
} -result 0

# an n+ ring in its own n-well round the pfet
set sym [file join $aqu::xschemdir aqu_ring_n.sym]
set inner [grown $pfetbox 1.45]
set outer [grown $pfetbox 1.68]

test guardring-ndiff-make "an n+ ring round the pfet with the defaults" -body {
    aqu::guardring -name aqu_ring_n -cell aqu_ring_pfet -around $pfetbox -kind ndiff
    load aqu_ring_n
    list [aqu::extent nsd,nsc {*}[grown $pfetbox 5]] [gaps nsd,nsc $inner $outer] \
        [gaps locali,nsc $inner $outer] [gaps metal1,mcon $inner $outer] \
        [symbolports $sym]
} -result [list $outer {} {} {} {D G S B VDD}]

# the well is 0.84 um wide, 0.18 um inside the tap and the rest outside
test guardring-ndiff-well "the ring's n-well is 1.27 um from the pfet's" -body {
    load aqu_ring_n
    lassign $pfetbox x1 y1 x2 y2
    list [aqu::extent nwell [expr {$x1 - 5}] $y1 [expr {$x1 - 0.005}] $y2] \
        [found nwell [expr {$x1 - 1.265}] $y1 [expr {$x1 - 0.005}] $y2]
} -result [list [list [aqu::fmt [expr {[lindex $pfetbox 0] - 2.11}]] [lindex $pfetbox 1] \
    [aqu::fmt [expr {[lindex $pfetbox 0] - 1.27}]] [lindex $pfetbox 3]] {}]

test guardring-ndiff-drc "the n+ ring round the pfet passes magic's full rules" -body {
    load aqu_ring_n
    drcerrors
} -result 0

# a wide ring
test guardring-wide "a ring of 3 um, the widest, is closed" -body {
    aqu::guardring -name aqu_ring_wide -cell aqu_ring_pfet -around $pfetbox -width 3
    load aqu_ring_wide
    gaps psd,psc [grown $pfetbox 0.28] [grown $pfetbox 3.28]
} -result {}

test guardring-wide-drc "the ring of 3 um passes magic's full rules" -body {
    load aqu_ring_wide
    drcerrors
} -result 0
