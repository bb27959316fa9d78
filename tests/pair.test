# instances u1, u2 ... of a cell, as name and left edge
proc fingerboxes {cell} {
    load $cell
    set saved [units]
    units microns
    set boxes {}
    for {set k 1} {[select cell u$k] ne ""} {incr k} {
        lappend boxes [list u$k [lindex [box values] 0]]
        select clear
    }
    select clear
    units {*}[lindex $saved 0]
    return $boxes
}

# port names of the loaded layout, in index order
proc layoutports {cell} {
    load $cell
    set names {}
    for {set k [port first]} {$k <= [port last]} {incr k} {
        lappend names [port $k name]
    }
    return $names
}

# positions counted from the centre of the active fingers
proc centroid {order group} {
    set active [lrange $order 1 end-1]
    set middle [expr {([llength $active] - 1) / 2.0}]
    set sum 0.0
    set positions [lsearch -all $active $group]
    foreach position $positions {
        set sum [expr {$sum + $position - $middle}]
    }
    return [expr {$sum / [llength $positions]}]
}

# finger order
test pair-order-interdigit "four fingers a side alternate between dummies" -body {
    aqu::pairorder interdigit 4
} -result {dummy A B A B A B A B dummy}

test pair-order-centroid "four fingers a side in two ABBA groups" -body {
    aqu::pairorder centroid 4
} -result {dummy A B B A A B B A dummy}

test pair-order-centroid-centres "both centroids sit in the middle for every even count" -body {
    set off {}
    for {set fingers 2} {$fingers <= 16} {incr fingers 2} {
        set order [aqu::pairorder centroid $fingers]
        foreach group {A B} {
            if {abs([centroid $order $group]) > 1e-9} {lappend off $fingers$group}
        }
    }
    set off
} -result {}

test pair-order-one "one finger a side" -body {
    aqu::pairorder interdigit 1
} -result {dummy A B dummy}

test mirror-order-1-4 "1:4 puts the input unit between two output units each side" -body {
    aqu::mirrororder 1 4
} -result {dummy B B A B B dummy}

test mirror-order-2-4 "2:4 puts both input units in the middle" -body {
    aqu::mirrororder 2 4
} -result {dummy B B A A B B dummy}

test mirror-order-4-4 "4:4 alternates pairs from the middle outward" -body {
    aqu::mirrororder 4 4
} -result {dummy B A B A A B A B dummy}

test mirror-order-centres "an even side or an odd count keeps the input centred" -body {
    set off {}
    foreach {input output} {1 2 1 4 2 2 2 4 3 4 1 16 16 16 5 8} {
        set order [aqu::mirrororder $input $output]
        if {abs([centroid $order A]) > 1e-9} {lappend off $input:$output}
    }
    set off
} -result {}

# values just past each limit, garbled and missing values
foreach {name call pattern} {
    unknown          {aqu::pair -size 4}                          {*unknown option -size*}
    missing-last     {aqu::pair -l 0.5 -w}                        {*option -w: needs a value}
    missing-before   {aqu::pair -w -l 0.5}                        {*option -w: needs a value}
    w-garbled        {aqu::pair -w 4x}                            {*option -w:*not a number}
    w-empty          {aqu::pair -w {}}                            {*option -w: needs a value}
    l-garbled        {aqu::pair -l 0..5}                          {*option -l:*not a number}
    fingers-garbled  {aqu::pair -fingers 4x}                      {*option -fingers:*not an integer}
    fingers-fraction {aqu::pair -fingers 2.5}                     {*option -fingers:*not an integer}
    fingers-zero     {aqu::pair -fingers 0}                       {*option -fingers: 0 is below 1*}
    fingers-over     {aqu::pair -fingers 17}                      {*option -fingers: 17 is above 16*}
    centroid-odd     {aqu::pair -style centroid -fingers 3}       {*option -fingers:*odd*}
    style-unknown    {aqu::pair -style spiral}                    {*option -style:*not one of*}
    w-kit            {aqu::pair -w 0.41}                          {*option -w:*below 1.5*}
    w-narrow         {aqu::pair -w 1.49}                          {*option -w:*below 1.5*}
    w-wide           {aqu::pair -w 28.01}                         {*option -w:*above 28*}
    w-grid           {aqu::pair -w 4.005}                         {*option -w:*off the 0.01 um grid}
    l-kit            {aqu::pair -l 0.14}                          {*option -l:*below 0.15*}
    l-kit-lvt        {aqu::pair -type pfet_01v8_lvt -l 0.34}      {*option -l:*below 0.35*}
    l-long           {aqu::pair -l 100.01}                        {*option -l:*above 100*}
    l-grid           {aqu::pair -l 0.505}                         {*option -l:*off the 0.01 um grid}
    type-nokit       {aqu::pair -type nokit}                      {*option -type:*not a device of the kit}
    type-mim         {aqu::pair -type cap_mim_m3_1}               {*option -type:*not one of*}
    type-5v          {aqu::pair -type nfet_g5v0d10v5}             {*option -type:*not one of*}
    name-garbled     {aqu::pair -name 1pair}                      {*option -name:*}
} {
    test pair-refuses-$name "refused: $call" \
        -body [list refusal $call] -match glob -result $pattern
}

foreach {name call pattern} {
    unknown          {aqu::mirror -fingers 4}                     {*unknown option -fingers*}
    missing-last     {aqu::mirror -w 2 -ratio}                    {*option -ratio: needs a value}
    ratio-output     {aqu::mirror -ratio 1:0}                     {*option -ratio: 0 is below 1 (output units)}
    ratio-input      {aqu::mirror -ratio 0:1}                     {*option -ratio: 0 is below 1 (input units)}
    ratio-over       {aqu::mirror -ratio 1:17}                    {*option -ratio: 17 is above 16 (output units)}
    ratio-input-over {aqu::mirror -ratio 17:1}                    {*option -ratio: 17 is above 16 (input units)}
    ratio-dash       {aqu::mirror -ratio 1-4}                     {*option -ratio:*'1-4' is not two unit counts*}
    ratio-letter     {aqu::mirror -ratio 1:x}                     {*option -ratio:*'1:x' is not two unit counts*}
    ratio-one        {aqu::mirror -ratio 4}                       {*option -ratio:*'4' is not two unit counts*}
    ratio-three      {aqu::mirror -ratio 1:2:3}                   {*option -ratio:*not two unit counts*}
    ratio-negative   {aqu::mirror -ratio -1:4}                    {*option -ratio:*not two unit counts*}
    ratio-fraction   {aqu::mirror -ratio 1.5:4}                   {*option -ratio:*not two unit counts*}
    w-garbled        {aqu::mirror -w 2x}                          {*option -w:*not a number}
    l-garbled        {aqu::mirror -l abc}                         {*option -l:*not a number}
    w-narrow         {aqu::mirror -w 1.49}                        {*option -w:*below 1.5*}
    w-wide           {aqu::mirror -w 28.01}                       {*option -w:*above 28*}
    l-kit            {aqu::mirror -type pfet_01v8 -l 0.14}        {*option -l:*below 0.15*}
    l-long           {aqu::mirror -l 100.01}                      {*option -l:*above 100*}
    type-nokit       {aqu::mirror -type nokit}                    {*option -type:*not a device of the kit}
    type-mim         {aqu::mirror -type cap_mim_m3_1}             {*option -type:*not one of*}
} {
    test mirror-refuses-$name "refused: $call" \
        -body [list refusal $call] -match glob -result $pattern
}

# interdigitated pair of the statement of work
set sym [file join $aqu::xschemdir aqu_pair.sym]
set sch [file join $aqu::xschemdir aqu_pair.sch]

test pair-make "the interdigitated pair gives the cell and both views" -body {
    set name [aqu::pair -name aqu_pair -type nfet_01v8 -w 4 -l 0.5 -fingers 4 -style interdigit]
    list $name [expr {$name in [cellname list allcells]}] [file exists $sym] [file exists $sch]
} -result {aqu_pair 1 1 1}

test pair-symbol-ports "the symbol lists the ports in order" -body {
    symbolports $sym
} -result {DA DB GA GB S B}

test pair-layout-ports "the layout has the same ports in the same order" -body {
    layoutports aqu_pair
} -result {DA DB GA GB S B}

test pair-schematic-ports "the schematic has a pin for each port" -body {
    dict get [schematic $sch] ports
} -result {{DA out} {DB out} {GA in} {GB in} {S inout} {B inout}}

test pair-schematic-devices "A and B of four fingers each, and the two dummies" -body {
    lmap device [dict get [schematic $sch] devices] {
        describe $device {W L nf model}
    }
} -result [list \
    {sky130_fd_pr/nfet_01v8.sym W=16 L=0.5 nf=4 model=nfet_01v8 B=B D=DA G=GA S=S} \
    {sky130_fd_pr/nfet_01v8.sym W=16 L=0.5 nf=4 model=nfet_01v8 B=B D=DB G=GB S=S} \
    {sky130_fd_pr/nfet_01v8.sym W=8 L=0.5 nf=2 model=nfet_01v8 B=B D=B G=B S=B}]

test pair-fingers "one kit device for each finger at one pitch" -body {
    set boxes [fingerboxes aqu_pair]
    set steps [lsort -unique [lmap a [lrange $boxes 0 end-1] b [lrange $boxes 1 end] {
        format %.3f [expr {[lindex $b 1] - [lindex $a 1]}]
    }]]
    list [llength $boxes] [llength $steps]
} -result {10 1}

test pair-refuses-existing-name "refused: a cell of that name exists" -body {
    refusal {aqu::pair -name aqu_pair}
} -match glob -result {*option -name:*exists*}

# common-centroid pair
set sym [file join $aqu::xschemdir aqu_pair_centroid.sym]
set sch [file join $aqu::xschemdir aqu_pair_centroid.sch]

test pair-centroid-make "the common-centroid pair gives the cell and both views" -body {
    set name [aqu::pair -name aqu_pair_centroid -type nfet_01v8 -w 4 -l 0.5 -fingers 4 -style centroid]
    list $name [expr {$name in [cellname list allcells]}] [file exists $sym] [file exists $sch]
} -result {aqu_pair_centroid 1 1 1}

test pair-centroid-symbol-ports "the symbol lists the ports in order" -body {
    symbolports $sym
} -result {DA DB GA GB S B}

test pair-centroid-schematic-devices "the same devices as the interdigitated pair" -body {
    lmap device [dict get [schematic $sch] devices] {
        describe $device {W L nf}
    }
} -result [list \
    {sky130_fd_pr/nfet_01v8.sym W=16 L=0.5 nf=4 B=B D=DA G=GA S=S} \
    {sky130_fd_pr/nfet_01v8.sym W=16 L=0.5 nf=4 B=B D=DB G=GB S=S} \
    {sky130_fd_pr/nfet_01v8.sym W=8 L=0.5 nf=2 B=B D=B G=B S=B}]

test pair-centroid-fingers "ten fingers, as the interdigitated pair" -body {
    llength [fingerboxes aqu_pair_centroid]
} -result 10

# a pfet pair of one finger a side
set sch [file join $aqu::xschemdir aqu_pair_pfet.sch]

test pair-pfet-devices "a pfet pair of single fingers of the lvt device" -body {
    aqu::pair -name aqu_pair_pfet -type pfet_01v8_lvt -w 2.3 -l 0.35 -fingers 1
    lmap device [dict get [schematic $sch] devices] {
        describe $device {W L nf model}
    }
} -result [list \
    {sky130_fd_pr/pfet_01v8_lvt.sym W=2.3 L=0.35 nf=1 model=pfet_01v8_lvt B=B D=DA G=GA S=S} \
    {sky130_fd_pr/pfet_01v8_lvt.sym W=2.3 L=0.35 nf=1 model=pfet_01v8_lvt B=B D=DB G=GB S=S} \
    {sky130_fd_pr/pfet_01v8_lvt.sym W=4.6 L=0.35 nf=2 model=pfet_01v8_lvt B=B D=B G=B S=B}]

# mirror of the statement of work
set sym [file join $aqu::xschemdir aqu_mirror.sym]
set sch [file join $aqu::xschemdir aqu_mirror.sch]

test mirror-make "the 1:4 mirror gives the cell and both views" -body {
    set name [aqu::mirror -name aqu_mirror -type pfet_01v8 -ratio 1:4 -l 1]
    list $name [expr {$name in [cellname list allcells]}] [file exists $sym] [file exists $sch]
} -result {aqu_mirror 1 1 1}

test mirror-symbol-ports "the symbol lists the ports in order" -body {
    symbolports $sym
} -result {IN OUT S B}

test mirror-layout-ports "the layout has the same ports in the same order" -body {
    layoutports aqu_mirror
} -result {IN OUT S B}

test mirror-schematic-ports "the schematic has a pin for each port" -body {
    dict get [schematic $sch] ports
} -result {{IN in} {OUT out} {S inout} {B inout}}

test mirror-schematic-devices "a diode unit, four output units of 2 um and the dummies" -body {
    lmap device [dict get [schematic $sch] devices] {
        describe $device {W L nf model}
    }
} -result [list \
    {sky130_fd_pr/pfet_01v8.sym W=2 L=1 nf=1 model=pfet_01v8 B=B D=IN G=IN S=S} \
    {sky130_fd_pr/pfet_01v8.sym W=8 L=1 nf=4 model=pfet_01v8 B=B D=OUT G=IN S=S} \
    {sky130_fd_pr/pfet_01v8.sym W=4 L=1 nf=2 model=pfet_01v8 B=B D=B G=B S=B}]

test mirror-fingers "seven kit devices at one pitch" -body {
    set boxes [fingerboxes aqu_mirror]
    set steps [lsort -unique [lmap a [lrange $boxes 0 end-1] b [lrange $boxes 1 end] {
        format %.3f [expr {[lindex $b 1] - [lindex $a 1]}]
    }]]
    list [llength $boxes] [llength $steps]
} -result {7 1}

test mirror-refuses-existing-name "refused: a cell of that name exists" -body {
    refusal {aqu::mirror -name aqu_mirror}
} -match glob -result {*option -name:*exists*}

test mirror-leading-zero "a count with a leading zero is decimal" -body {
    set name [aqu::mirror -name aqu_mirror_08 -ratio 01:08 -w 1.5 -l 0.15]
    llength [fingerboxes $name]
} -result 11

# a failed build takes its kit devices with it
test pair-failed-build "a build that fails leaves no cell" -setup {
    set saved $aqu::xschemdir
    set aqu::xschemdir [file join $aqu::xschemdir aqu_pair.sym views]
} -body {
    refusal {aqu::pair -name wrongdir_pair -fingers 2}
} -cleanup {
    set aqu::xschemdir $saved
} -match glob -result {*can't create directory*}

test mirror-failed-build "a mirror build that fails leaves no cell" -setup {
    set saved $aqu::xschemdir
    set aqu::xschemdir [file join $aqu::xschemdir aqu_mirror.sym views]
} -body {
    refusal {aqu::mirror -name wrongdir_mirror}
} -cleanup {
    set aqu::xschemdir $saved
} -match glob -result {*can't create directory*}
