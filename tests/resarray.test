# values just past each limit, and garbled or missing values
foreach {name call pattern} {
    unknown           {aqu::resarray -rows 4}                    {*unknown option -rows*}
    missing-last      {aqu::resarray -segments 4 -w}             {*option -w: needs a value}
    missing-before    {aqu::resarray -l -segments 4}             {*option -l: needs a value}
    w-garbled         {aqu::resarray -w 0.69x}                   {*option -w:*}
    w-empty           {aqu::resarray -w {}}                      {*option -w:*}
    w-off-list        {aqu::resarray -w 0.7}                     {*option -w:*}
    w-between         {aqu::resarray -w 1}                       {*option -w:*}
    w-suffix          {aqu::resarray -w 0.69u}                   {*option -w:*}
    l-garbled         {aqu::resarray -l 1..2}                    {*option -l:*}
    l-short           {aqu::resarray -l 0.49}                    {*option -l:*}
    l-long            {aqu::resarray -l 100.01}                  {*option -l:*}
    l-grid            {aqu::resarray -l 1.265}                   {*option -l:*}
    segments-zero     {aqu::resarray -segments 0}                {*option -segments:*}
    segments-over     {aqu::resarray -segments 65}               {*option -segments:*}
    segments-garbled  {aqu::resarray -segments 8x}               {*option -segments:*}
    segments-real     {aqu::resarray -segments 2.5}              {*option -segments:*}
    dummies-negative  {aqu::resarray -dummies -1}                {*option -dummies:*}
    dummies-over      {aqu::resarray -dummies 5}                 {*option -dummies:*}
    type-nokit        {aqu::resarray -type nokit}                {*option -type:*}
    type-high         {aqu::resarray -type high_po}              {*option -type:*}
    join-parallel     {aqu::resarray -join parallel}             {*option -join:*}
    taps-zero         {aqu::resarray -segments 8 -taps {0 4}}    {*option -taps:*}
    taps-last         {aqu::resarray -segments 8 -taps {4 8}}    {*option -taps:*}
    taps-order        {aqu::resarray -segments 8 -taps {4 2}}    {*option -taps:*}
    taps-repeat       {aqu::resarray -segments 8 -taps {2 2}}    {*option -taps:*}
    taps-garbled      {aqu::resarray -segments 8 -taps {2 x}}    {*option -taps:*}
    taps-list         {aqu::resarray -segments 8 -taps "\{2"}    {*option -taps:*}
    taps-apart        {aqu::resarray -join apart -taps {2}}      {*option -taps:*}
    taps-single       {aqu::resarray -segments 1 -taps {1}}      {*option -taps:*}
    name-garbled      {aqu::resarray -name 1res}                 {*option -name:*}
    strings-zero      {aqu::resarray -strings 0}                 {*option -strings:*}
    strings-over      {aqu::resarray -strings 3}                 {*option -strings:*}
    strings-garbled   {aqu::resarray -strings 2x}                {*option -strings:*}
    strings-apart     {aqu::resarray -join apart -strings 2}     {*option -strings:*}
    lengths-short     {aqu::resarray -lengths {10.4 0.5}}        {*option -lengths: 0.5 is below 0.51*}
    lengths-long      {aqu::resarray -lengths {100.01 1.26}}     {*option -lengths: 100.01 is above 100*}
    lengths-grid      {aqu::resarray -lengths {1.26 1.265}}      {*option -lengths: 1.265 is not a multiple*}
    lengths-garbled   {aqu::resarray -lengths {1.26 1..2}}       {*option -lengths: '1..2' is not a number}
    lengths-empty     {aqu::resarray -lengths {}}                {*option -lengths: needs a value}
    lengths-blank     {aqu::resarray -lengths { }}               {*option -lengths: 0 lengths*}
    lengths-over      {aqu::resarray -lengths [lrepeat 65 1.26]} {*option -lengths: 65 lengths*}
    lengths-list      {aqu::resarray -lengths "\{1.26"}          {*option -lengths:*}
    lengths-segments  {aqu::resarray -segments 3 -lengths {1 2}} {*option -segments: not with -lengths*}
    lengths-agreeing  {aqu::resarray -segments 2 -lengths {1 2}} {*option -segments: not with -lengths*}
    lengths-l         {aqu::resarray -l 2 -lengths {1 2}}        {*option -l: not with -lengths*}
    lengths-taps      {aqu::resarray -lengths {1 2 3} -taps {3}} {*option -taps: 3 is outside 1 to 2}
} {
    test resarray-refuses-$name "refused: $call" \
        -body [list refusal $call] -match glob -result $pattern
}

test resarray-errorcode "an error carries the option in its code" -body {
    catch {aqu::resarray -w 0.7} message options
    dict get $options -errorcode
} -result {AQU OPTION -w}

test resarray-widths "the widths come from the kit's generators" -body {
    lmap variant [aqu::reswidths xhigh_po] {lindex $variant 0}
} -result {0.35 0.69 1.41 2.85 5.73}

test resarray-widths-message "a width off the list names the kit's widths" -body {
    catch {aqu::resarray -w 0.7} message
    set message
} -result {aqu::resarray: option -w: 0.7 is not a width of res_xhigh_po (the kit has 0.35, 0.69, 1.41, 2.85, 5.73)}

# series with two taps; segments alternate their ends, so the joins after 1
# and 3 are at the bottom and the one after 2 at the top
set sym [file join $aqu::xschemdir aqu_res_series.sym]
set sch [file join $aqu::xschemdir aqu_res_series.sch]

test resarray-series-make "a series string gives the cell, its name and both views" -body {
    set name [aqu::resarray -name aqu_res_series -type xhigh_po -w 0.69 -segments 4 \
        -dummies 1 -taps {1 2}]
    list $name [expr {$name in [cellname list allcells]}] [file exists $sym] [file exists $sch]
} -result {aqu_res_series 1 1 1}

test resarray-series-symbol "the symbol lists P, the taps, M and B" -body {
    symbolports $sym
} -result {P T1 T2 M B}

test resarray-series-ports "the layout has the same ports in the same order" -body {
    load aqu_res_series
    set names {}
    for {set i [port first]} {$i >= 0 && $i <= [port last]} {set i [port $i next]} {
        lappend names [port $i name]
    }
    set names
} -result {P T1 T2 M B}

test resarray-series-schematic "four segments in a string and two dummies on B" -body {
    lmap device [dict get [schematic $sch] devices] {
        describe $device {L mult model}
    }
} -result [list \
    {sky130_fd_pr/res_xhigh_po_0p69.sym L=1.26 mult=1 model=res_xhigh_po_0p69 B=B M=T1 P=P} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym L=1.26 mult=1 model=res_xhigh_po_0p69 B=B M=T1 P=T2} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym L=1.26 mult=1 model=res_xhigh_po_0p69 B=B M=J3 P=T2} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym L=1.26 mult=1 model=res_xhigh_po_0p69 B=B M=J3 P=M} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym L=1.26 mult=2 model=res_xhigh_po_0p69 B=B M=B P=B}]

# the pitch is 0.69 + 0.48 um; the outer columns are the dummies
test resarray-series-dummies "metal1 crosses the dummies' bodies and no active one" -body {
    load aqu_res_series
    lmap column {0 1 2 3 4 5} {
        set x [expr {$column * 1.17}]
        expr {[aqu::extent metal1 [expr {$x - 0.1}] -0.1 [expr {$x + 0.1}] 0.1] ne {0 0 0.005 0.005}}
    }
} -result {1 0 0 0 0 1}

test resarray-series-ring "the tap ring frames the cell on both sides" -body {
    load aqu_res_series
    lassign [aqu::bbox] x1 y1 x2 y2
    list [aqu::extent psc $x1 -0.1 [expr {$x1 + 1}] 0.1] \
        [aqu::extent psc [expr {$x2 - 1}] -0.1 $x2 0.1] \
        [lindex [aqu::extent psc 2 $y1 3 [expr {$y1 + 1}]] 1] \
        [lindex [aqu::extent psc 2 [expr {$y2 - 1}] 3 $y2] 3]
} -result {{-1.235 -0.1 -0.825 0.1} {6.675 -0.1 7.085 0.1} -3.6 3.6}

test resarray-refuses-existing-name "refused: a cell of that name exists" -body {
    refusal {aqu::resarray -name aqu_res_series}
} -match glob -result {*option -name:*}

# each segment brought out, without dummies, at the widest width
set sym [file join $aqu::xschemdir aqu_res_apart.sym]
set sch [file join $aqu::xschemdir aqu_res_apart.sch]

test resarray-apart-make "segments apart give the cell and both views" -body {
    set name [aqu::resarray -name aqu_res_apart -w 5.73 -l 2 -segments 2 -dummies 0 -join apart]
    list $name [expr {$name in [cellname list allcells]}] [file exists $sym] [file exists $sch]
} -result {aqu_res_apart 1 1 1}

test resarray-apart-symbol "the symbol lists both ends of each segment, then B" -body {
    symbolports $sym
} -result {P1 M1 P2 M2 B}

test resarray-apart-schematic "one device a segment and none for dummies" -body {
    lmap device [dict get [schematic $sch] devices] {
        describe $device {L mult model}
    }
} -result [list \
    {sky130_fd_pr/res_xhigh_po_5p73.sym L=2 mult=1 model=res_xhigh_po_5p73 B=B M=M1 P=P1} \
    {sky130_fd_pr/res_xhigh_po_5p73.sym L=2 mult=1 model=res_xhigh_po_5p73 B=B M=M2 P=P2}]

# one segment: its two ends are the ports
test resarray-single "a single segment in series runs from P to M" -body {
    set name [aqu::resarray -name aqu_res_single -w 0.35 -segments 1 -dummies 1]
    lmap device [dict get [schematic [file join $aqu::xschemdir $name.sch]] devices] {
        describe $device {L mult}
    }
} -result [list \
    {sky130_fd_pr/res_xhigh_po_0p35.sym L=1.26 mult=1 B=B M=M P=P} \
    {sky130_fd_pr/res_xhigh_po_0p35.sym L=1.26 mult=2 B=B M=B P=B}]

# two strings of four interleaved, each with taps after 1 and 2, so the
# columns run D RA1 RB1 RA2 RB2 RA3 RB3 RA4 RB4 D
set sym [file join $aqu::xschemdir aqu_res_two.sym]
set sch [file join $aqu::xschemdir aqu_res_two.sch]

test resarray-two-make "two strings give the cell and both views" -body {
    set name [aqu::resarray -name aqu_res_two -segments 4 -taps {1 2} -dummies 1 -strings 2]
    list $name [expr {$name in [cellname list allcells]}] [file exists $sym] [file exists $sch]
} -result {aqu_res_two 1 1 1}

test resarray-two-ports "string A, string B, then B, in the layout and the symbol" -body {
    load aqu_res_two
    set names {}
    for {set i [port first]} {$i >= 0 && $i <= [port last]} {set i [port $i next]} {
        lappend names [port $i name]
    }
    list $names [symbolports $sym]
} -result [lrepeat 2 {PA T1A T2A MA PB T1B T2B MB B}]

test resarray-two-schematic "each string runs from its P to its M, the dummies on B" -body {
    lmap device [dict get [schematic $sch] devices] {
        describe $device {name mult}
    }
} -result [list \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RA1 mult=1 B=B M=T1A P=PA} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RA2 mult=1 B=B M=T1A P=T2A} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RA3 mult=1 B=B M=JA3 P=T2A} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RA4 mult=1 B=B M=JA3 P=MA} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RB1 mult=1 B=B M=T1B P=PB} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RB2 mult=1 B=B M=T1B P=T2B} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RB3 mult=1 B=B M=JB3 P=T2B} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RB4 mult=1 B=B M=JB3 P=MB} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RD mult=2 B=B M=B P=B}]

test resarray-two-dummies "metal1 crosses the outer bodies only" -body {
    load aqu_res_two
    lmap column {0 1 2 3 4 5 6 7 8 9} {
        set x [expr {$column * 1.17}]
        expr {[aqu::extent metal1 [expr {$x - 0.1}] -0.1 [expr {$x + 0.1}] 0.1] ne {0 0 0.005 0.005}}
    }
} -result {1 0 0 0 0 0 0 0 0 1}

# B's tracks end 3.14 um from the middle, so the ring moves out from 3.19 um
test resarray-two-ring "the ring keeps 0.14 um from string B's tracks" -body {
    load aqu_res_two
    list [aqu::extent metal2 {*}[aqu::bbox]] [lindex [aqu::extent psc 2 0 3 5] 1] \
        [lindex [aqu::extent psc 2 -5 3 0] 3]
} -result {{1.01 -3.14 9.52 3.14} 3.28 -3.28}

# Magic's own database flags the ring, whose contacts are flush with its
# metal1, but not the GDS it writes; so only the inside of the ring is judged.
test resarray-two-drc "inside the ring, magic's full rules find nothing" -body {
    load aqu_res_two
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    select clear
    box values -0.725um -3.18um 10.355um 3.18um
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
    }
    set count
} -result 0

# two strings of unequal segments with taps after 1 and 2, so the columns
# run D RA1 RB1 RA2 RB2 RA3 RB3 RA4 RB4 D and the dummies take 4 and 2.6 um
set sym [file join $aqu::xschemdir aqu_res_lengths.sym]
set sch [file join $aqu::xschemdir aqu_res_lengths.sch]

test resarray-lengths-make "-lengths gives the cell and both views" -body {
    set name [aqu::resarray -name aqu_res_lengths -strings 2 -lengths {4 0.51 1.33 2.6} \
        -taps {1 2} -dummies 1]
    list $name [expr {$name in [cellname list allcells]}] [file exists $sym] [file exists $sch]
} -result {aqu_res_lengths 1 1 1}

test resarray-lengths-schematic "each segment has its own L, and each end's dummy its neighbour's" -body {
    lmap device [dict get [schematic $sch] devices] {
        describe $device {name L mult}
    }
} -result [list \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RA1 L=4 mult=1 B=B M=T1A P=PA} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RA2 L=0.51 mult=1 B=B M=T1A P=T2A} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RA3 L=1.33 mult=1 B=B M=JA3 P=T2A} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RA4 L=2.6 mult=1 B=B M=JA3 P=MA} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RB1 L=4 mult=1 B=B M=T1B P=PB} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RB2 L=0.51 mult=1 B=B M=T1B P=T2B} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RB3 L=1.33 mult=1 B=B M=JB3 P=T2B} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RB4 L=2.6 mult=1 B=B M=JB3 P=MB} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RD1 L=4 mult=1 B=B M=B P=B} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym name=RD2 L=2.6 mult=1 B=B M=B P=B}]

# every instance is centred on y = 0 and 4.16 um longer than its L
test resarray-lengths-centred "the segments stand on one centre line, each of its own length" -body {
    load aqu_res_lengths
    set saved [units]
    units microns
    set boxes [lmap instance {D1 RA1 RB1 RA2 RB2 RA3 RB3 RA4 RB4 D2} {
        select cell $instance
        lassign [box values] - y1 - y2
        select clear
        list [aqu::fmt [expr {$y1 + $y2}]] [aqu::fmt [expr {$y2 - $y1}]]
    }]
    units {*}[lindex $saved 0]
    set boxes
} -result {{0 8.16} {0 8.16} {0 8.16} {0 4.67} {0 4.67} {0 5.49} {0 5.49} {0 6.76} {0 6.76} {0 6.76}}

# the columns are 1.17 um apart; the joins after 1 are at the bottom and
# the ones after 2 at the top, on the tracks at the 4 um segments' heads
test resarray-lengths-taps "each tap is the bar of its join, on the track of its string" -body {
    set pins [aqu::cellpins aqu::resarray aqu_res_lengths]
    lmap net {PA T1A T2A MA PB T1B T2B MB} {
        lrange [dict get $pins $net] 0 1
    }
} -result {{metal1 {0.875 1.945 1.465 4.05}} {metal2 {1.01 -4.05 3.67 -3.73}} {metal2 {3.35 3.73 6.01 4.05}} {metal1 {7.895 1.245 8.485 3.35}} {metal1 {2.045 1.945 2.635 4.05}} {metal2 {2.18 -4.51 4.84 -4.19}} {metal2 {4.52 4.19 7.18 4.51}} {metal1 {9.065 1.245 9.655 3.35}}}

test resarray-lengths-size "the ring encloses the longest segment and the tracks" -body {
    load aqu_res_lengths
    list [aqu::bbox] [lindex [aqu::extent psc 2 0 3 6] 1] [lindex [aqu::extent psc 2 -6 3 0] 3]
} -result {{-1.235 -5.06 11.765 5.06} 4.65 -4.65}

test resarray-lengths-drc "inside the ring, magic's full rules find nothing" -body {
    load aqu_res_lengths
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    select clear
    box values -0.725um -4.55um 11.255um 4.55um
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
    }
    set count
} -result 0

# one string at both limits of length; a dummy's length follows its end
test resarray-lengths-one "one string takes 0.51 and 100 um, its joins on metal1" -body {
    set name [aqu::resarray -name aqu_res_lengths_one -lengths {100 0.51 2} -taps {1} -dummies 1]
    set devices [lmap device [dict get [schematic [file join $aqu::xschemdir $name.sch]] devices] {
        describe $device {L mult}
    }]
    set pins [aqu::cellpins aqu::resarray $name]
    list $devices [lrange [dict get $pins T1] 0 1] [aqu::bbox]
} -result [list [list \
    {sky130_fd_pr/res_xhigh_po_0p69.sym L=100 mult=1 B=B M=T1 P=P} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym L=0.51 mult=1 B=B M=T1 P=J2} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym L=2 mult=1 B=B M=M P=J2} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym L=100 mult=1 B=B M=B P=B} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym L=2 mult=1 B=B M=B P=B}] \
    {metal1 {0.875 -52.05 2.635 -49.945}} {-1.235 -52.97 5.915 52.97}]

test resarray-lengths-apart "segments apart take their lengths in order" -body {
    set name [aqu::resarray -name aqu_res_lengths_apart -join apart -lengths {2 1} -dummies 0]
    lmap device [dict get [schematic [file join $aqu::xschemdir $name.sch]] devices] {
        describe $device {L}
    }
} -result [list \
    {sky130_fd_pr/res_xhigh_po_0p69.sym L=2 B=B M=M1 P=P1} \
    {sky130_fd_pr/res_xhigh_po_0p69.sym L=1 B=B M=M2 P=P2}]
