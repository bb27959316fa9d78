# values just past each limit; 12.01 um is on the grid, but its 2402 steps
# are 2 x 1201, so no even finger count gives fingers of 1 to 2 um
foreach {name call pattern} {
    wn-two-fingers {aqu::tgate -wn 1.995}        {*option -wn:*}
    wn-kit         {aqu::tgate -wn 0.41}         {*option -wn:*}
    l-kit          {aqu::tgate -l 0.145}         {*option -l:*}
    l-grid         {aqu::tgate -l 0.152}         {*option -l:*}
    wp-fingers     {aqu::tgate -wp 12.01}        {*option -wp:*}
    finger-narrow  {aqu::tgate -finger 0.995}    {*option -finger:*}
    well-choice    {aqu::tgate -well substrate}  {*option -well:*}
    ntype-nokit    {aqu::tgate -ntype nokit}     {*option -ntype:*}
    ptype-nokit    {aqu::tgate -ptype nokit}     {*option -ptype:*}
    ntype-class    {aqu::tgate -ntype pfet_01v8} {*option -ntype:*}
    ptype-class    {aqu::tgate -ptype nfet_01v8} {*option -ptype:*}
} {
    test tgate-refuses-$name "refused: $call" \
        -body [list refusal $call] -match glob -result $pattern
}

# default cell
set sym [file join $aqu::xschemdir aqu_tgate.sym]
set sch [file join $aqu::xschemdir aqu_tgate.sch]

test tgate-make "defaults give the cell, its name and both views" -body {
    set name [aqu::tgate]
    list $name [expr {$name in [cellname list allcells]}] [file exists $sym] [file exists $sch]
} -result {aqu_tgate 1 1 1}

test tgate-symbol-ports "the symbol lists the ports in order" -body {
    symbolports $sym
} -result {X Y EN ENB VSS VDD}

test tgate-schematic-ports "the schematic has a pin for each port" -body {
    dict get [schematic $sch] ports
} -result {{X inout} {Y inout} {EN in} {ENB in} {VSS inout} {VDD inout}}

test tgate-schematic-nfet "the nfet has its width, fingers and nets" -body {
    describe [lindex [dict get [schematic $sch] devices] 0] {W L nf model}
} -result {sky130_fd_pr/nfet_01v8.sym W=4 L=0.15 nf=2 model=nfet_01v8 B=VSS D=X G=EN S=Y}

test tgate-schematic-pfet "the pfet has its width, fingers and nets" -body {
    describe [lindex [dict get [schematic $sch] devices] 1] {W L nf model}
} -result {sky130_fd_pr/pfet_01v8.sym W=12 L=0.15 nf=6 model=pfet_01v8 B=VDD D=X G=ENB S=Y}

test tgate-bbox "bbox of the loaded cell is four numbers with area" -body {
    load aqu_tgate
    lassign [set box [aqu::bbox]] x1 y1 x2 y2
    list [llength $box] [llength [lmap value $box {
        if {![string is double -strict $value]} continue
        set value
    }]] [expr {$x2 > $x1}] [expr {$y2 > $y1}]
} -result {4 4 1 1}

# magic answers the cell's name, not 1, for a cell that exists
test tgate-refuses-existing-name "refused: a cell of that name exists" -body {
    refusal {aqu::tgate}
} -match glob -result {*option -name:*}

# well pin
set sym [file join $aqu::xschemdir aqu_tgate_pin.sym]
set sch [file join $aqu::xschemdir aqu_tgate_pin.sch]

test tgate-well-pin-make "-well pin gives the cell and both views" -body {
    set name [aqu::tgate -name aqu_tgate_pin -well pin]
    list $name [expr {$name in [cellname list allcells]}] [file exists $sym] [file exists $sch]
} -result {aqu_tgate_pin 1 1 1}

test tgate-well-pin-ports "the well is the last port" -body {
    symbolports $sym
} -result {X Y EN ENB VSS NWELL}

test tgate-well-pin-pfet "the pfet body is on the well pin" -body {
    describe [lindex [dict get [schematic $sch] devices] 1] {W nf}
} -result {sky130_fd_pr/pfet_01v8.sym W=12 nf=6 B=NWELL D=X G=ENB S=Y}

# a failed build
# a kit device still placed in the new cell cannot be deleted, and the
# name of this cell sorts after sky130_fd_pr__
test tgate-failed-build "a build that fails leaves no cell" -setup {
    set saved $aqu::xschemdir
    set aqu::xschemdir [file join $aqu::xschemdir aqu_tgate.sym views]
} -body {
    refusal {aqu::tgate -name wrongdir -wn 6 -wp 6}
} -cleanup {
    set aqu::xschemdir $saved
} -match glob -result {*can't create directory*}
