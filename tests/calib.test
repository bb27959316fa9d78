# calib/ on waveforms written by tests/cases/calib/make_cases.py, on netlists
# and model files written here, and calib/trim.tcl end to end on an ideal
# stand-in of the DAC run by ngspice
foreach part {raw fit netlist spice search} {
    source [file join calib $part.tcl]
}

proc calibcase {settings} {
    set folder [exec mktemp -d /tmp/aqu-calib.XXXXXX]
    exec python3 [file join $::cases calib make_cases.py] $folder {*}$settings
    return $folder
}

# each half's fit; swapped takes the other copy as the one with the impulse
proc calibfits {path {swapped 0}} {
    set wave [calib::wave [calib::readraw $path]]
    set fits {}
    foreach half {p n} {
        set names {}
        foreach {key dac ref} [list fb v(xdac.fb$half) v(xref.fb$half) x v(xdac.x$half) v(xref.x$half) \
                out i(vout$half) i(vout${half}r)] {
            dict set names $key [expr {$swapped ? [list $ref $dac] : [list $dac $ref]}]
        }
        dict set fits $half [calib::impulse $wave $names]
    }
    return $fits
}

proc calibexpected {folder} {
    set values {}
    foreach {line half name value} [regexp -all -inline -line {^(p|n)_(\w+) = (\S+)$} \
            [readfile [file join $folder expected.values]]] {
        dict set values $half $name $value
    }
    return $values
}

# the fits of a case and the figures it was written with
proc calibtry {settings {swapped 0}} {
    set folder [calibcase $settings]
    try {
        return [list [calibfits [file join $folder trim.raw] $swapped] [calibexpected $folder]]
    } finally {
        file delete -force $folder
    }
}

# the message of a case that the fit refuses
proc calibrefused {settings} {
    set folder [calibcase $settings]
    try {
        set failed [catch {calibfits [file join $folder trim.raw]} message]
    } finally {
        file delete -force $folder
    }
    return [expr {$failed ? $message : "accepted"}]
}

# figures further from their expected values than their share of them
proc calibmisses {fits goal tolerances {halves {p n}}} {
    set misses {}
    foreach half $halves {
        foreach {name tolerance} $tolerances {
            set value [dict get $fits $half $name]
            set expected [dict get $goal $half $name]
            if {abs($value - $expected) > $tolerance * abs($expected)} {
                lappend misses [format "%s %s %.9g against %.9g" $half $name $value $expected]
            }
        }
    }
    return $misses
}

# the fit's error on exact exponentials is a few 1e-8, but r keeps 4e-6 of
# the sharing's own 1.5 ns decay at 0.1 Ts, and tau_p = -Ts/ln r takes it
# 5 times over
set calibtolerances {beta 1e-6 tau1 1e-6 tau2 5e-6 t1 1e-6 t2 1e-6 ts 1e-6 gamma 1e-6 tau 5e-6
    tail 2e-5 pole 1e-4 kept 2e-5 edgekept 1e-6 edgedecay 1e-6 edgetau 1e-5 step 1e-9}

proc calibwithout {tolerances names} {
    dict remove $tolerances {*}$names
}

# the fit

test calib-fit-synthetic "every figure of each half of a known impulse response" -body {
    lassign [calibtry {}] fits goal
    calibmisses $fits $goal $::calibtolerances
} -result {}

test calib-fit-halves-swapped "the halves' figures swapped, each still read from its own half" -body {
    lassign [calibtry {beta_p=0.0906 beta_n=0.0908 tau1_p=1.21e-6 tau1_n=1.2e-6 tau2_p=1.34e-6 tau2_n=1.33e-6}] fits goal
    list [calibmisses $fits $goal $::calibtolerances] [expr {[dict get $fits p beta] < [dict get $fits n beta]}]
} -result {{} 1}

# the other copy taken as the impulse's: every difference changes sign
test calib-fit-copies-swapped "the copies swapped in sign" -body {
    lassign [calibtry {} 1] fits goal
    list [calibmisses $fits $goal [calibwithout $::calibtolerances step]] \
        [dict get $fits p step] [dict get $fits n step]
} -result {{} -1.2 1.2}

# S2 gives 0.4 % back to FBP as it opens, and the sharing edge of FBN keeps
# 0.905 where 1 - beta is 0.9094: tau by eq. 3.2 holds, while FBP's decay
# between sharing edges is 0.908207 x 1.004 = 0.911840, -Ts/ln of it 1.31490
# us against 1.26038 us
test calib-fit-given-back "charge given back at the falling edge moves the decay between edges, not tau" -body {
    lassign [calibtry {}] plain
    lassign [calibtry {falling_p=1.004 kept_n=0.905}] fits goal
    list [calibmisses $fits $goal $::calibtolerances] \
        [expr {abs([dict get $fits p tau] / [dict get $plain p tau] - 1) < 1e-7}] \
        [expr {abs([dict get $fits n tau] / [dict get $plain n tau] - 1) < 1e-7}] \
        [format %.5f [expr {[dict get $fits p edgetau] * 1e6}]] [format %.5f [expr {[dict get $plain p edgetau] * 1e6}]] \
        [format %.4f [dict get $fits n edgekept]] [format %.4f [dict get $fits n kept]]
} -result {{} 1 1 1.31490 1.26038 0.9050 0.9050}

# the current reaches the virtual ground through a lag of 2 ns in half p and
# 3 ns in half n. The charges are taken from 0.1 Ts after each edge, where the
# lag has left exp(-6) and exp(-4) of the jump, so r reads up to 1e-3 high.
# Phase 2 is fitted over 30 ns of a 1.3 us decay from 0.2 Ts on, which turns
# the lag's exp(-8) into 0.6 % of tau2 in half n.
test calib-fit-lag "r of a current that reaches the virtual ground a few ns late" -body {
    lassign [calibtry {lag_p=2e-9 lag_n=3e-9}] fits goal
    list [calibmisses $fits $goal {tail 3e-4 pole 2e-3 tau 2e-4 tau2 3e-4 beta 1e-6 edgedecay 1e-6} p] \
        [calibmisses $fits $goal {tail 1.5e-3 pole 6e-3 tau 3e-3 tau2 7e-3 beta 1e-6 edgedecay 1e-6} n]
} -result {{} {}}

# 150 uV of D's fall coupled into FB of the impulse copy, 5 ns before PHI2
# falls; r takes it in, as it is part of the response
test calib-fit-d-edge "a step of FB at D's edge leaves the figures fitted clear of it" -body {
    lassign [calibtry {kick_p=150e-6 kick_n=150e-6}] fits goal
    calibmisses $fits $goal [calibwithout $::calibtolerances {tail pole kept}]
} -result {}

# a share of each phase's decay that dies away with 30 ns; the current in
# phase 2 strays 0.99e-3 from its line at 3.35 % of 30 ns and 1.01e-3 at
# 3.45 %, in phase 1 0.99e-3 at 1.3 % and 1.03e-3 at 1.35 %. Within the
# limit tau2 reads over a quarter low, as the window of phase 2 is 30 ns of
# a decay of 1.33 us.
test calib-fit-straying-inside "a current just inside the limit of straying in each phase" -body {
    lassign [calibtry {bend2_p=0.0335 bend1_p=0.013}] fits
    expr {[dict get $fits p tau2] < 0.75 * 1.33e-6}
} -result 1

test calib-fit-straying-phase2 "phase 2 just past the limit, phase 1 just inside it" -body {
    calibrefused {bend2_p=0.0345 bend1_p=0.013}
} -match glob -result {the current difference strays 0.1* % from one exponential in phase 2}

test calib-fit-straying-phase1 "phase 1 just past the limit, phase 2 just inside it" -body {
    calibrefused {bend2_n=0.0335 bend1_n=0.0135}
} -match glob -result {the current difference strays 0.1* % from one exponential in phase 1}

# the refusals, each just past its limit where it has one

test calib-fit-alike "copies that do not differ in their bit" -body {
    list [calibrefused {step_p=0.099}] [calibrefused {step_p=0.101}]
} -result {{X of the copies differs by 99 mV before the edge at 12.24 ns, so they do not differ in its bit} accepted}

# 1e-3 Ts is 0.121 ns; the run ends 2.19 Ts + 1 ns = 266.8 ns from its start,
# and the last charge 0.1 Ts after the third edge, at 267.1 ns
test calib-fit-periods "periods of PHI2 that differ by just past 1e-3 Ts" -body {
    list [calibrefused {stretch=1.01e-3}] [calibrefused {stretch=0.99e-3}]
} -match glob -result {{the periods of PHI2 differ: 121.35 and 121.48 ns} accepted}

test calib-fit-short "runs that end before the third edge, and before the last charge" -body {
    list [calibrefused {periods=1.9}] [calibrefused {periods=2.09}]
} -match glob -result {{the run holds 2 rising PHI2 edges, and three are needed*} {the run ends at 266.8 ns, before 267.1 ns}}

# gamma of half p is 0.908207, and the decay between edges is gamma times
# the falling edge's factor: 1.10217 gives 1.001, 1.09997 0.999 and -0.0011
# -0.000999
test calib-fit-edge-decay "FB's decay between the sharing edges just past 1 and 0" -body {
    list [calibrefused {falling_p=1.10217}] [calibrefused {falling_p=1.09997}] \
        [calibrefused {falling_p=-0.0011}] [calibrefused {falling_p=0.0011}]
} -result {{the FB difference keeps 1.001 of itself from one sharing edge to the next} accepted {the FB difference keeps -0.000999 of itself from one sharing edge to the next} accepted}

# the tail ratio is gamma times the share kept at the edge, 1.001, 0.999,
# -0.000999 and 0.000999
test calib-fit-tail "the next period's charge just past 1 and 0 of the impulse period's" -body {
    list [calibrefused {kept_p=1.10217}] [calibrefused {kept_p=1.09997}] \
        [calibrefused {kept_p=-0.0011}] [calibrefused {kept_p=0.0011}]
} -match glob -result {{the charge of the period after the impulse is 1.001 of the impulse's} accepted {the charge of the period after the impulse is -0.00099* of the impulse's} accepted}

# the raw reader

# a case's raw file, changed by a script that sees its path as path; the
# message of the reader or of calib::wave, or what they read
proc rawtry {change {binary 0}} {
    set folder [calibcase {}]
    set path [file join $folder trim.raw]
    try {
        if {$binary} {
            binaryraw $path
        }
        eval $change
        if {[catch {calib::wave [calib::readraw $path]} wave]} {
            return $wave
        }
        set columns [dict get $wave columns]
        return [list [dict get $wave plot] [dict get $wave names] [llength [dict get $columns time]] \
            [llength [dict get $columns i(voutnr)]]]
    } finally {
        file delete -force $folder
    }
}

# the lines of an ascii raw file with one replaced by a script on line
proc rawline {path pattern script} {
    set lines [split [readfile $path] \n]
    set index [lsearch -regexp $lines $pattern]
    set line [lindex $lines $index]
    lset lines $index [eval $script]
    writefile $path [join $lines \n]
}

set rawnames {time v(phi2) v(d) v(xdac.fbp) v(xref.fbp) v(xdac.fbn) v(xref.fbn) v(xdac.xp) v(xref.xp)
    v(xdac.xn) v(xref.xn) i(voutp) i(voutn) i(voutpr) i(voutnr)}

test calib-raw-ascii "the columns of an ascii file, in the bench's order, every point" -body {
    lassign [rawtry {set ::rawpoints [regexp -inline {No. Points: (\d+)} [readfile $path]]}] plot names count last
    list $plot [expr {$names eq [lrange $::rawnames 0 end]}] [expr {$count == [lindex $::rawpoints 1]}] [expr {$last == $count}]
} -result {{Transient Analysis} 1 1 1}

# ngspice writes the ascii waveforms back as its binary raw file, with the
# columns in the order of their names; the fits of both agree to the last
# digits
test calib-raw-binary "a binary file reads as its ascii original" -body {
    set folder [calibcase {}]
    try {
        set path [file join $folder trim.raw]
        set ascii [calibfits $path]
        binaryraw $path
        set binary [calibfits $path]
        set header [string range [readfile $path] 0 2000]
    } finally {
        file delete -force $folder
    }
    set apart {}
    foreach half {p n} {
        dict for {name value} [dict get $ascii $half] {
            if {abs([dict get $binary $half $name] - $value) > 1e-12 * abs($value)} {
                lappend apart $half $name
            }
        }
    }
    list [string match "*\nBinary:\n*" $header] $apart
} -result {1 {}}

test calib-raw-missing "no raw file" -body {
    rawtry {file delete $path}
} -match glob -result {no raw file /tmp/aqu-calib.*/trim.raw}

test calib-raw-truncated-ascii "an ascii file cut short" -body {
    rawtry {
        set text [readfile $path]
        writefile $path [string range $text 0 [expr {[string length $text] - 40}]]
    }
} -match glob -result {*: * words of values where 15 variables at * points need *, so the file is cut short}

test calib-raw-truncated-binary "a binary file cut short by 12 bytes" -body {
    rawtry {replacetail $path 12 ""} 1
} -match glob -result {*: * bytes of values where 15 variables at * points need *, so the file is cut short}

test calib-raw-garbled "a word that is no number" -body {
    rawtry {rawline $path {^ 7\t} {string map {\t \tx} $line}}
} -match glob -result {*: 'x3.5*' of time at point 7 is no finite number}

test calib-raw-nan-ascii "NaN in an ascii file" -body {
    rawtry {rawline $path {^ 9\t} {regsub {\t\S+$} $line "\tnan"}}
} -match glob -result {*: 'nan' of time at point 9 is no finite number}

test calib-raw-nan-binary "NaN as the last value of a binary file" -body {
    rawtry {replacetail $path 8 [string repeat \xff 8]} 1
} -match glob -result {*: '*NaN*' of v(xref.xp) at point * is no finite number}

test calib-raw-variables "a count of variables one above those listed" -body {
    rawtry {writefile $path [string map {{No. Variables: 15} {No. Variables: 16}} [readfile $path]]}
} -match glob -result {*: 15 variables listed against 16 in its header}

test calib-raw-points "a count of points one above those written" -body {
    rawtry {writefile $path [regsub {No. Points: (\d+)} [readfile $path] {No. Points: 1\1}]}
} -match glob -result {*, so the file is cut short}

test calib-raw-index "a point out of its place" -body {
    rawtry {rawline $path {^ 12\t} {string map {{ 12} { 13}} $line}}
} -match glob -result {*: point 13 where 12 was due}

test calib-raw-backwards "time running backwards" -body {
    rawtry {rawline $path {^ 20\t} {regsub {\t\S+$} $line "\t1e-12"}}
} -match glob -result {the time points of the raw file run backwards at 0.001 ns}

test calib-raw-complex "complex values, from an AC run" -body {
    rawtry {writefile $path [string map {{Flags: real} {Flags: complex}} [readfile $path]]}
} -match glob -result {*: complex values, where a transient run was expected}

test calib-raw-no-values "a text that is no raw file" -body {
    rawtry {writefile $path "* a deck\n.end\n"}
} -match glob -result {*: no line Binary: or Values:, so it is no raw file of ngspice}

# the code search on a table of tau in us against the code, each half 2 ns
# either side of the mean; measure notes each code it is asked for

proc searchline {first step {changes {}} {apart 0.002}} {
    set taus {}
    for {set code 0} {$code <= 15} {incr code} {
        set tau [expr {$first + $step * $code}]
        if {[dict exists $changes $code]} {
            set tau [expr {$tau + [dict get $changes $code]}]
        }
        dict set taus $code [dict create p [expr {$tau - $apart}] n [expr {$tau + $apart}]]
    }
    return $taus
}

proc searchrun {taus target} {
    set ::searched {}
    set measure [list apply {{taus code} {
        lappend ::searched $code
        dict get $taus $code
    }} $taus]
    lassign [calib::search $measure $target 15] code found
    return [list $code $::searched]
}

# the margins of each half from its taus at codes 0 and 15
proc searchmargins {taus target} {
    lmap half {p n} {
        format %.3f [calib::margin [dict get $taus 0 $half] [dict get $taus 15 $half] $target]
    }
}

# tau falls by 40 ns a code from 1.66 us: 1.2716 us is code 9.71, and code
# 10 misses it by 11.6 ns, under half a step
test calib-search-inside "a target inside the span: codes 0 and 15 and the prediction" -body {
    searchrun [searchline 1.66 -0.04] 1.2716
} -result {10 {0 15 10}}

test calib-search-ends "a target at each end code runs nothing more" -body {
    list [searchrun [searchline 1.66 -0.04] 1.66] [searchrun [searchline 1.66 -0.04] 1.06]
} -result {{0 {0 15}} {15 {0 15}}}

# 1.6625 us lies 0.5 ns past code 0 of half n (1.662 us) and 4.5 ns past half
# p's: -0.03 % and -0.271 %; 1.0575 us lies 0.5 ns below half p's code 15
# (1.058 us) and 4.5 ns below half n's: -0.047 % and -0.426 %
test calib-search-past-ends "a target just past each end ends at the nearer end, its margins negative" -body {
    set taus [searchline 1.66 -0.04]
    list [searchrun $taus 1.6625] [searchmargins $taus 1.6625] [searchrun $taus 1.0575] [searchmargins $taus 1.0575]
} -result {{0 {0 15}} {-0.271 -0.030} {15 {0 15}} {-0.047 -0.426}}

# 30 ns past code 0 is 0.75 of a step: the prediction is code -1, held at 0,
# and its neighbour on that side is past the string
test calib-search-far-past "a target further past each end than half a step" -body {
    set taus [searchline 1.66 -0.04]
    list [searchrun $taus 1.69] [searchrun $taus 1.03]
} -result {{0 {0 15}} {15 {0 15}}}

# code 10 moved by 31.5 ns misses 1.2716 us by 19.9 ns, under the half step
# of 20 ns, and by 31.7 ns it misses by 20.1 ns; code 11 lies 51.6 ns away
test calib-search-half-step "a miss just under and just over half a step" -body {
    list [searchrun [searchline 1.66 -0.04 {10 0.0315}] 1.2716] [searchrun [searchline 1.66 -0.04 {10 0.0317}] 1.2716]
} -result {{10 {0 15 10}} {10 {0 15 10 11}}}

# code 10 moved by 35 ns misses by 23.4 ns: code 11 moved by 40 ns misses by
# 11.6 ns and is chosen, or unmoved by 51.6 ns and is not; moved by -35 ns
# code 10 misses by 46.6 ns below, and code 9 by 28.4 ns above
test calib-search-neighbour "the nearer of the prediction and its neighbour, each side" -body {
    list [searchrun [searchline 1.66 -0.04 {10 0.035 11 0.04}] 1.2716] \
        [searchrun [searchline 1.66 -0.04 {10 0.035}] 1.2716] \
        [searchrun [searchline 1.66 -0.04 {10 -0.035}] 1.2716]
} -result {{11 {0 15 10 11}} {10 {0 15 10 11}} {9 {0 15 10 9}}}

# halves 100 ns apart: alone, half p would take code 8 and half n code 11
test calib-search-halves "both halves aim at one code with their mean, in either order" -body {
    list [searchrun [searchline 1.66 -0.04 {} 0.05] 1.2716] [searchrun [searchline 1.66 -0.04 {} -0.05] 1.2716]
} -result {{10 {0 15 10}} {10 {0 15 10}}}

# tau rising by 40 ns a code from 1.06 us: code 5.29, and code 5 moved by
# -35 ns misses by 46.6 ns, where code 6 misses by 28.4 ns
test calib-search-rising "tau that rises with the code" -body {
    list [searchrun [searchline 1.06 0.04] 1.2716] [searchrun [searchline 1.06 0.04 {5 -0.035}] 1.2716]
} -result {{5 {0 15 5}} {6 {0 15 5 6}}}

test calib-search-flat "tau the same at codes 0 and 15" -body {
    list [catch {searchrun [searchline 1.2 0 {7 0.1}] 1.2716} message] $message $::searched
} -result {1 {tau is the same at codes 0 and 15, so no code can be predicted} {0 15}}

test calib-search-last "a last code that is no whole number above 0" -body {
    lmap last {0 1.5 x} {
        catch {calib::search {apply {code {dict create p 1 n 1}}} 1.2716 $last} message
        set message
    }
} -result {{the last code '0' is no whole number above 0} {the last code '1.5' is no whole number above 0} {the last code 'x' is no whole number above 0}}

# row 2's margin: 1.659 us lies 0.0603 % inside 1.66 us, 1.661 us 0.0602 %
# past it; 1.061 us lies 0.0943 % inside 1.06 us, 1.059 us 0.0944 % past it
test calib-margin "just inside and just past each end, the taus in both orders" -body {
    lmap target {1.659 1.661 1.061 1.059} {
        list [format %.4f [calib::margin 1.66 1.06 $target]] [format %.4f [calib::margin 1.06 1.66 $target]]
    }
} -result {{0.0603 0.0603} {-0.0602 -0.0602} {0.0943 0.0943} {-0.0944 -0.0944}}

# netlists against the kit's models, through signoff's header of tt with the
# kit's folder of this machine. The refusals read only the kit's files of the
# MIM and xhigh_po models, as reading every model file takes a second.

proc calibfolder {} {
    set folder [exec mktemp -d /tmp/aqu-calib.XXXXXX]
    writefile [file join $folder header.spice] \
        [string map [list /opt/pdk/sky130A $::aqu::kit] [readfile [file join $::fixtures calib header.spice]]]
    set continuous [file join $::aqu::kit libs.tech combined continuous]
    writefile [file join $folder small.spice] [join [list {.param corner_factor=1} \
        ".include [file join $continuous parameters_res_nom.spice]" \
        ".include [file join $continuous parameters_cap_nom.spice]" \
        ".include [file join $continuous models_resistors.spice]"] \n]\n
    return $folder
}

# a script run in a folder with the header; its result or its message
proc calibin {script} {
    set folder [calibfolder]
    try {
        if {[catch {eval $script} result]} {
            return "refused: $result"
        }
        return $result
    } finally {
        file delete -force $folder
    }
}

set scalecells "* written by tests/calib.test
.subckt lpscdac_string PA MA B
XRA1 JA1 PA B sky130_fd_pr__res_xhigh_po_0p69
+ L=9.62 mult=1 m=1
X8 ja1 MA B sky130_fd_pr__res_xhigh_po_0p69 l=1.2
XC1 PA B sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
C1 PA B 1e-15
.ends
"

# tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 /K and tc2 = 2.7e-6 /K^2 against
# 25 C: 1 + 0.16055 + 0.0114075 = 1.1719575 at -40 C, 1 - 0.247 + 0.027 =
# 0.78 at 125 C. leff = l - 0.0592 um: 9.5608 um becomes 11.2048513 and 7.457424
# um, 1.1408 um 1.3369691 and 0.889824 um.
test calib-scale "the body of each segment at the cold and the hot end against the hand figure" -body {
    calibin {
        writefile [file join $folder cells.spice] $::scalecells
        lmap temp {-40 125} {
            set path [file join $folder scaled$temp.spice]
            set model [calib::scalenetlist [file join $folder cells.spice] [file join $folder header.spice] $temp $path]
            list [format %.7f [dict get $model scale]] [dict get $model segments] [dict get $model tc1] \
                [dict get $model tc2] [dict get $model tnom] [dict get $model dl] \
                [regexp -all -inline -line {^X.*$|^C.*$} [readfile $path]]
        }
    }
} -result {{1.1719575 2 -0.00247 2.7e-6 25 0.0592 {{XRA1 JA1 PA B sky130_fd_pr__res_xhigh_po_0p69 l=11.2640513 mult=1 m=1} {X8 ja1 MA B sky130_fd_pr__res_xhigh_po_0p69 l=1.39616912} {XC1 PA B sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1} {C1 PA B 1e-15}}} {0.7800000 2 -0.00247 2.7e-6 25 0.0592 {{XRA1 JA1 PA B sky130_fd_pr__res_xhigh_po_0p69 l=7.516624 mult=1 m=1} {X8 ja1 MA B sky130_fd_pr__res_xhigh_po_0p69 l=0.949024} {XC1 PA B sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1} {C1 PA B 1e-15}}}}

# the body's model without tc2
test calib-scale-no-coefficients "models that give no tc1, tc2 and tnom of the body" -body {
    calibin {
        writefile [file join $folder cells.spice] $::scalecells
        writefile [file join $folder models.spice] ".param corner_factor=1\n.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0}\n.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1\n.param leff = {l-0.0592}\n.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tnom = 25\n.ends sky130_fd_pr__res_xhigh_po\n"
        writefile [file join $folder header.spice] ".include [file join $folder models.spice]\n"
        calib::scalenetlist [file join $folder cells.spice] [file join $folder header.spice] -40 [file join $folder out.spice]
    }
} -result {refused: the models give no tc1, tc2 and tnom of the xhigh_po body that can be read}

test calib-scale-no-sheet "models that set no sheet resistance of xhigh_po" -body {
    calibin {
        writefile [file join $folder cells.spice] $::scalecells
        writefile [file join $folder header.spice] ".param corner_factor=1\n"
        calib::scalenetlist [file join $folder cells.spice] [file join $folder header.spice] -40 [file join $folder out.spice]
    }
} -result {refused: the models set no sw_sky130_fd_pr__res_xhigh_po_rs as a value plus corner_factor times a step}

test calib-scale-no-kit "a header that includes the models of a kit that is not here" -body {
    calibin {
        writefile [file join $folder cells.spice] $::scalecells
        writefile [file join $folder header.spice] ".include /nokit/libs.tech/combined/continuous/models_resistors.spice\n"
        calib::scalenetlist [file join $folder cells.spice] [file join $folder header.spice] -40 [file join $folder out.spice]
    }
} -result {refused: no model file /nokit/libs.tech/combined/continuous/models_resistors.spice}

test calib-scale-no-segment "a netlist with no xhigh_po segment" -body {
    calibin {
        writefile [file join $folder cells.spice] [regsub -all -line {^(XRA1|\+ L=9|X8).*\n} $::scalecells ""]
        calib::scalenetlist [file join $folder cells.spice] [file join $folder small.spice] -40 [file join $folder out.spice]
    }
} -match glob -result {refused: /tmp/aqu-calib.*/cells.spice holds no xhigh_po segment to scale}

test calib-scale-no-length "a segment whose length is a parameter" -body {
    calibin {
        writefile [file join $folder cells.spice] [string map {l=1.2 l={lseg}} $::scalecells]
        calib::scalenetlist [file join $folder cells.spice] [file join $folder small.spice] -40 [file join $folder out.spice]
    }
} -match glob -result {refused: /tmp/aqu-calib.*/cells.spice: segment 'X8 ja1 MA B sky130_fd_pr__res_xhigh_po_0p69 l=\{lseg\}' has no plain l}

test calib-scale-no-netlist "no netlist" -body {
    calibin {
        calib::scalenetlist [file join $folder cells.spice] [file join $folder small.spice] -40 [file join $folder out.spice]
    }
} -match glob -result {refused: no netlist /tmp/aqu-calib.*/cells.spice}

# a MIM unit of w x l um is sw_cap_mim_ca (w + dw)(l + dw) by the kit's model,
# 2 fF/um^2 and 0.15 um at tt: 206.045 fF at 10 x 10 um and 2 x 409.045 =
# 818.09 fF for two of 20 x 10 um. XP holds a unit, 1 fF and 0.5 fF to FBN,
# 207.545 fF; FBP two units and 3 fF, 821.09 fF; XN a unit and 2.5 fF,
# 208.545 fF; FBN two units, 4 fF and 0.5 fF from XP, 822.59 fF.
set capacitancecells "* written by tests/calib.test
.subckt other XP FBP
C1 XP FBP 1e-12
C2 XP 0 1e-12
.ends
.subckt lpscdac VSS XP XN FBP FBN
X1 xp VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X2 fbp__1 VSS sky130_fd_pr__cap_mim_m3_1 W=20
+ L=10 m=2
C1 xp__2 VSS 1e-15
C2 fbp VSS 3e-15
X3 XN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C3 xn VSS 2.5e-15
X4 fbn VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=10 m=2
C4 FBN__4 VSS 4e-15
* between X and FB of a half, and between pieces of a net
C5 xp fbp__3 5e-15
C6 xn__1 fbn 6e-15
X5 xp fbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C7 fbp fbp__3 1e-15
C8 xp fbn 0.5e-15
.ends
"

test calib-capacitance "C_X and C_FB of each half from plain capacitors and MIM units" -body {
    calibin {
        writefile [file join $folder cells.spice] $::capacitancecells
        dict map {net value} [calib::capacitance [file join $folder cells.spice] [file join $folder header.spice]] {
            format %.3f [expr {$value * 1e15}]
        }
    }
} -result {xp 207.545 fbp 821.090 xn 208.545 fbn 822.590}

proc capacitancewith {folder change} {
    writefile [file join $folder cells.spice] [string map $change $::capacitancecells]
    calib::capacitance [file join $folder cells.spice] [file join $folder small.spice]
}

foreach {name change message} {
    parameter     {{C2 fbp VSS 3e-15} {C2 fbp VSS {cfb}}}        {*: capacitor 'C2 fbp VSS \{cfb\}' has no plain value}
    unit          {{C2 fbp VSS 3e-15} {C2 fbp VSS 3f}}           {*: capacitor 'C2 fbp VSS 3f' has no plain value}
    no-length     {{w=20 l=10 m=2} {w=20 m=2}}                    {*: 'X4 fbn VSS sky130_fd_pr__cap_mim_m3_1 w=20 m=2' has no plain w and l}
    no-xn         {{X3 XN} {X3 XP} {C3 xn} {C3 xp}}               {*: no capacitor on XN}
    no-cell       {{.subckt lpscdac } {.subckt lpscdac_other }}   {* holds no capacitor in a subcircuit lpscdac}
} {
    test calib-capacitance-$name "refused: $name" -body {
        calibin "capacitancewith \$folder [list $change]"
    } -match glob -result "refused: $message"
}

test calib-capacitance-no-model "MIM units with models that set no sw_cap_mim_ca" -body {
    calibin {
        writefile [file join $folder cells.spice] $::capacitancecells
        writefile [file join $folder header.spice] ".param corner_factor=1\n"
        calib::capacitance [file join $folder cells.spice] [file join $folder header.spice]
    }
} -result {refused: the models set no sw_cap_mim_ca as a value plus corner_factor times a step}

# calib/trim.tcl on the trim bench's deck with tests/cases/lpscdac_trimmed.spice,
# whose string is 100 kohm and segments of 4, 8, 16 and 32 kohm, each shorted
# by 1 ohm while its bit is high

proc trimr {code} {
    set r 100e3
    foreach bit {0 1 2 3} {
        set segment [expr {4e3 * (1 << $bit)}]
        set r [expr {$r + (($code >> $bit) & 1 ? $segment / ($segment + 1.0) : $segment)}]
    }
    return $r
}

# gamma and tau by eq. 3.2 and 3.6 with Cs of 1 pF and C_lp,fb of 10 pF, S2
# closed between PHI2's 50 % points, 0.5 Ts - 1.2 ns
proc trimhand {code} {
    set ts [expr {1 / 8.2404e6}]
    set t2 [expr {0.5 * $ts - 1.2e-9}]
    set r [trimr $code]
    set gamma [expr {exp(-$t2 / ($r * 11e-12) - ($ts - $t2) / ($r * 10e-12))}]
    return [list $gamma [expr {-$ts / log($gamma)}]]
}

# status, figures (name -> values in the printed order) and output; @ in the
# arguments is the run's folder, which holds the header, with the kit's
# models when kit is 1, and the hand values of the stand-in, changed by the
# string map after --edit
proc trimrun {kit arguments} {
    set folder [exec mktemp -d /tmp/aqu-trim.XXXXXX]
    try {
        writefile [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
        set header ".param vdd=1.8 vrefp=1.2 vrefn=0 fclk=8.2404e6\n.option seed=1\n"
        if {$kit} {
            append header ".lib [file join $::aqu::kit libs.tech combined sky130.lib.spice] tt\n"
        }
        writefile [file join $folder header.spice] $header
        set values ""
        for {set code 0} {$code < 16} {incr code} {
            append values "r_code${code}_ohm = [trimr $code]\n"
        }
        set edit [lsearch -exact $arguments --edit]
        if {$edit >= 0} {
            set values [string map [lindex $arguments $edit+1] $values]
            set arguments [lreplace $arguments $edit $edit+1]
        }
        writefile [file join $folder hand.values] $values
        set status [catch {exec tclsh calib/trim.tcl {*}[string map [list @ $folder] $arguments] 2>@1} output options]
        if {$status} {
            set status [lindex [dict get $options -errorcode] 2]
        }
    } finally {
        file delete -force $folder
    }
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict lappend figures $name $value
    }
    return [list $status $figures [regsub {\nchild process exited abnormally$} $output ""]]
}

proc trimarguments {args} {
    set arguments [list build/bench/trim.spice --hand @/hand.values --dir @ --header @/header.spice \
        --netlist [file join $::cases lpscdac_trimmed.spice] --temp 27 --fclk 8.2404e6]
    foreach {from to} $args {
        set index [lsearch -exact $arguments $from]
        if {$to eq ""} {
            set arguments [lreplace $arguments $index $index+1]
        } elseif {$index < 0} {
            lappend arguments {*}$to
        } else {
            set arguments [lreplace $arguments $index $index+1 {*}$to]
        }
    }
    return $arguments
}

# one run with the kit's models and the span, for the tests below
proc trimstandin {} {
    if {![info exists ::trimstandin]} {
        set ::trimstandin [trimrun 1 [trimarguments --span {--span -40,125}]]
    }
    return $::trimstandin
}

# each value of a figure within a share of its hand value
proc trimnear {figures name expected tolerance} {
    set values [dict get $figures $name]
    set misses [lmap value $values {
        if {abs($value - $expected) <= $tolerance * abs($expected)} continue
        format "%s %s against %.7g" $name $value $expected
    }]
    expr {[llength $misses] ? $misses : "[llength $values] ok"}
}

# tau of 1.2716 us: code 10 is 120.002 kohm and tau 1.25598 us, 15.6 ns
# short; code 9, 124.002 kohm, gives 1.29785 us, 26.2 ns long
test calib-trim-code "the code nearest the target by hand, within four runs" -body {
    lassign [trimstandin] status figures
    set nearest 0
    for {set code 1} {$code < 16} {incr code} {
        if {abs([lindex [trimhand $code] 1] - 1.2716e-6) < abs([lindex [trimhand $nearest] 1] - 1.2716e-6)} {
            set nearest $code
        }
    }
    list $status $nearest [dict get $figures code] [expr {[dict get $figures runs] <= 4}]
} -result {0 10 10 1}

# ngspice's own error is about 1e-5 of tau; beta reads 1.4e-4 high, the
# sharing's 200 ohm with Cs and C_lp,fb in series carried back over a decay
# of 1.32 us
test calib-trim-figures "tau, beta, r, tau_p and R at the code chosen against the ideal DAC's" -body {
    lassign [trimstandin] status figures
    lassign [trimhand 10] gamma tau
    set beta [expr {1 / 11.0}]
    set r [expr {(1 - $beta) * $gamma}]
    list $status [trimnear $figures tau_us [expr {$tau * 1e6}] 1e-4] \
        [trimnear $figures beta $beta 2e-4] \
        [trimnear $figures pole_us [expr {-1e6 / 8.2404e6 / log($r)}] 5e-4] \
        [trimnear $figures r_kohm [expr {[trimr 10] * 1e-3}] 1e-5] \
        [trimnear $figures tau_code0_us [expr {[lindex [trimhand 0] 1] * 1e6}] 1e-4] \
        [trimnear $figures tau_code15_us [expr {[lindex [trimhand 15] 1] * 1e6}] 1e-4] \
        [lmap value [dict get $figures tau_hand_error_pct] {expr {abs($value) < 0.01}}]
} -result {0 {2 ok} {2 ok} {2 ok} {2 ok} {2 ok} {2 ok} {1 1}}

# the tail ratio by eq. 3.4 is (1 - beta) gamma with ideal switches
test calib-trim-tail "r printed for the code chosen against (1 - beta) gamma" -body {
    lassign [trimstandin] status figures output
    lassign [trimhand 10] gamma
    set r [expr {10 / 11.0 * $gamma}]
    set found [lmap {line value} [regexp -all -inline -line {^half \w at code 10: .*; r (\S+),} $output] {
        expr {abs($value - $r) < 1e-4 * $r}
    }]
} -result {1 1}

# row 2 from the hand taus, 1.67462 us at code 0 and 1.04667 us at code 15:
# 17.69 %; the span's margins with the body at 1.1719575 and 0.78 of itself,
# 1.2716/(1.1719575 x 1.04667) - 1 = 3.66 % and 0.78 x 1.67462/1.2716 - 1 =
# 2.72 %
test calib-trim-margins "row 2 and the span's margins against the hand taus of codes 0 and 15" -body {
    lassign [trimstandin] status figures
    set first [lindex [trimhand 0] 1]
    set final [lindex [trimhand 15] 1]
    list [trimnear $figures range_margin_pct [expr {100 * min($first / 1.2716e-6 - 1, 1 - $final / 1.2716e-6)}] 1e-4] \
        [trimnear $figures span_cold_margin_pct [expr {100 * (1.2716e-6 / (1.1719575 * $final) - 1)}] 1e-3] \
        [trimnear $figures span_hot_margin_pct [expr {100 * (0.78 * $first / 1.2716e-6 - 1)}] 1e-3]
} -result {{2 ok} {2 ok} {2 ok}}

# 1.7 us lies past code 0's 1.67462 us by 1.49 %
test calib-trim-unreachable "a target past code 0 ends there with a negative margin and exit 0" -body {
    lassign [trimrun 0 [trimarguments --target {--target 1.7}]] status figures output
    list $status [dict get $figures code] [dict get $figures runs] \
        [trimnear $figures range_margin_pct [expr {100 * ([lindex [trimhand 0] 1] / 1.7e-6 - 1)}] 1e-3] \
        [regexp -line {^code 0 chosen for 1.70000 us after 2 runs$} $output]
} -result {0 0 2 {2 ok} 1}

foreach {name changes message} {
    no-hand      {--hand {}}                    {trim: no --hand*usage: tclsh calib/trim.tcl DECK --hand VALUES*}
    unknown      {--fast {--fast}}              {trim: '--fast' is not understood*usage: *}
    target       {--target {--target 1.27us}}   {trim: --target '1.27us' is not a number}
    fclk         {--fclk {--fclk 0}}            {trim: --target and --fclk must be above zero}
    no-value     {--temp {--temp}}              {trim: '8.2404e6' is not understood*}
    span         {--span {--span -40}}          {trim: --span '-40' is not two temperatures, coldest and hottest}
    span-scaled  {--span {--span -40,125 --scaled}} {trim: --span and --scaled go apart*}
    no-folder    {--dir {--dir /tmp/nokit-trim}} {trim: no folder /tmp/nokit-trim}
    no-header    {--header {--header @/none.spice}} {trim: no header */none.spice}
    no-netlist   {--netlist {--netlist @/none.spice}} {trim: no netlist */none.spice}
    no-segment   {--scaled {--scaled}}          {trim: */lpscdac_trimmed.spice holds no xhigh_po segment to scale}
    hand-missing {--hand {--hand @/none.values}} {trim: no hand values */none.values}
} {
    test calib-trim-refuses-$name "refused: $name" -body {
        lassign [trimrun 1 [trimarguments {*}$changes]] status figures output
        list $status [dict size $figures] [string match $message $output]
    } -result {1 0 1}
}

# the deck of another bench, and none
test calib-trim-refuses-deck "a deck that is no xschem deck with a .control block, and no deck" -body {
    set found {}
    foreach deck [list [file join $::cases lpscdac_trimmed.spice] @/none.spice] {
        lassign [trimrun 0 [lreplace [trimarguments] 0 0 $deck]] status figures output
        lappend found $status [lindex [split $output \n] 0]
    }
    set found
} -match glob -result {1 {trim: */lpscdac_trimmed.spice is not a deck of xschem with a .control block before \*\*.ends} 1 {trim: no deck */none.spice}}

# a stand-in whose string takes a parameter that nothing sets: ngspice asks
# whether to run anyway, and the calibration stops with its reason
test calib-trim-ngspice-fails "a netlist that ngspice cannot expand" -body {
    set folder [exec mktemp -d /tmp/aqu-trim.XXXXXX]
    try {
        set netlist [file join $folder standin.spice]
        writefile $netlist [string map {{Rfixp FBP T1P 100e3} {Rfixp FBP T1P {rfix}}} \
            [readfile [file join $::cases lpscdac_trimmed.spice]]]
        lassign [trimrun 0 [trimarguments --netlist [list --netlist $netlist]]] status figures output
    } finally {
        file delete -force $folder
    }
    list $status [dict size $figures] [lindex [split $output \n] end]
} -match glob -result {1 0 {trim: ngspice failed in /tmp/aqu-trim.* on 'echo started': Undefined parameter}}

# tau expected before a run, from the hand R of the code while fewer than
# two codes have run: 120 kohm x 10 pF x Ts/(Ts - T2/11) = 1.25596 us; then
# on the line between the codes run, 1.61 + (1.01 - 1.61) x 10/15 = 1.21
test calib-expected "the steady state's tau by hand, then between the codes run" -body {
    set hand [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {100e3 + 4e3 * (15 - $code)}}]
    set capacitance {xp 1e-12 xn 1e-12 fbp 10e-12 fbn 10e-12}
    set ts [expr {1 / 8.2404e6}]
    set t2 [expr {0.5 * $ts - 1.2e-9}]
    list [format %.4f [expr {[calib::expected {} 10 $hand $capacitance $ts $t2] * 1e6}]] \
        [format %.4f [expr {[calib::expected {0 {p 1.6e-6 n 1.62e-6}} 10 $hand $capacitance $ts $t2] * 1e6}]] \
        [format %.4f [expr {[calib::expected {15 {p 1.0e-6 n 1.02e-6} 0 {p 1.6e-6 n 1.62e-6}} 10 $hand $capacitance $ts $t2] * 1e6}]]
} -result {1.2560 1.2560 1.2100}

# hand values with a code left out, one garbled, one past the last code and
# one below zero
foreach {name change message} {
    left-out {r_code7_ohm x_code7_ohm}            {trim: */hand.values holds R at 15 codes, not at 2^bits codes}
    garbled  {{r_code5_ohm = } {r_code5_ohm = k}} {trim: */hand.values holds R at 15 codes, not at 2^bits codes}
    past     {r_code15_ohm r_code16_ohm}          {trim: */hand.values holds no R above zero at code 15}
    negative {{r_code3_ohm = } {r_code3_ohm = -}} {trim: */hand.values holds no R above zero at code 3}
} {
    test calib-trim-hand-$name "refused hand values: $name" -body {
        lassign [trimrun 0 [trimarguments --hand [list --hand @/hand.values] --edit [list --edit $change]]] status figures output
        list $status [dict size $figures] [string match $message $output]
    } -result {1 0 1}
}
