v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jump of FBP and FBN where a single 1 after ten 0s is shared, against beta times the step from the reference, with the outputs held at VCM} -360 -430 0 0 0.4 0.4 {}
C {vsource.sym} -720 -260 0 0 {name=Vvdd value=\{vdd\}}
C {lab_pin.sym} -720 -290 0 0 {name=l1 lab=vdd}
C {gnd.sym} -720 -230 0 0 {name=l2 lab=0}
C {vsource.sym} -600 -260 0 0 {name=Vrefp value=\{vrefp\}}
C {lab_pin.sym} -600 -290 0 0 {name=l3 lab=vrefp}
C {gnd.sym} -600 -230 0 0 {name=l4 lab=0}
C {vsource.sym} -480 -260 0 0 {name=Vrefn value=\{vrefn\}}
C {lab_pin.sym} -480 -290 0 0 {name=l5 lab=vrefn}
C {gnd.sym} -480 -230 0 0 {name=l6 lab=0}
C {vsource.sym} -360 -260 0 0 {name=Vper value=\{1/fclk\}}
C {lab_pin.sym} -360 -290 0 0 {name=l7 lab=per}
C {gnd.sym} -360 -230 0 0 {name=l8 lab=0}
C {vsource.sym} -720 -100 0 0 {name=Vphi1 value="pulse(\{vdd\} 0 \{0.5/fclk-1.2n\} 0.2n 0.2n \{0.5/fclk+1n\} \{1/fclk\})"}
C {lab_pin.sym} -720 -130 0 0 {name=l9 lab=phi1}
C {gnd.sym} -720 -70 0 0 {name=l10 lab=0}
C {vsource.sym} -600 -100 0 0 {name=Vphi1b value="pulse(0 \{vdd\} \{0.5/fclk-1.2n\} 0.2n 0.2n \{0.5/fclk+1n\} \{1/fclk\})"}
C {lab_pin.sym} -600 -130 0 0 {name=l11 lab=phi1b}
C {gnd.sym} -600 -70 0 0 {name=l12 lab=0}
C {vsource.sym} -480 -100 0 0 {name=Vphi2 value="pulse(0 \{vdd\} \{0.5/fclk\} 0.2n 0.2n \{0.5/fclk-1.4n\} \{1/fclk\})"}
C {lab_pin.sym} -480 -130 0 0 {name=l13 lab=phi2}
C {gnd.sym} -480 -70 0 0 {name=l14 lab=0}
C {vsource.sym} -360 -100 0 0 {name=Vphi2b value="pulse(\{vdd\} 0 \{0.5/fclk\} 0.2n 0.2n \{0.5/fclk-1.4n\} \{1/fclk\})"}
C {lab_pin.sym} -360 -130 0 0 {name=l15 lab=phi2b}
C {gnd.sym} -360 -70 0 0 {name=l16 lab=0}
C {vsource.sym} -720 60 0 0 {name=Vd value="pwl(0 0 \{9.75/fclk\} 0 \{9.75/fclk+0.2n\} \{vdd\} \{10.75/fclk\} \{vdd\} \{10.75/fclk+0.2n\} 0)"}
C {lab_pin.sym} -720 30 0 0 {name=l17 lab=d}
C {gnd.sym} -720 90 0 0 {name=l18 lab=0}
C {vsource.sym} -600 60 0 0 {name=Vdb value="pwl(0 \{vdd\} \{9.75/fclk\} \{vdd\} \{9.75/fclk+0.2n\} 0 \{10.75/fclk\} 0 \{10.75/fclk+0.2n\} \{vdd\})"}
C {lab_pin.sym} -600 30 0 0 {name=l19 lab=db}
C {gnd.sym} -600 90 0 0 {name=l20 lab=0}
C {vsource.sym} -720 220 0 0 {name=Vtrim0 value=\{vdd\}}
C {lab_pin.sym} -720 190 0 0 {name=l21 lab=trim0}
C {gnd.sym} -720 250 0 0 {name=l22 lab=0}
C {vsource.sym} -600 220 0 0 {name=Vtrim1 value=0}
C {lab_pin.sym} -600 190 0 0 {name=l23 lab=trim1}
C {gnd.sym} -600 250 0 0 {name=l24 lab=0}
C {vsource.sym} -480 220 0 0 {name=Vtrim2 value=0}
C {lab_pin.sym} -480 190 0 0 {name=l25 lab=trim2}
C {gnd.sym} -480 250 0 0 {name=l26 lab=0}
C {vsource.sym} -360 220 0 0 {name=Vtrim3 value=\{vdd\}}
C {lab_pin.sym} -360 190 0 0 {name=l27 lab=trim3}
C {gnd.sym} -360 250 0 0 {name=l28 lab=0}
C {vsource.sym} 240 -20 0 0 {name=Voutp value=\{vcm\}}
C {lab_pin.sym} 240 -50 0 0 {name=l29 lab=outp}
C {gnd.sym} 240 10 0 0 {name=l30 lab=0}
C {vsource.sym} 360 -20 0 0 {name=Voutn value=\{vcm\}}
C {lab_pin.sym} 360 -50 0 0 {name=l31 lab=outn}
C {gnd.sym} 360 10 0 0 {name=l32 lab=0}
C {lpscdac.sym} 0 0 0 0 {name=xdac}
C {lab_pin.sym} -80 -90 0 0 {name=l101 lab=d}
C {lab_pin.sym} -80 -70 0 0 {name=l102 lab=db}
C {lab_pin.sym} -80 -50 0 0 {name=l103 lab=phi1}
C {lab_pin.sym} -80 -30 0 0 {name=l104 lab=phi1b}
C {lab_pin.sym} -80 -10 0 0 {name=l105 lab=phi2}
C {lab_pin.sym} -80 10 0 0 {name=l106 lab=phi2b}
C {lab_pin.sym} -80 30 0 0 {name=l107 lab=trim0}
C {lab_pin.sym} -80 50 0 0 {name=l108 lab=trim1}
C {lab_pin.sym} -80 70 0 0 {name=l109 lab=trim2}
C {lab_pin.sym} -80 90 0 0 {name=l110 lab=trim3}
C {lab_pin.sym} 80 -90 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 80 -70 0 1 {name=l112 lab=0}
C {lab_pin.sym} 80 -50 0 1 {name=l113 lab=vrefp}
C {lab_pin.sym} 80 -30 0 1 {name=l114 lab=vrefn}
C {lab_pin.sym} 80 -10 0 1 {name=l115 lab=outp}
C {lab_pin.sym} 80 10 0 1 {name=l116 lab=outn}
C {code_shown.sym} -720 400 0 0 {name=control only_toplevel=true value="
* D is 1 in period 10 only, set in phase 2 of period 9, so it is shared at
* the eleventh PHI2 edge; trim code 9
.param vcm=0.45 tstep=2n
.options reltol=1e-4 klu
.tran \{tstep\} \{12/fclk\} 0 \{tstep\}
.control
run
let period = v(per)[0]
let half = v(vdd)[0] / 2
meas tran edge when v(phi2)=$&half rise=11
let before = edge - 0.5n
let after = edge + 0.1 * period
meas tran fbp_before find v(xdac.fbp) at=$&before
meas tran fbp_after find v(xdac.fbp) at=$&after
meas tran fbn_before find v(xdac.fbn) at=$&before
meas tran fbn_after find v(xdac.fbn) at=$&after

* beta of 1/11 times the step from X, at the reference, to FB
let fbp_jump = 1000 * (fbp_after - fbp_before)
let fbn_jump = 1000 * (fbn_after - fbn_before)
let fbp_hand = 1000 * (v(vrefp)[0] - fbp_before) / 11
let fbn_hand = 1000 * (v(vrefn)[0] - fbn_before) / 11
let fbp_error = 100 * (fbp_jump - fbp_hand) / fbp_hand
echo fbp_jump_mv = $&fbp_jump
echo fbn_jump_mv = $&fbn_jump
echo fbp_jump_hand_mv = $&fbp_hand
echo fbn_jump_hand_mv = $&fbn_hand
echo fbp_jump_error_pct = $&fbp_error
.endc
"}
