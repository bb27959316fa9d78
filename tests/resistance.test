# bench/resistance.py on hand values and logs written here

# hand values of a 2-bit string: R_u 1 kohm, R(code) = 10 + (3 - code) kohm
proc handfile {folder {edit {}}} {
    set text "r_unit_ohm = 1000\nron_ohm = 100\ncold_scale = 1.2\nhot_scale = 0.8\n"
    foreach code {0 1 2 3} {
        append text "r_code${code}_ohm = [expr {10000 + (3 - $code) * 1000}]\n"
    }
    foreach {from to} $edit {
        set text [string map [list $from $to] $text]
    }
    writefile [file join $folder hand.values] $text
}

# a post script run on a log of its figures; returns status, figures and output
proc postrun {script log {hand {}} {extra {}}} {
    set folder [exec mktemp -d /tmp/aqu-post.XXXXXX]
    try {
        handfile $folder $hand
        if {$log ne "none"} {
            writefile [file join $folder run.log] $log
        }
        writefile [file join $folder run.sp] "title\n.param fclk=1e6\n.end\n"
        set status [catch {exec python3 bench/$script --dir $folder \
            --hand [file join $folder hand.values] {*}$extra 2>@1} output]
    } finally {
        file delete -force $folder
    }
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict lappend figures $name $value
    }
    return [list $status $figures $output]
}

# a log of both halves at codes 0 to 3 from the given tables in ohm
proc stringlog {p n} {
    set text ""
    foreach half {p n} table [list $p $n] {
        set code 0
        foreach value $table {
            append text "r${half}_code${code}_ohm = $value\n"
            incr code
        }
    }
    return $text
}

set exact {13000 12000 11000 10000}

test resistance-exact "a string as drawn reads no error" -body {
    lassign [postrun resistance.py [stringlog $exact $exact]] status figures
    list $status [dict get $figures string_error_pct] [dict get $figures step_error_pct]
} -result {0 {0 0} {0 0}}

# the worst code of each half: +1.01 % at code 0 against -0.5 % at code 3, and
# the reverse order of sizes in the other half
test resistance-worst "the largest error of each half, with its sign, in both orders" -body {
    set p {13131.3 12000 11000 9950}
    set n {13065 12000 11000 9899}
    lassign [postrun resistance.py [stringlog $p $n]] status figures
    list $status [lmap value [dict get $figures string_error_pct] {format %.3f $value}]
} -result {0 {1.010 -1.010}}

test resistance-just-inside "an error of 0.99 % reads 0.99 %" -body {
    lassign [postrun resistance.py [stringlog {13128.7 12000 11000 10000} $exact]] status figures
    format %.3f [lindex [dict get $figures string_error_pct] 0]
} -result 0.990

# steps of +10.1 % then -9.9 % in one half, -10.1 % then +10.2 % in the other
test resistance-steps "the worst step of each half against R_u" -body {
    set p {13000 11899 10998 10000}
    set n {13000 12101 10999 10000}
    lassign [postrun resistance.py [stringlog $p $n]] status figures
    list $status [lmap value [dict get $figures step_error_pct] {format %.1f $value}]
} -result {0 {10.1 10.2}}

# a segment of 1 R_u left out of the fixed part is 10 % of R(3) here
test resistance-segment-left-out "a missing segment shows at every code" -body {
    set short [lmap value $exact {expr {$value - 1000}}]
    lassign [postrun resistance.py [stringlog $short $exact]] status figures
    expr {[lindex [dict get $figures string_error_pct] 0] < -7}
} -result 1

foreach {name log hand pattern} {
    no-log        none                               {}                                   {*log*run.log*}
    missing-code  "rp_code0_ohm = 1\nrn_code0_ohm = 1" {}                                 {*no "rp_code1_ohm = ..."*}
    garbled       "rp_code0_ohm = 13k"                {}                                   {*not a number*}
    twice         "rp_code0_ohm = 1\nrp_code0_ohm = 1" {}                                 {*twice*}
    extra-code    EXTRA                              {}                                   {*5 codes of half p*}
    zero          ZERO                               {}                                   {*not above zero*}
    no-unit       GOOD                               {{r_unit_ohm = 1000} {}}             {*no "r_unit_ohm*}
    hand-gap      GOOD                               {{r_code2_ohm} {r_code5_ohm}}        {*not 0 to 2^bits - 1*}
    hand-garbled  GOOD                               {{ron_ohm = 100} {ron_ohm = x}}      {*not a number*}
} {
    test resistance-fails-$name "refused: $name" -body {
        set log [string map [list EXTRA "[stringlog $::exact $::exact]rp_code4_ohm = 1\n" \
            ZERO [stringlog {13000 12000 11000 0} $::exact] GOOD [stringlog $::exact $::exact]] $log]
        lassign [postrun resistance.py $log $hand] status figures output
        list $status [dict size $figures] [string match $pattern $output]
    } -result {1 0 1}
}

test resistance-no-hand "a missing hand file fails" -body {
    set status [catch {exec python3 bench/resistance.py --dir /tmp --hand /nonexistent/hand.values 2>@1} output]
    list $status [string match {*hand values*nonexistent*} $output]
} -result {1 1}

