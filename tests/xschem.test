# pins of a symbol
test xschem-pins-kit "pin centres of the kit nfet" -body {
    aqu::xschem::pins sky130_fd_pr/nfet_01v8.sym
} -result {D {20.0 -30.0} G {-20.0 0.0} S {20.0 30.0} B {20.0 0.0}}

test xschem-pins-kit-lvt "pin centres of the kit lvt pfet, drain at the bottom" -body {
    aqu::xschem::pins sky130_fd_pr/pfet_01v8_lvt.sym
} -result {D {20.0 30.0} G {-20.0 0.0} S {20.0 -30.0} B {20.0 0.0}}

test xschem-pins-kit-mim "pin centres of the kit MIM, top plate first" -body {
    aqu::xschem::pins sky130_fd_pr/cap_mim_m3_1.sym
} -result {c0 {0.0 -30.0} c1 {0.0 30.0}}

test xschem-pins-missing-kit "a kit symbol that does not exist is an error" -body {
    aqu::xschem::pins sky130_fd_pr/nokit.sym
} -returnCodes error -match glob -result {*no such file*}

test xschem-pins-missing-path "a symbol path that does not exist is an error" -body {
    aqu::xschem::pins [file join $cases missing.sym]
} -returnCodes error -match glob -result {*no such file*}

test xschem-pins-truncated "a symbol cut off before its pins is an error" -body {
    aqu::xschem::pins [file join $cases truncated.sym]
} -returnCodes error -match glob -result {no pins found in *truncated.sym}

test xschem-pins-coordinates "a pin box with words for coordinates is an error" -body {
    aqu::xschem::pins [file join $cases coordinates.sym]
} -returnCodes error -match glob -result {*non-numeric*}

# writer
test xschem-write-unlabelled-pin "a device pin without a net writes neither view" -body {
    set device [dict create symbol sky130_fd_pr/nfet_01v8.sym name M1 \
        values {L 0.15 W 1} nets {D X G EN S Y}]
    set failed [catch {aqu::xschem::write aqu_unlabelled {{X inout} {Y inout} {EN in}} [list $device]}]
    list $failed [glob -nocomplain -tails -directory $aqu::xschemdir aqu_unlabelled*]
} -result {1 {}}

test xschem-write-quotes "a value with a space is quoted" -body {
    aqu::xschem::attributes {name M1 model {a b}}
} -result {name=M1 model="a b"}
