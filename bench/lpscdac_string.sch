v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resistance of the string of each half from FB to its output at every trim code, from 50 mV forced on FB with the clock stopped in phase 1} -360 -430 0 0 0.4 0.4 {}
C {vsource.sym} -720 -260 0 0 {name=Vvdd value=\{vdd\}}
C {lab_pin.sym} -720 -290 0 0 {name=l1 lab=vdd}
C {gnd.sym} -720 -230 0 0 {name=l2 lab=0}
C {vsource.sym} -600 -260 0 0 {name=Vrefp value=\{vrefp\}}
C {lab_pin.sym} -600 -290 0 0 {name=l3 lab=vrefp}
C {gnd.sym} -600 -230 0 0 {name=l4 lab=0}
C {vsource.sym} -480 -260 0 0 {name=Vrefn value=\{vrefn\}}
C {lab_pin.sym} -480 -290 0 0 {name=l5 lab=vrefn}
C {gnd.sym} -480 -230 0 0 {name=l6 lab=0}
C {vsource.sym} -720 -100 0 0 {name=Vphi1 value=\{vdd\}}
C {lab_pin.sym} -720 -130 0 0 {name=l9 lab=phi1}
C {gnd.sym} -720 -70 0 0 {name=l10 lab=0}
C {vsource.sym} -600 -100 0 0 {name=Vphi1b value=0}
C {lab_pin.sym} -600 -130 0 0 {name=l11 lab=phi1b}
C {gnd.sym} -600 -70 0 0 {name=l12 lab=0}
C {vsource.sym} -480 -100 0 0 {name=Vphi2 value=0}
C {lab_pin.sym} -480 -130 0 0 {name=l13 lab=phi2}
C {gnd.sym} -480 -70 0 0 {name=l14 lab=0}
C {vsource.sym} -360 -100 0 0 {name=Vphi2b value=\{vdd\}}
C {lab_pin.sym} -360 -130 0 0 {name=l15 lab=phi2b}
C {gnd.sym} -360 -70 0 0 {name=l16 lab=0}
C {vsource.sym} -720 60 0 0 {name=Vd value=0}
C {lab_pin.sym} -720 30 0 0 {name=l17 lab=d}
C {gnd.sym} -720 90 0 0 {name=l18 lab=0}
C {vsource.sym} -600 60 0 0 {name=Vdb value=\{vdd\}}
C {lab_pin.sym} -600 30 0 0 {name=l19 lab=db}
C {gnd.sym} -600 90 0 0 {name=l20 lab=0}
C {vsource.sym} -720 220 0 0 {name=Vtrim0 value=\{vdd*bit0\}}
C {lab_pin.sym} -720 190 0 0 {name=l21 lab=trim0}
C {gnd.sym} -720 250 0 0 {name=l22 lab=0}
C {vsource.sym} -600 220 0 0 {name=Vtrim1 value=\{vdd*bit1\}}
C {lab_pin.sym} -600 190 0 0 {name=l23 lab=trim1}
C {gnd.sym} -600 250 0 0 {name=l24 lab=0}
C {vsource.sym} -480 220 0 0 {name=Vtrim2 value=\{vdd*bit2\}}
C {lab_pin.sym} -480 190 0 0 {name=l25 lab=trim2}
C {gnd.sym} -480 250 0 0 {name=l26 lab=0}
C {vsource.sym} -360 220 0 0 {name=Vtrim3 value=\{vdd*bit3\}}
C {lab_pin.sym} -360 190 0 0 {name=l27 lab=trim3}
C {gnd.sym} -360 250 0 0 {name=l28 lab=0}
C {lab_pin.sym} -80 30 0 0 {name=l107 lab=trim0}
C {lab_pin.sym} -80 50 0 0 {name=l108 lab=trim1}
C {lab_pin.sym} -80 70 0 0 {name=l109 lab=trim2}
C {lab_pin.sym} -80 90 0 0 {name=l110 lab=trim3}
C {lab_pin.sym} -80 330 0 0 {name=l207 lab=trim0}
C {lab_pin.sym} -80 350 0 0 {name=l208 lab=trim1}
C {lab_pin.sym} -80 370 0 0 {name=l209 lab=trim2}
C {lab_pin.sym} -80 390 0 0 {name=l210 lab=trim3}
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
* every trim code in turn, with S2 open and FB forced 50 mV above the output
.param vcm=0.45 vforce=0.05 code=0
.param bit0=\{floor(code/1)-2*floor(code/2)\} bit1=\{floor(code/2)-2*floor(code/4)\}
.param bit2=\{floor(code/4)-2*floor(code/8)\} bit3=\{floor(code/8)-2*floor(code/16)\}
Vfbp xdac.fbp 0 \{vcm+vforce\}
Vfbn xdac.fbn 0 \{vcm+vforce\}
.options reltol=1e-6
.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  op
  let rp = (v(xdac.fbp) - v(outp)) / -i(vfbp)
  let rn = (v(xdac.fbn) - v(outn)) / -i(vfbn)
  echo rp_code\{$code\}_ohm = $&rp
  echo rn_code\{$code\}_ohm = $&rn
end
.endc
"}
