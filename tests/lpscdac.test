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
    trimbits-five    {aqu::lpscdac -trimbits 5}              {*option -trimbits:*64*}
    trimbits-garbled {aqu::lpscdac -trimbits 4.0}            {*option -trimbits:*}
    balance-small    {aqu::lpscdac -balance 0.04p}           {*option -balance:*}
    balance-large    {aqu::lpscdac -balance 1.01p}           {*option -balance:*}
    name-garbled     {aqu::lpscdac -name 1dac}               {*option -name:*}
} {
    test lpscdac-refuses-$name "refused: $call" \
        -body [list refusal $call] -match glob -result $pattern
}

# tau = 2/(5 pi 100 kHz) = 1.27324 us, fclk = 1/(tau ln 1.1) = 8.24043 MHz,
# R = 1/(fclk 1 pF) = 121.353 kohm, R_u = 0.49 R / 15 = 3964.2 ohm and
# R_fix = round(0.82 R / R_u) = 25 units
set values [aqu::dacvalues test 100e3 1e-12 10e-12 4]

foreach {key expected tolerance} {
    tau   1.27324e-6  1e-5
    beta  0.0909091   1e-6
    gamma 0.909091    1e-6
    fclk  8.24043e6   1e-5
    r     121352.6    1e-5
    unit  3964.2      1e-4
    tail  0.826446    1e-5
} {
    test lpscdac-value-$key "$key of the statement of work's DAC" -body {
        set value [dict get $values $key]
        expr {abs($value - $expected) <= $tolerance * $expected ? "ok" : $value}
    } -result ok
}

test lpscdac-string "25 fixed units and segments of 1, 2, 4 and 8 after them" -body {
    dict with values {}
    list $fixed $steps $segments $taps $l $code
} -result {25 15 40 {25 26 28 32} 1.26 9}

# 1.26 um at 0.69 um: heads 184.1 ohm and body 3787.8 ohm, 3972 ohm as in
# the reference manual
test lpscdac-segment "one segment of the string by the kit's model" -body {
    set drawn [dict get $values drawn]
    expr {abs($drawn - 3972) < 1 ? "ok" : $drawn}
} -result ok

test lpscdac-span "codes 15 and 0 give 0.82 and 1.31 of R within a step" -body {
    dict with values {}
    expr {abs($low - 0.82) < 0.0327 && abs($high - 1.31) < 0.0327 && $low < 1 && $high > 1}
} -result 1

test lpscdac-threebits "three bits: 12 fixed units and segments of 1, 2 and 4" -body {
    set three [aqu::dacvalues test 100e3 1e-12 10e-12 3]
    list [dict get $three fixed] [dict get $three segments] [dict get $three taps]
} -result {12 19 {12 13 15}}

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
    set lines [aqu::dacreport $values]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines 5]
} -result {{tau 1.2732 us, tau_c 0.63662 us} {fclk 8.2404 MHz, Ts 121.35 ns} {R(code) = 25 R_u + (15 - code) R_u, from 0.8183 to 1.3093 of R}}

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
