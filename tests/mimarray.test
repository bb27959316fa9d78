# values just past each limit
foreach {name call pattern} {
    rows-zero        {aqu::mimarray -rows 0}                     {*option -rows:*}
    rows-over        {aqu::mimarray -rows 17}                    {*option -rows:*}
    cols-zero        {aqu::mimarray -cols 0}                     {*option -cols:*}
    dummies-negative {aqu::mimarray -dummies -1}                 {*option -dummies:*}
    dummies-over     {aqu::mimarray -dummies 4}                  {*option -dummies:*}
    type-nokit       {aqu::mimarray -type nokit}                 {*option -type:*}
    pattern-spiral   {aqu::mimarray -pattern spiral}             {*option -pattern:*}
    groups-sum       {aqu::mimarray -groups {A 8 B 7}}           {*option -groups:*}
    groups-name      {aqu::mimarray -groups {1a 8 B 8}}          {*option -groups:*}
    groups-reserved  {aqu::mimarray -groups {BOT 8 B 8}}         {*option -groups:*}
    groups-duplicate {aqu::mimarray -groups {A 8 A 8}}           {*option -groups:*}
    groups-zero      {aqu::mimarray -groups {A 0 B 16}}          {*option -groups:*}
    groups-odd-list  {aqu::mimarray -groups {A 8 B}}             {*option -groups:*}
    groups-channels  {aqu::mimarray -groups {A 2 B 2 C 2 D 2 E 2 F 2 G 2 H 2}} {*option -groups:*}
} {
    test mimarray-refuses-$name "refused: $call" \
        -body [list refusal $call] -match glob -result $pattern
}

# the slack of the range check must scale with a limit in farads
test mimarray-refuses-unit-small "refused: -unit 9.2f, below 9.245 fF" -body {
    refusal {aqu::mimarray -unit 9.2f}
} -match glob -result {*option -unit:*}

test mimarray-refuses-unit-large "refused: -unit 1.82p, above 1.818 pF" -body {
    refusal {aqu::mimarray -unit 1.82p}
} -match glob -result {*option -unit:*}

# centroid with dummies; 1 pF at 2 fF/um2 is 22.36 um square, less the
# model's 0.15 um offset
set sym [file join $aqu::xschemdir aqu_mim_square.sym]
set sch [file join $aqu::xschemdir aqu_mim_square.sch]

test mimarray-make "a 2x2 array gives the cell, its name and both views" -body {
    set name [aqu::mimarray -name aqu_mim_square -rows 2 -cols 2 -dummies 1]
    list $name [expr {$name in [cellname list allcells]}] [file exists $sym] [file exists $sch]
} -result {aqu_mim_square 1 1 1}

test mimarray-symbol-ports "the symbol lists BOT, then the groups" -body {
    symbolports $sym
} -result {BOT A B}

test mimarray-schematic "units by group, dummies on BOT" -body {
    lmap device [dict get [schematic $sch] devices] {
        describe $device {W L MF}
    }
} -result [list \
    {sky130_fd_pr/cap_mim_m3_1.sym W=22.21 L=22.21 MF=2 c0=A c1=BOT} \
    {sky130_fd_pr/cap_mim_m3_1.sym W=22.21 L=22.21 MF=2 c0=B c1=BOT} \
    {sky130_fd_pr/cap_mim_m3_1.sym W=22.21 L=22.21 MF=12 c0=BOT c1=BOT}]

test mimarray-bbox "bbox of the loaded array is four numbers with area" -body {
    load aqu_mim_square
    lassign [aqu::bbox] x1 y1 x2 y2
    list [expr {$x2 > $x1}] [expr {$y2 > $y1}]
} -result {1 1}

test mimarray-refuses-existing-name "refused: a cell of that name exists" -body {
    refusal {aqu::mimarray -name aqu_mim_square -rows 2 -cols 2}
} -match glob -result {*option -name:*}

# interleave with named groups
set sym [file join $aqu::xschemdir aqu_mim_interleave.sym]
set sch [file join $aqu::xschemdir aqu_mim_interleave.sch]

test mimarray-interleave-make "a 2x3 interleave gives the cell and both views" -body {
    set name [aqu::mimarray -name aqu_mim_interleave -rows 2 -cols 3 \
        -pattern interleave -groups {a 3 b 3}]
    list $name [expr {$name in [cellname list allcells]}] [file exists $sym] [file exists $sch]
} -result {aqu_mim_interleave 1 1 1}

test mimarray-interleave-ports "the symbol lists BOT, then the groups in order" -body {
    symbolports $sym
} -result {BOT a b}

test mimarray-interleave-schematic "three units a side and fourteen dummies" -body {
    lmap device [dict get [schematic $sch] devices] {
        describe $device {MF}
    }
} -result [list \
    {sky130_fd_pr/cap_mim_m3_1.sym MF=3 c0=a c1=BOT} \
    {sky130_fd_pr/cap_mim_m3_1.sym MF=3 c0=b c1=BOT} \
    {sky130_fd_pr/cap_mim_m3_1.sym MF=14 c0=BOT c1=BOT}]

# channels: a group each, every unit beside its own
test mimarray-channels-two "two groups alternate along the channels" -body {
    aqu::channels [aqu::arrange centroid 4 4 {A 8 B 8}] 4 4
} -result {A B A B A}

test mimarray-channels-single "a column of one group leaves the other channel free" -body {
    aqu::channels {0,0 A 1,0 A 0,1 A 1,1 B} 2 2
} -result {A A B}

test mimarray-channels-three-in-column "three groups in a column cannot be reached" -body {
    aqu::channels {0,0 A 1,0 B 2,0 C} 3 1
} -returnCodes error -match glob -result {A, B, C in column 0*}

test mimarray-channels-conflict "the middle column takes the channels that its neighbours need" -body {
    aqu::channels {0,0 A 1,0 B 0,1 A 1,1 C 0,2 A 1,2 B} 2 3
} -returnCodes error -match glob -result {groups in columns*}

# mirrored groups: each channel right of the middle takes the image of its
# partner's group, and the middle one stays empty
test mimarray-channels-mirror "the search from the left, and the mirrored search" -body {
    set plan {0,0 A 0,1 B 0,2 A 0,3 D 0,4 C 0,5 D 1,0 A 1,1 A 1,2 A 1,3 D 1,4 D 1,5 D}
    list [aqu::channels $plan 2 6] [aqu::channels $plan 2 6 {A D D A B C C B}]
} -result {{A A B A D C D} {A B A {} D C D}}

test mimarray-channels-mirror-middle "a column of two groups beside the middle cannot be mirrored" -body {
    aqu::channels {0,0 A 0,1 A 0,2 B 0,3 B 1,0 A 1,1 C 1,2 B 1,3 B} 2 4 {A B B A}
} -returnCodes error -match glob -result {groups in columns whose channels cannot mirror*}

test mimarray-refuses-unroutable "refused: a pattern that puts three groups in a column" -body {
    refusal {aqu::mimarray -name aqu_mim_three -rows 3 -cols 1 -dummies 0 -pattern interleave -groups {A 1 B 1 C 1}}
} -match glob -result {*option -groups:*A, B, C in column 0*}

# a plan row by row, top first, with - for a spare place drawn as a dummy
foreach {name call pattern} {
    plan-ragged   {aqu::mimarray -plan {{A B} {A}}}                        {*option -plan:*unequal*}
    plan-reserved {aqu::mimarray -plan {{A BOT} {A B}}}                    {*option -plan:*BOT*}
    plan-garbled  {aqu::mimarray -plan {{A 2b} {A B}}}                     {*option -plan:*2b*}
    plan-rows     {aqu::mimarray -rows 2 -plan {{A B} {A B}}}              {*option -rows:*-plan*}
    plan-pattern  {aqu::mimarray -pattern interleave -plan {{A B} {A B}}}  {*option -pattern:*-plan*}
    plan-counts   {aqu::mimarray -plan {{A B} {A B}} -groups {A 3 B 1}}    {*option -plan:*A has 2*}
    plan-sum      {aqu::mimarray -plan {{A B} {A -}} -groups {A 2 B 2}}    {*option -groups:*}
    edge-garbled  {aqu::mimarray -edge left}                               {*option -edge:*}
    mirror-odd    {aqu::mimarray -plan {{A B A}} -mirror {A B}}            {*option -mirror:*even*}
    mirror-stray  {aqu::mimarray -plan {{A B}} -mirror {A Q}}              {*option -mirror:*'Q'*}
    mirror-single {aqu::mimarray -plan {{A B}} -mirror {A}}                {*option -mirror:*pairs*}
    mirror-middle {aqu::mimarray -plan {{A C B B} {A A B B}} -mirror {A B}} {*option -mirror:*cannot mirror*}
} {
    test mimarray-refuses-$name "refused: $call" \
        -body [list refusal $call] -match glob -result $pattern
}

set sym [file join $aqu::xschemdir aqu_mim_plan.sym]
set sch [file join $aqu::xschemdir aqu_mim_plan.sch]

test mimarray-plan-make "a 2x3 plan with a spare gives the cell and both views" -body {
    aqu::mimarray -name aqu_mim_plan -plan {{A - B} {A B B}} -groups {A 2 B 3} -edge top
} -result aqu_mim_plan

test mimarray-plan-schematic "the spare is one more dummy" -body {
    lmap device [dict get [schematic $sch] devices] {
        describe $device {MF}
    }
} -result [list \
    {sky130_fd_pr/cap_mim_m3_1.sym MF=2 c0=A c1=BOT} \
    {sky130_fd_pr/cap_mim_m3_1.sym MF=3 c0=B c1=BOT} \
    {sky130_fd_pr/cap_mim_m3_1.sym MF=15 c0=BOT c1=BOT}]

# with -edge top both buses lie above the array, whose lowest units are
# centred on y = 0; by default the second group's bus lies below it
test mimarray-edge-top "both buses above the array" -body {
    set pins [aqu::cellpins test aqu_mim_plan]
    lmap group {A B} {expr {[lindex [dict get $pins $group] 1 1] > 0}}
} -result {1 1}

test mimarray-edge-both "one bus above and one below by default" -body {
    aqu::mimarray -name aqu_mim_plan_both -plan {{A - B} {A B B}} -groups {A 2 B 3}
    set pins [aqu::cellpins test aqu_mim_plan_both]
    lmap group {A B} {expr {[lindex [dict get $pins $group] 1 1] > 0}}
} -result {1 0}

# a mirrored array turns the units of its right half over, so that its box
# is centred between its middle columns, and mirrored groups share a bus level
test mimarray-mirror "a mirrored array is centred on its middle, with one level for both buses" -body {
    aqu::mimarray -name aqu_mim_mirror -plan {{A B} {A B}} -edge top -mirror {A B}
    lassign [aqu::cellbox aqu_mim_mirror] x1 - x2
    set pins [aqu::cellpins test aqu_mim_mirror]
    list [expr {abs(($x1 + $x2) / 2.0 - 1.5 * 27.01) < 0.001}] \
        [expr {[lindex [dict get $pins A] 1 1] == [lindex [dict get $pins B] 1 1]}]
} -result {1 1}
