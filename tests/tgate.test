# values just past each limit; 12.01 um is on the grid, but its 2402 steps
# are 2 x 1201, so no even finger count gives fingers of 1 to 2 um
foreach {name call pattern} {
    wn-one-finger  {aqu::tgate -wn 0.995}        {*option -wn:*}
    wn-kit         {aqu::tgate -wn 0.41}         {*option -wn:*}
    l-kit          {aqu::tgate -l 0.145}         {*option -l:*}
    l-grid         {aqu::tgate -l 0.152}         {*option -l:*}
    l-odd-step     {aqu::tgate -l 0.155}         {*option -l:*}
    wn-odd-step    {aqu::tgate -wn 1.505}        {*option -wn:*}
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

# new options just past each limit, and garbled
foreach {name call pattern} {
    lp-kit          {aqu::tgate -lp 0.145}                             {*option -lp:*}
    lp-long         {aqu::tgate -lp 10.005}                            {*option -lp:*}
    lp-grid         {aqu::tgate -lp 0.152}                             {*option -lp:*}
    lp-garbled      {aqu::tgate -lp 0.35x}                             {*option -lp:*}
    lpy-kit         {aqu::tgate -structure tee -lpy 0.145}             {*option -lpy:*}
    lpy-long        {aqu::tgate -structure tee -lpy 10.005}            {*option -lpy:*}
    lpy-grid        {aqu::tgate -structure tee -lpy 0.152}             {*option -lpy:*}
    lpy-garbled     {aqu::tgate -structure tee -lpy 1..2}              {*option -lpy:*}
    wpy-narrow      {aqu::tgate -structure tee -wpy 0.995}             {*option -wpy:*}
    wpy-wide        {aqu::tgate -structure tee -wpy 400.005}           {*option -wpy:*}
    wpy-fingers     {aqu::tgate -structure tee -wpy 12.01}             {*option -wpy:*}
    wpy-garbled     {aqu::tgate -structure tee -wpy 4x}                {*option -wpy:*}
    structure-cross {aqu::tgate -structure cross}                      {*option -structure:*}
    structure-empty {aqu::tgate -structure {}}                         {*option -structure:*}
    driver-pump     {aqu::tgate -driver pump}                          {*option -driver:*}
    cb-small        {aqu::tgate -driver boost -cb 0.499p}              {*option -cb:*}
    cb-large        {aqu::tgate -driver boost -cb 10.01p}              {*option -cb:*}
    cb-garbled      {aqu::tgate -driver boost -cb 2.5x}                {*option -cb:*}
    cb-empty        {aqu::tgate -driver boost -cb {}}                  {*option -cb:*}
    clamp-narrow    {aqu::tgate -driver boost -clamp 0.995}            {*option -clamp:*}
    clamp-wide      {aqu::tgate -driver boost -clamp 40.005}           {*option -clamp:*}
    clamp-fingers   {aqu::tgate -driver boost -clamp 12.01}            {*option -clamp:*}
    clamp-garbled   {aqu::tgate -driver boost -clamp abc}              {*option -clamp:*}
    wpy-single      {aqu::tgate -wpy 18.6}                             {*option -wpy:*only with -structure tee*}
    lpy-single      {aqu::tgate -lpy 0.5}                              {*option -lpy:*only with -structure tee*}
    cb-none         {aqu::tgate -structure tee -cb 2.5p}               {*option -cb:*only with -driver boost*}
    clamp-none      {aqu::tgate -structure tee -clamp 16}              {*option -clamp:*only with -driver boost*}
    well-vdd-boost  {aqu::tgate -driver boost -well vdd}               {*option -well:*VREFP*}
    well-pin-boost  {aqu::tgate -structure tee -driver boost -well pin} {*option -well:*VREFP*}
    ntype-tee-nokit {aqu::tgate -structure tee -driver boost -ntype nokit} {*option -ntype:*}
    ptype-tee-nokit {aqu::tgate -structure tee -driver boost -ptype nokit} {*option -ptype:*}
} {
    test tgate-refuses-$name "refused: $call" \
        -body [list refusal $call] -match glob -result $pattern
}

# each length against its own device: the lvt pfet's shortest gate is 0.35
foreach {name call pattern} {
    lvt-l       {aqu::tgate -ptype pfet_01v8_lvt -l 0.15}                          {*option -l:*0.35*}
    lvt-lp      {aqu::tgate -ptype pfet_01v8_lvt -l 0.15 -lp 0.34}                 {*option -lp:*0.35*}
    lvt-tee-lp  {aqu::tgate -structure tee -ptype pfet_01v8_lvt -l 0.15 -lp 0.34}  {*option -lp:*0.35*}
    lvt-tee-lpy {aqu::tgate -structure tee -ptype pfet_01v8_lvt -l 0.15 -lp 0.35 -lpy 0.34} {*option -lpy:*0.35*}
    lvt-nfet    {aqu::tgate -ptype pfet_01v8_lvt -l 0.145 -lp 0.35}                {*option -l:*0.15*}
} {
    test tgate-refuses-$name "refused: $call" \
        -body [list refusal $call] -match glob -result $pattern
}

set sch [file join $aqu::xschemdir aqu_tgate_lvt.sch]

test tgate-lvt-lp "-lp 0.35 gives the lvt pfet its length and the nfet keeps 0.15" -body {
    aqu::tgate -name aqu_tgate_lvt -ptype pfet_01v8_lvt -l 0.15 -lp 0.35
    lmap device [dict get [schematic $sch] devices] {describe $device {W L nf model}}
} -result [list \
    {sky130_fd_pr/nfet_01v8.sym W=4 L=0.15 nf=2 model=nfet_01v8 B=VSS D=X G=EN S=Y} \
    {sky130_fd_pr/pfet_01v8_lvt.sym W=12 L=0.35 nf=6 model=pfet_01v8_lvt B=VDD D=X G=ENB S=Y}]

# fingers: one under -finger, else an even count with X on the inner strips
test fingers-one "a width under -finger is one finger" -body {
    list [aqu::fingers t -wn 2 4 1] [aqu::fingers t -wn 1.99 2 1] [aqu::fingers t -wn 1 4 1]
} -result {1 1 1}

test fingers-even "a width of -finger or more splits evenly" -body {
    list [aqu::fingers t -wn 4 4 1] [aqu::fingers t -wn 4 2 1] [aqu::fingers t -wp 12.4 4 1] \
        [aqu::fingers t -wp 18.6 4 1] [aqu::fingers t -clamp 16 4 1]
} -result {2 2 4 6 4}

test fingers-off-grid "a single finger off the grid does not split either" -body {
    list [catch {aqu::fingers t -wn 1.997 4 1} message] $message
} -match glob -result {1 *option -wn:*neither one finger*}

# S2 with its boosted-gate driver
set sym [file join $aqu::xschemdir aqu_tgate_s2.sym]
set sch [file join $aqu::xschemdir aqu_tgate_s2.sch]

test tgate-s2-make "tee and boost give the cell and both views" -body {
    set name [aqu::tgate -name aqu_tgate_s2 -structure tee -driver boost -wn 2 -wp 12.4 -wpy 18.6 \
        -l 0.15 -lp 0.35 -lpy 0.5 -ptype pfet_01v8_lvt -finger 4 -cb 2.5p -clamp 16]
    list $name [expr {$name in [cellname list allcells]}] [file exists $sym] [file exists $sch]
} -result {aqu_tgate_s2 1 1 1}

test tgate-s2-symbol-ports "the symbol lists the ports of S2 in order" -body {
    symbolports $sym
} -result {X Y EN ENB RST VSS VDD VREFP VREFN}

test tgate-s2-schematic-ports "the schematic has a pin for each port" -body {
    dict get [schematic $sch] ports
} -result {{X inout} {Y inout} {EN in} {ENB in} {RST in} {VSS inout} {VDD inout} {VREFP inout} {VREFN inout}}

test tgate-s2-schematic-devices "the schematic has every device of S2 and the driver" -body {
    lmap device [dict get [schematic $sch] devices] {
        if {[dict exists $device values MF]} {
            describe $device {W L MF model}
        } else {
            describe $device {W L nf model}
        }
    }
} -result [list \
    {sky130_fd_pr/nfet_01v8.sym W=2 L=0.15 nf=1 model=nfet_01v8 B=VSS D=X G=EN S=M} \
    {sky130_fd_pr/pfet_01v8_lvt.sym W=12.4 L=0.35 nf=4 model=pfet_01v8_lvt B=VREFP D=X G=G S=M} \
    {sky130_fd_pr/pfet_01v8_lvt.sym W=18.6 L=0.5 nf=6 model=pfet_01v8_lvt B=VREFP D=Y G=G S=M} \
    {sky130_fd_pr/nfet_01v8.sym W=2 L=0.15 nf=1 model=nfet_01v8 B=VSS D=Y G=EN S=M} \
    {sky130_fd_pr/nfet_01v8.sym W=1 L=0.15 nf=1 model=nfet_01v8 B=VSS D=VREFN G=RST S=M} \
    {sky130_fd_pr/pfet_01v8.sym W=16 L=0.15 nf=4 model=pfet_01v8 B=VREFP D=G G=K S=VREFP} \
    {sky130_fd_pr/pfet_01v8.sym W=6 L=0.15 nf=1 model=pfet_01v8 B=VREFP D=K G=ENB S=VREFP} \
    {sky130_fd_pr/nfet_01v8.sym W=4 L=0.15 nf=2 model=nfet_01v8 B=VSS D=K G=ENB S=VSS} \
    {sky130_fd_pr/nfet_01v8.sym W=1 L=0.15 nf=1 model=nfet_01v8 B=VSS D=PN G=ENB S=VSS} \
    {sky130_fd_pr/pfet_01v8.sym W=1 L=0.3 nf=1 model=pfet_01v8 B=VDD D=PN G=ENB S=VDD} \
    {sky130_fd_pr/pfet_01v8.sym W=4 L=0.15 nf=2 model=pfet_01v8 B=VDD D=P G=PN S=VDD} \
    {sky130_fd_pr/nfet_01v8.sym W=8 L=0.15 nf=2 model=nfet_01v8 B=VSS D=P G=PN S=VSS} \
    {sky130_fd_pr/cap_mim_m3_1.sym W=24.85 L=24.85 MF=2 model=cap_mim_m3_1 c0=G c1=P}]

# 2.5 pF in two units at 2 fF/um2 on (w + 0.15)^2
test tgate-s2-cb "Cb's units add up to -cb on the kit's model" -body {
    set cb [lindex [dict get [schematic $sch] devices] end]
    set side [dict get $cb values W]
    format %.3f [expr {[dict get $cb values MF] * 2e-3 * ($side + 0.15) ** 2}]
} -result 2.500

test tgate-s2-refuses-existing-name "refused: a cell of that name exists" -body {
    refusal {aqu::tgate -name aqu_tgate_s2 -structure tee -driver boost}
} -match glob -result {*option -name:*}

# the tee alone and the boosted single gate
foreach {name call ports} {
    tee   {aqu::tgate -name aqu_tgate_tee -structure tee}          {X Y EN ENB RST VSS VDD VREFN}
    pin   {aqu::tgate -name aqu_tgate_tee_pin -structure tee -well pin} {X Y EN ENB RST VSS NWELL VREFN}
    boost {aqu::tgate -name aqu_tgate_boost -driver boost}         {X Y EN ENB VSS VDD VREFP}
} {
    test tgate-$name-ports "ports of $call" -body {
        set cell [{*}$call]
        symbolports [file join $aqu::xschemdir $cell.sym]
    } -result $ports
}

# a failed build of S2 takes its transistors and MIM units with it
test tgate-s2-failed-build "a build of S2 that fails leaves no cell" -setup {
    set saved $aqu::xschemdir
    set aqu::xschemdir [file join $aqu::xschemdir aqu_tgate.sym views]
} -body {
    refusal {aqu::tgate -name wrongdir_s2 -structure tee -driver boost}
} -cleanup {
    set aqu::xschemdir $saved
} -match glob -result {*can't create directory*}
