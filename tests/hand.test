# check/hand.py on tables written here, and on the values.csv of
# "signoff sim signoff/lpscdac.toml tgate share --corner tt --samples 30" on
# the benches of commit 8d28fc1

proc handtable {rows} {
    set text "row,where,value,unit,netlist\n"
    foreach row $rows {
        append text [join $row ,] "\n"
    }
    return $text
}

# 1 kohm with 1000 fF gives 1 ns; mean 0.01 % and 3 sigma 0.12 % against
# 0.08 %; the reference current 22 % above its hand figure; beta of the
# calibration 0.11 % off the share bench's mean of 0.0907
proc handrows {args} {
    set rows [dict create \
        ron {{s2_ron_0v8 tt 1000 ohm layout}} \
        c {{c_series tt 1000 fF layout} {c_series tt 1000 fF layout}} \
        tau {{tau_share tt 1.2 ns layout} {tau_share tt 1.2 ns layout}} \
        sigma {{beta_mismatch "\"tt, 3sigma of 30 samples\"" -0.11 % layout} {beta_mismatch "\"tt, 3sigma of 30 samples\"" 0.13 % layout}} \
        hand {{beta_mismatch_hand tt 0.08 % layout}} \
        iref {{iref_hand tt 22 % layout}} \
        share {{beta_value tt 0.0908 "" layout} {beta_value tt 0.0906 "" layout}} \
        beta {{trim_beta tt 0.0908 "" layout} {trim_beta tt 0.0906 "" layout}}]
    foreach {key value} $args {
        dict set rows $key $value
    }
    return [concat {*}[dict values $rows]]
}

proc handrun {text} {
    set folder [exec mktemp -d /tmp/aqu-hand.XXXXXX]
    try {
        set path [file join $folder values.csv]
        if {$text ne ""} {
            writefile $path $text
        }
        set status [catch {exec python3 check/hand.py $path 2>@1} output]
    } finally {
        file delete -force $folder
    }
    regsub {\s*child process exited abnormally$} $output {} output
    regsub -all $folder/ $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

proc sigma {low high} {
    list [list beta_mismatch "\"tt, 3sigma of 30 samples\"" $low % layout] \
        [list beta_mismatch "\"tt, 3sigma of 30 samples\"" $high % layout]
}

test hand-pass "figures within their factors" -body {
    handrun [handtable [handrows]]
} -result {0 {hand: pass}}

test hand-fixture "the table of a signoff run" -body {
    set status [catch {exec python3 check/hand.py [file join $::fixtures hand values.csv] 2>@1} output]
    regsub {\s*child process exited abnormally$} $output {} output
    list $status [lindex [split [string trim $output] \n] end] [regexp -all {within a factor} $output]
} -result {0 {hand: pass} 5}

# the window of the row iref_hand, 0 to 30 %
test hand-iref-limits "the reference current just inside and just past each end" -body {
    lmap error {29.99 30.01 0.01 -0.01} {
        lindex [handrun [handtable [handrows iref [list [list iref_hand tt $error % layout]]]]] 0
    }
} -result {0 1 0 1}

test hand-iref-missing "no figure of the reference current" -body {
    handrun [handtable [handrows iref {}]]
} -result {1 {hand: the table holds no iref_hand at tt}}

# the sharing's time constant within a factor of 1.5 of 1 ns
test hand-tau-limits "tau just inside and just past each end" -body {
    lmap tau {1.4999 1.5001 0.6667 0.6666} {
        lindex [handrun [handtable [handrows tau [list [list tau_share tt $tau ns layout]]]]] 0
    }
} -result {0 1 0 1}

test hand-tau-orders "one tau past the factor, first or second" -body {
    list [handrun [handtable [handrows tau {{tau_share tt 1.2 ns layout} {tau_share tt 1.6 ns layout}}]]] \
        [handrun [handtable [handrows tau {{tau_share tt 1.6 ns layout} {tau_share tt 1.2 ns layout}}]]]
} -result {{1 {hand: FAIL (tau of the sharing)}} {1 {hand: FAIL (tau of the sharing)}}}

test hand-capacitance-orders "one C_series that puts tau past the factor, first or second" -body {
    list [lindex [handrun [handtable [handrows c {{c_series tt 1000 fF layout} {c_series tt 700 fF layout}}]]] 0] \
        [lindex [handrun [handtable [handrows c {{c_series tt 700 fF layout} {c_series tt 1000 fF layout}}]]] 0]
} -result {1 1}

# row 4's 3 sigma within a factor of 2 of 0.08 %, mean 0.01 %
test hand-mismatch-limits "3 sigma just inside and just past each end" -body {
    lmap spread {0.15999 0.16001 0.04001 0.03999} {
        lindex [handrun [handtable [handrows sigma [sigma [expr {0.01 - $spread}] [expr {0.01 + $spread}]]]]] 0
    }
} -result {0 1 0 1}

test hand-mismatch-orders "the mean less and plus 3 sigma in either order" -body {
    list [lindex [handrun [handtable [handrows sigma [sigma -0.2 0.2]]]] 0] \
        [lindex [handrun [handtable [handrows sigma [sigma 0.2 -0.2]]]] 0]
} -result {1 1}

# 0.5 % of the share bench's mean 0.0907 is 0.0004535
test hand-beta-limits "beta of the calibration just inside and just past each end" -body {
    lmap beta {0.0911534 0.0911536 0.0902466 0.0902464} {
        lindex [handrun [handtable [handrows beta [list [list trim_beta tt $beta "" layout]]]]] 0
    }
} -result {0 1 0 1}

test hand-beta-orders "one beta of the calibration past the window, first or second" -body {
    list [handrun [handtable [handrows beta {{trim_beta tt 0.0907 "" layout} {trim_beta tt 0.1814 "" layout}}]]] \
        [handrun [handtable [handrows beta {{trim_beta tt 0.1814 "" layout} {trim_beta tt 0.0907 "" layout}}]]]
} -result {{1 {hand: FAIL (beta of the calibration)}} {1 {hand: FAIL (beta of the calibration)}}}

test hand-beta-missing "no beta of the calibration, or of the share bench" -body {
    list [handrun [handtable [handrows beta {}]]] [handrun [handtable [handrows share {}]]]
} -result {{1 {hand: the table holds no trim_beta at tt}} {1 {hand: the table holds no beta_value at tt}}}

test hand-missing "no table" -body {
    string match {hand: cannot read *} [lindex [handrun ""] 1]
} -result 1

test hand-no-row "a table without the on-resistance of S2" -body {
    handrun [handtable [handrows ron {}]]
} -result {1 {hand: the table holds no s2_ron_0v8 at tt}}

test hand-garbled "a value that is not a number" -body {
    handrun [handtable [handrows hand {{beta_mismatch_hand tt 0.08x % layout}}]]
} -result {1 {hand: values.csv:9: "0.08x" of beta_mismatch_hand is not a number}}

test hand-columns "a table with other columns" -body {
    lindex [handrun "name,value\ntau_share,1.2\n"] 1
} -result {hand: values.csv does not start with the columns row, where, value}

test hand-one-sigma "a 3-sigma row with one value" -body {
    lindex [handrun [handtable [handrows sigma [lrange [sigma -0.1 0.1] 0 0]]]] 1
} -result {hand: the table holds 1 values of beta_mismatch at tt, 3sigma of 30 samples, not 2}
