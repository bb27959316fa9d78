v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge that the charge-sharing gate S2 passes while it is off, over half a period, at both ends of the swing of X, with its driver clocked} -360 -430 0 0 0.4 0.4 {}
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
C {vsource.sym} -600 -100 0 0 {name=Vphi2 value="pulse(0 \{vdd\} \{0.5/fclk\} 0.2n 0.2n \{0.5/fclk-1.4n\} \{1/fclk\})"}
C {lab_pin.sym} -600 -130 0 0 {name=l11 lab=phi2}
C {gnd.sym} -600 -70 0 0 {name=l12 lab=0}
C {vsource.sym} -480 -100 0 0 {name=Vphi2b value="pulse(\{vdd\} 0 \{0.5/fclk\} 0.2n 0.2n \{0.5/fclk-1.4n\} \{1/fclk\})"}
C {lab_pin.sym} -480 -130 0 0 {name=l13 lab=phi2b}
C {gnd.sym} -480 -70 0 0 {name=l14 lab=0}
C {lpscdac_s2.sym} 0 0 0 0 {name=xhigh}
C {lab_pin.sym} -80 -50 0 0 {name=l101 lab=phi2}
C {lab_pin.sym} -80 -30 0 0 {name=l102 lab=phi2b}
C {lab_pin.sym} -80 -10 0 0 {name=l103 lab=phi1}
C {lab_pin.sym} 80 -50 0 1 {name=l104 lab=xh}
C {lab_pin.sym} 80 -30 0 1 {name=l105 lab=yh}
C {lab_pin.sym} 80 -10 0 1 {name=l106 lab=0}
C {lab_pin.sym} 80 10 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 80 30 0 1 {name=l108 lab=vrefp}
C {lab_pin.sym} 80 50 0 1 {name=l109 lab=vrefn}
C {vsource.sym} 0 160 0 0 {name=Vxh value=\{vrefp\}}
C {lab_pin.sym} 0 130 0 1 {name=l110 lab=xh}
C {gnd.sym} 0 190 0 0 {name=l111 lab=0}
C {vsource.sym} 120 160 0 0 {name=Vyh value=0.15}
C {lab_pin.sym} 120 130 0 1 {name=l112 lab=yh}
C {gnd.sym} 120 190 0 0 {name=l113 lab=0}
C {lpscdac_s2.sym} 400 0 0 0 {name=xlow}
C {lab_pin.sym} 320 -50 0 0 {name=l114 lab=phi2}
C {lab_pin.sym} 320 -30 0 0 {name=l115 lab=phi2b}
C {lab_pin.sym} 320 -10 0 0 {name=l116 lab=phi1}
C {lab_pin.sym} 480 -50 0 1 {name=l117 lab=xl}
C {lab_pin.sym} 480 -30 0 1 {name=l118 lab=yl}
C {lab_pin.sym} 480 -10 0 1 {name=l119 lab=0}
C {lab_pin.sym} 480 10 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 480 30 0 1 {name=l121 lab=vrefp}
C {lab_pin.sym} 480 50 0 1 {name=l122 lab=vrefn}
C {vsource.sym} 400 160 0 0 {name=Vxl value=0}
C {lab_pin.sym} 400 130 0 1 {name=l123 lab=xl}
C {gnd.sym} 400 190 0 0 {name=l124 lab=0}
C {vsource.sym} 520 160 0 0 {name=Vyl value=0.9}
C {lab_pin.sym} 520 130 0 1 {name=l125 lab=yl}
C {gnd.sym} 520 190 0 0 {name=l126 lab=0}
C {code_shown.sym} -720 300 0 0 {name=control only_toplevel=true value="
* FB at the ends of its range for a VCM of 0.3 to 0.6 V, X at the references;
* the current into FB over the second half of phase 1 of the second period,
* as a share of Cs = 1 pF charged to 1.2 V over half a period
.param tstep=0.1n
.options reltol=1e-5
.tran \{tstep\} \{1.5/fclk\} 0 \{tstep\}
.control
run
let period = v(per)[0]
let from = 1.25 * period
let to = 1.5 * period - 1.5n
foreach end h l
  meas tran q integ i(vy\{$end\}) from=$&from to=$&to
  let share = 100 * abs(q) / (to - from) * period / 2 / 1.2p
  echo s2_off_leak_pct = $&share
end
.endc
"}
