set here [file dirname [file normalize [info script]]]
foreach part {raw fit netlist spice search} {
    source [file join $here $part.tcl]
}

namespace eval calib {
    variable usage "usage: tclsh calib/trim.tcl DECK --hand VALUES \[--scaled | --span COLD,HOT\] \[--target US\] \[--dir D --header H --netlist N --temp T --fclk F\]"
    variable target 1.2716e-6
    variable force 0.45e-6
}

# the string's hand values of aqu::lpscdac: R at each code
proc calib::handvalues {path} {
    variable number
    set table [dict create]
    foreach line [split [readtext $path "hand values"] \n] {
        if {[regexp "^r_code(\\d+)_ohm = ($number)\$" [string trim $line] -> code value]} {
            dict set table $code $value
        }
    }
    set count [dict size $table]
    if {$count < 2 || $count & ($count - 1)} {
        error "$path holds R at $count codes, not at 2^bits codes"
    }
    set values {}
    for {set code 0} {$code < $count} {incr code} {
        if {![dict exists $table $code] || [dict get $table $code] <= 0} {
            error "$path holds no R above zero at code $code"
        }
        lappend values [dict get $table $code]
    }
    return $values
}

proc calib::arguments {argv} {
    variable usage
    variable target
    global env
    set options [dict create deck "" hand "" scaled 0 span "" target $target]
    foreach {key name} {dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST temp SIGNOFF_TEMP fclk SIGNOFF_FCLK} {
        dict set options $key [expr {[info exists env($name)] ? $env($name) : ""}]
    }
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            --scaled {dict set options scaled 1}
            --hand - --span - --target - --dir - --header - --netlist - --temp - --fclk {
                if {![llength $argv]} {
                    error "$word needs a value\n$usage"
                }
                set argv [lassign $argv value]
                dict set options [string range $word 2 end] $value
            }
            default {
                if {[string match -* $word] || [dict get $options deck] ne ""} {
                    error "'$word' is not understood\n$usage"
                }
                dict set options deck $word
            }
        }
    }
    foreach {key name} {deck DECK hand --hand dir "--dir or SIGNOFF_DIR" header "--header or SIGNOFF_HEADER"
            netlist "--netlist or SIGNOFF_NETLIST" temp "--temp or SIGNOFF_TEMP" fclk "--fclk or SIGNOFF_FCLK"} {
        if {[dict get $options $key] eq ""} {
            error "no $name\n$usage"
        }
    }
    foreach key {target temp fclk} {
        if {![string is double -strict [dict get $options $key]]} {
            error "--$key '[dict get $options $key]' is not a number"
        }
    }
    if {[dict get $options target] <= 0 || [dict get $options fclk] <= 0} {
        error "--target and --fclk must be above zero"
    }
    if {[dict get $options target] > 1e-3} {
        dict set options target [expr {[dict get $options target] * 1e-6}]
    }
    set span [split [dict get $options span] ,]
    if {[llength $span] && ([llength $span] != 2 || ![string is double -strict [lindex $span 0]]
            || ![string is double -strict [lindex $span 1]])} {
        error "--span '[dict get $options span]' is not two temperatures, coldest and hottest"
    }
    if {[llength $span] && [dict get $options scaled]} {
        error "--span and --scaled go apart: the span is judged on the flat body"
    }
    dict set options span $span
    if {![file isdirectory [dict get $options dir]]} {
        error "no folder [dict get $options dir]"
    }
    return $options
}

# one code: its impulse response from the steady state that tau is
# expected to give, each half fitted
proc calib::measure {session code gamma share} {
    upvar #0 calib::results results
    send $session "alterparam code=$code"
    send $session [format "alterparam gam=%.9g" $gamma]
    send $session [format "alterparam share=%.9g" $share]
    reset $session
    send $session run
    set raw trim_code$code.raw
    send $session "write $raw"
    set wave [wave [readraw [file join [dict get $session folder] $raw]]]
    set taus [dict create]
    foreach half {p n} {
        set fit [impulse $wave [dict create fb [list v(xdac.fb$half) v(xref.fb$half)] \
            x [list v(xdac.x$half) v(xref.x$half)] out [list i(vout$half) i(vout${half}r)]]]
        dict set results $code $half $fit
        dict set taus $half [dict get $fit tau]
    }
    return $taus
}

# R of each half's string at a code, from the rise of FB with a small
# current forced into it, the clock stopped in phase 1
proc calib::resistance {session code} {
    variable force
    send $session "alterparam code=$code"
    set levels {}
    foreach current [list 0 $force] {
        send $session "alterparam iforce=$current"
        reset $session
        send $session op
        lappend levels [printed [send $session "print v(xdac.fbp) v(xdac.fbn)"] {v(xdac.fbp) v(xdac.fbn)}]
    }
    send $session "alterparam iforce=0"
    lassign $levels without with
    return [dict create p [expr {([lindex $with 0] - [lindex $without 0]) / $force}] \
        n [expr {([lindex $with 1] - [lindex $without 1]) / $force}]]
}

proc calib::main {argv} {
    variable results
    set results [dict create]
    set options [arguments $argv]
    dict with options {}
    set ts [expr {1.0 / $fclk}]
    set hand [handvalues $hand]
    set last [expr {[llength $hand] - 1}]

    if {$scaled} {
        set model [scalenetlist $netlist $header $temp [file join $dir scaled.spice]]
        puts [format "netlist with the leff of %d xhigh_po segments scaled by %.5f: tc1 %.4g, tc2 %.4g, tnom %g C, leff = l - %g um, sheet %g ohm, %g C" \
            [dict get $model segments] [dict get $model scale] [dict get $model tc1] [dict get $model tc2] \
            [dict get $model tnom] [dict get $model dl] [dict get $model rsheet] $temp]
        set simulated [file join $dir scaled.spice]
    } else {
        set simulated $netlist
    }
    set capacitance [capacitance $netlist $header]
    set cx [expr {([dict get $capacitance xp] + [dict get $capacitance xn]) / 2}]
    set cfb [expr {([dict get $capacitance fbp] + [dict get $capacitance fbn]) / 2}]
    set share [expr {$cx / ($cx + $cfb)}]
    set t2guess [expr {$ts / 2 - 1.2e-9}]

    set deck [compose [dict get $options deck] $header $simulated [file join $dir run.sp] "trim bench"]
    set session [start $deck $dir [file join $dir trim.log]]
    try {
        set measure [list apply {{session hand capacitance ts t2 share code} {
            upvar #0 calib::results results
            set found [dict map {run halves} $results {
                dict map {half fit} $halves {dict get $fit tau}
            }]
            set tau [calib::expected $found $code $hand $capacitance $ts $t2]
            calib::measure $session $code [expr {exp(-$ts / $tau)}] $share
        }} $session $hand $capacitance $ts $t2guess $share]
        lassign [search $measure $target $last] code found
        set strings [resistance $session $code]
    } finally {
        stop $session
    }

    # every code run, then the figures of the code chosen
    dict for {run halves} $found {
        puts [format "code %d: tau %.5f us on FBP, %.5f us on FBN" $run \
            [expr {[dict get $halves p] * 1e6}] [expr {[dict get $halves n] * 1e6}]]
    }
    puts [format "code %d chosen for %.5f us after %d runs" $code [expr {$target * 1e6}] [dict size $found]]
    # the body's factors at the coldest and hottest corner, for the span
    if {[llength $span]} {
        set cold [dict get [bodyscale $header [lindex $span 0]] scale]
        set hot [dict get [bodyscale $header [lindex $span 1]] scale]
    }
    set figures {}
    foreach half {p n} {
        set fit [dict get $results $code $half]
        dict with fit {}
        set r [dict get $strings $half]
        set hx [dict get $capacitance x$half]
        set hfb [dict get $capacitance fb$half]
        set handtau [handtau $r $hx $hfb $ts $t2]
        puts [format "half %s at code %d: tau1 %.5g us over T1 %.4g ns, tau2 %.5g us over T2 %.4g ns, gamma %.6f, tau %.5g us; between sharing edges %.6f, tau %.5g us; r %.6f, r/gamma %.6f, kept at the edge %.6f, against 1 - beta %.6f, beta %.6f; tau_p %.5g us; R %.5g kohm at DC, C_FB %.1f fF, C_X %.1f fF, tau by hand %.5g us; fit within %.3g ppm" \
            $half $code [expr {$tau1 * 1e6}] [expr {$t1 * 1e9}] [expr {$tau2 * 1e6}] [expr {$t2 * 1e9}] \
            $gamma [expr {$tau * 1e6}] $edgedecay [expr {$edgetau * 1e6}] $tail $kept $edgekept [expr {1 - $beta}] $beta \
            [expr {$pole * 1e6}] [expr {$r * 1e-3}] [expr {$hfb * 1e15}] [expr {$hx * 1e15}] \
            [expr {$handtau * 1e6}] [expr {$worst * 1e6}]]
        set first [dict get $found 0 $half]
        set final [dict get $found $last $half]
        lappend figures [format "tau_us = %.7g" [expr {$tau * 1e6}]] \
            [format "range_margin_pct = %.6g" [margin $first $final $target]] \
            [format "pole_us = %.7g" [expr {$pole * 1e6}]] \
            [format "tau_code0_us = %.7g" [expr {$first * 1e6}]] \
            [format "tau_code%d_us = %.7g" $last [expr {$final * 1e6}]] \
            [format "beta = %.8g" $beta] \
            [format "r_kohm = %.7g" [expr {$r * 1e-3}]] \
            [format "tau_hand_error_pct = %.6g" [expr {100 * ($tau / $handtau - 1)}]]

        # the span, with tau taken as scaling with the body
        if {[llength $span]} {
            lappend figures [format "span_cold_margin_pct = %.6g" [expr {100 * ($target / ($cold * $final) - 1)}]] \
                [format "span_hot_margin_pct = %.6g" [expr {100 * ($hot * $first / $target - 1)}]]
            puts [format "half %s: the body scales by %.5f at %g C and by %.5f at %g C" \
                $half $cold [lindex $span 0] $hot [lindex $span 1]]
        }
    }
    lappend figures "code = $code" "runs = [dict size $found]"
    puts [join $figures \n]
    return $code
}

# sourced, it leaves calib::main to be called with the same words
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {calib::main $argv} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
