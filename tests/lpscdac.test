# arguments that give no DAC, each just past its limit
foreach {name call pattern} {
    unknown          {aqu::lpscdac -bits 4}                  {*unknown option -bits*}
    fb-zero          {aqu::lpscdac -fb 0}                    {*option -fb:*}
    fb-negative      {aqu::lpscdac -fb -100e3}               {*option -fb:*}
    fb-garbled       {aqu::lpscdac -fb 100kHz}               {*option -fb:*}
    fb-high          {aqu::lpscdac -fb 12e6}                 {*option -fb:*}
    cs-zero          {aqu::lpscdac -cs 0}                    {*option -cs:*}
    cs-large         {aqu::lpscdac -cs 1.82p -clp 18.2p}     {*option -cs:*}
    clp-zero         {aqu::lpscdac -clp 0}                   {*option -clp:*}
    clp-fraction     {aqu::lpscdac -clp 10.5p}               {*option -clp:*whole number*}
    clp-few          {aqu::lpscdac -clp 3p}                  {*option -clp:*}
    clp-many         {aqu::lpscdac -clp 45p}                 {*option -clp:*}
    clp-edge         {aqu::lpscdac -clp 9p}                  {*option -clp:*edge*}
    trimbits-zero    {aqu::lpscdac -trimbits 0}              {*option -trimbits:*}
    trimbits-eight   {aqu::lpscdac -trimbits 8}              {*option -trimbits:*segment of 1 R_u*}
    trimbits-nine    {aqu::lpscdac -trimbits 9}              {*option -trimbits:*}
    trimbits-long    {aqu::lpscdac -fb 5e3 -trimbits 7}      {*option -trimbits:*64 R_u*over 100 um*}
    trimbits-garbled {aqu::lpscdac -trimbits 4.0}            {*option -trimbits:*}
    balance-small    {aqu::lpscdac -balance 0.04p}           {*option -balance:*}
    balance-large    {aqu::lpscdac -balance 1.01p}           {*option -balance:*}
    name-garbled     {aqu::lpscdac -name 1dac}               {*option -name:*}
    rneed-garbled    {aqu::lpscdac -rneed {105k 108kohm}}    {*option -rneed: '108kohm' is not a number}
    rneed-three      {aqu::lpscdac -rneed {105k 106k 107k}}  {*option -rneed:*one or two*}
    rneed-list       {aqu::lpscdac -rneed "\{105k"}          {*option -rneed:*}
    rneed-low        {aqu::lpscdac -rneed 60.6k}             {*option -rneed:*below*}
    rneed-high       {aqu::lpscdac -rneed {105k 242.8k}}     {*option -rneed:*above*}
    rneed-unit       {aqu::lpscdac -fb 12e6 -rneed 1k}       {*option -rneed:*segment of 1 R_u*}
    margin-negative  {aqu::lpscdac -margin -0.01}            {*option -margin:*}
    margin-large     {aqu::lpscdac -margin 0.21}             {*option -margin:*}
    fixed-zero       {aqu::lpscdac -fixed 0}                 {*option -fixed:*}
    fixed-nine       {aqu::lpscdac -fixed 9}                 {*option -fixed:*}
    fixed-long       {aqu::lpscdac -fb 20e3 -fixed 1}        {*option -fixed:*outside 0.51 to 100 um*}
    ron-negative     {aqu::lpscdac -ron -1}                  {*option -ron:*}
    ron-large        {aqu::lpscdac -ron 1910}                {*option -ron:*half of R_u*}
} {
    test lpscdac-refuses-$name "refused: $call" \
        -body [list refusal $call] -match glob -result $pattern
}

# tau = 2/(5 pi 100 kHz) = 1.27324 us, fclk = 1/(tau ln 1.1) = 8.24043 MHz and
# R = 1/(fclk 1 pF) = 121.353 kohm. The xhigh_po body has tc1 = -1.47e-3 -
# 5e-7 x 2000 /K and tc2 = 2.7e-6 /K^2 about tnom 25 C, so it is
# 1 + 0.16055 + 0.0114075 = 1.1719575 at -40 C and 1 - 0.247 + 0.027 = 0.78
# at 125 C. With R needed at tnom and 2 % at each end, R_u = R (1.02/0.78 -
# 1/(1.1719575 x 1.02)) / 15 = 3811.69 ohm, and R_u/2 = 1905.8 ohm bounds -ron.
set options {-fb 100e3 -cs 1e-12 -clp 10e-12 -trimbits 4 -rneed {} -margin 0.02 -fixed 3 -ron 310}
set values [aqu::dacvalues test $options]

foreach {key expected tolerance} {
    tau   1.27324e-6  1e-5
    beta  0.0909091   1e-6
    gamma 0.909091    1e-6
    fclk  8.24043e6   1e-5
    r     121352.6    1e-5
    unit  3811.69     1e-4
    tail  0.826446    1e-5
    cold  1.1719575   1e-6
    hot   0.78        1e-6
} {
    test lpscdac-value-$key "$key of the statement of work's DAC" -body {
        set value [dict get $values $key]
        expr {abs($value - $expected) <= $tolerance * $expected ? "ok" : $value}
    } -result ok
}

# the DAC as drawn, centred on the R that tau needs on the extracted DAC
set drawn [aqu::dacvalues test [dict replace $options -rneed {110.3k 110.5k}]]

test lpscdac-string "three fixed segments and trim segments of 1, 2, 4 and 8 R_u after them" -body {
    dict with drawn {}
    list $lengths $taps $segments $codes
} -result {{9.62 9.62 9.62 1.2 2.31 4.51 8.93} {3 4 5 6} 7 {10 10}}

# 1.26 um at 0.69 um: heads 184.1 ohm and body 3787.8 ohm, 3972 ohm as in
# the reference manual
test lpscdac-segment "one segment by the kit's model" -body {
    set value [aqu::segment [aqu::resmodel] 0.69 1.26]
    expr {abs($value - 3972) < 1 ? "ok" : $value}
} -result ok

test lpscdac-seglength "a length found for a resistance gives that resistance within 0.01 um" -body {
    set model [aqu::resmodel]
    set l [aqu::seglength $model 0.69 30000]
    list $l [expr {abs([aqu::segment $model 0.69 $l] - 30000) < 16}]
} -result {9.51 1}

# code 15 reaches R at -40 C and code 0 at 125 C, each with 2 % to spare,
# to within the 0.01 um of the drawn lengths
test lpscdac-span "codes 15 and 0 against the R needed at the cold and hot ends" -body {
    dict with drawn {}
    set low [expr {[lindex $rcode end] * $cold / $rlow}]
    set high [expr {[lindex $rcode 0] * $hot / $rhigh}]
    list [expr {abs($low * 1.02 - 1) < 0.005}] [expr {abs($high / 1.02 - 1) < 0.005}]
} -result {1 1}

test lpscdac-steps "every step between neighbouring codes within 2 % of R_u by hand" -body {
    dict with drawn {}
    lsort -unique [lmap step $stepsizes {expr {abs($step / $unit - 1) < 0.02}}]
} -result 1

# a high bit shorts its segment through 310 ohm: 100 + 10 || 0.31 + 20 kohm
test lpscdac-stringr "R at a code by hand" -body {
    format %.2f [aqu::stringr {100e3} {10e3 20e3} 310 1]
} -result 120300.68

test lpscdac-threebits "three bits: three fixed segments and trim segments of 1, 2 and 4" -body {
    set three [aqu::dacvalues test [dict replace $options -trimbits 3]]
    list [dict get $three segments] [dict get $three taps] [llength [dict get $three rcode]]
} -result {6 {3 4 5} 8}

test lpscdac-fivebits "five bits fit in the string as a segment of 16 R_u" -body {
    set five [aqu::dacvalues test [dict replace $options -trimbits 5]]
    list [dict get $five segments] [llength [dict get $five rcode]] [expr {[lindex [dict get $five lengths] end] < 100}]
} -result {8 32 1}

test lpscdac-plan "each half three columns, Cs at the centroid of its C_lp,fb in x" -body {
    aqu::dacplan 10
} -result {{FBP FBP FBP FBN FBN FBN} {FBP - FBP FBN - FBN} {FBP XP FBP FBN XN FBN} {FBP FBP FBP FBN FBN FBN}}

test lpscdac-plan-count "every plan holds its units once per half" -body {
    set counts {}
    foreach units {8 10 20 44} {
        set plan [join [aqu::dacplan $units]]
        lappend counts [llength [lsearch -all $plan FBP]] [llength [lsearch -all $plan XN]]
    }
    set counts
} -result {8 1 10 1 20 1 44 1}

test lpscdac-report "the printed values" -body {
    set lines [aqu::dacreport $drawn]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines 4] [lindex $lines 6]
} -result {{tau 1.2732 us, tau_c 0.63662 us} {fclk 8.2404 MHz, Ts 121.35 ns, R = 1/(fclk Cs) 121.35 kohm} {string 3 fixed segments 0.69 x 9.62 um, trim segments 1.2 2.31 4.51 8.93 um, taps 3 4 5 6} {steps 0.9873 to 1.004 of R_u, the body at tnom needs codes 10 to 10}}

test lpscdac-values-file "the hand values for the string's bench, every code once" -body {
    set path [file join $aqu::xschemdir hand.values]
    aqu::dacfile $path $drawn
    set text [readfile $path]
    file delete $path
    list [regexp -all -line {^r_code\d+_ohm = [0-9.e+]+$} $text] [regexp {r_code10_ohm = 109645} $text] \
        [regexp -line {^cold_scale = 1.17196$} $text]
} -result {16 1 1}

# tap routes: the tap of route 0 lies over the pin of route 1, so route 0
# turns above route 1; routes whose taps lie over each other's pins cannot
test lpscdac-tapranks "levels of the tap routes in the order their crossings need" -body {
    list [aqu::tapranks {10 20 30} {40 10.5 50}] [aqu::tapranks {10 20 30} {40 50 60}] \
        [aqu::tapranks {10 20} {20.5 10.5}]
} -result {{1 0 2} {0 1 2} {}}

test lpscdac-tapends "ends of the tap bars that keep the verticals apart" -body {
    list [aqu::tapends {{10 12} {13 11} {14}}] [aqu::tapends {{10 12} {10.5 12.3}}] \
        [aqu::tapends {{10 10.5} {10.2 10.6}}]
} -result {{10 13 14} {10 12.3} {}}

# the whole DAC, drawn once for the tests below
set sym [file join $aqu::xschemdir lpscdac.sym]
set sch [file join $aqu::xschemdir lpscdac.sch]

test lpscdac-make "the statement of work's call gives the cell and both views" -body {
    set name [aqu::lpscdac -name lpscdac -fb 100e3 -cs 1p -clp 10p -trimbits 4]
    list $name [expr {$name in [cellname list allcells]}] [file exists $sym] [file exists $sch]
} -result {lpscdac 1 1 1}

test lpscdac-ports "the ports of the port table, in its order" -body {
    join [symbolports $sym] " "
} -result {VDD VSS VREFP VREFN D DB PHI1 PHI1B PHI2 PHI2B TRIM[0] TRIM[1] TRIM[2] TRIM[3] OUTP OUTN}

# the positive half's selector is on DB, so that D high samples VREFP
test lpscdac-halves "the halves on XP and FBP with DB, and on XN and FBN with D" -body {
    lmap device [dict get [schematic $sch] devices] {
        if {![string match *half* [dict get $device symbol]]} continue
        list [dict get $device nets X] [dict get $device nets FB] [dict get $device nets SEL]
    }
} -result {{XP FBP DB} {XN FBN D}}

test lpscdac-parts "caps, two halves, the string and the trim switches" -body {
    lmap device [dict get [schematic $sch] devices] {dict get $device symbol}
} -result {lpscdac_caps.sym lpscdac_half.sym lpscdac_half.sym lpscdac_string.sym lpscdac_trim.sym}

# the halves of the cap array mirror each other, down to the levels of their buses
test lpscdac-caps-levels "the buses of XP and XN, and of FBP and FBN, each at one level" -body {
    set pins [aqu::cellpins test lpscdac_caps]
    lmap {first second} {XP XN FBP FBN} {
        expr {[lindex [dict get $pins $first] 1 1] == [lindex [dict get $pins $second] 1 1]}
    }
} -result {1 1}

test lpscdac-labels "FBP, XP, FBN and XN are labelled in the top cell" -body {
    load lpscdac
    select top cell
    select clear
    set found {}
    foreach net {FBP XP FBN XN} {
        box values 0 0 0 0
        findlabel $net
        lappend found [expr {[box values] ne {0 0 0 0}}]
    }
    set found
} -result {1 1 1 1}

test lpscdac-refuses-again "refused: a second DAC over the first one's parts" -body {
    refusal {aqu::lpscdac -name lpscdac_other}
} -match glob -result {*option -name: cell lpscdac_caps exists already}
