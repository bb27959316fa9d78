v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mean current that the positive half draws from VREFP and the negative half from VREFN over its worst data pattern, one copy of the DAC for each} -360 -430 0 0 0.4 0.4 {}
C {vsource.sym} -720 -260 0 0 {name=Vvdd value=\{vdd\}}
C {lab_pin.sym} -720 -290 0 0 {name=l1 lab=vdd}
C {gnd.sym} -720 -230 0 0 {name=l2 lab=0}
C {vsource.sym} -600 -260 0 0 {name=Vrefp_pp value=\{vrefp\}}
C {lab_pin.sym} -600 -290 0 0 {name=l3 lab=vrefp_pp}
C {gnd.sym} -600 -230 0 0 {name=l4 lab=0}
C {vsource.sym} -480 -260 0 0 {name=Vrefp_nn value=\{vrefp\}}
C {lab_pin.sym} -480 -290 0 0 {name=l9 lab=vrefp_nn}
C {gnd.sym} -480 -230 0 0 {name=l10 lab=0}
C {vsource.sym} -600 -420 0 0 {name=Vrefn_pp value=\{vrefn\}}
C {lab_pin.sym} -600 -450 0 0 {name=l11 lab=vrefn_pp}
C {gnd.sym} -600 -390 0 0 {name=l12 lab=0}
C {vsource.sym} -480 -420 0 0 {name=Vrefn_nn value=\{vrefn\}}
C {lab_pin.sym} -480 -450 0 0 {name=l17 lab=vrefn_nn}
C {gnd.sym} -480 -390 0 0 {name=l18 lab=0}
C {vsource.sym} -720 -100 0 0 {name=Vphi1 value="pulse(\{vdd\} 0 \{0.5/fclk-1.2n\} 0.2n 0.2n \{0.5/fclk+1n\} \{1/fclk\})"}
C {lab_pin.sym} -720 -130 0 0 {name=l19 lab=phi1}
C {gnd.sym} -720 -70 0 0 {name=l20 lab=0}
C {vsource.sym} -600 -100 0 0 {name=Vphi1b value="pulse(0 \{vdd\} \{0.5/fclk-1.2n\} 0.2n 0.2n \{0.5/fclk+1n\} \{1/fclk\})"}
C {lab_pin.sym} -600 -130 0 0 {name=l21 lab=phi1b}
C {gnd.sym} -600 -70 0 0 {name=l22 lab=0}
C {vsource.sym} -480 -100 0 0 {name=Vphi2 value="pulse(0 \{vdd\} \{0.5/fclk\} 0.2n 0.2n \{0.5/fclk-1.4n\} \{1/fclk\})"}
C {lab_pin.sym} -480 -130 0 0 {name=l23 lab=phi2}
C {gnd.sym} -480 -70 0 0 {name=l24 lab=0}
C {vsource.sym} -360 -100 0 0 {name=Vphi2b value="pulse(\{vdd\} 0 \{0.5/fclk\} 0.2n 0.2n \{0.5/fclk-1.4n\} \{1/fclk\})"}
C {lab_pin.sym} -360 -130 0 0 {name=l25 lab=phi2b}
C {gnd.sym} -360 -70 0 0 {name=l26 lab=0}
C {vsource.sym} -720 60 0 0 {name=Vsel3 value="pwl(0 0 \{3/fclk-dlate\} \{vdd*0\} \{3/fclk-dlate+0.2n\} \{vdd*1\} \{4/fclk-dlate\} \{vdd*1\} \{4/fclk-dlate+0.2n\} \{vdd*0\})"}
C {lab_pin.sym} -720 30 0 0 {name=l27 lab=sel3}
C {gnd.sym} -720 90 0 0 {name=l28 lab=0}
C {vsource.sym} -600 60 0 0 {name=Vsel1 value="pwl(0 0 \{1/fclk-dlate\} \{vdd*0\} \{1/fclk-dlate+0.2n\} \{vdd*1\} \{3/fclk-dlate\} \{vdd*1\} \{3/fclk-dlate+0.2n\} \{vdd*0\} \{4/fclk-dlate\} \{vdd*0\} \{4/fclk-dlate+0.2n\} \{vdd*1\})"}
C {lab_pin.sym} -600 30 0 0 {name=l29 lab=sel1}
C {gnd.sym} -600 90 0 0 {name=l30 lab=0}
C {vsource.sym} -720 220 0 0 {name=Vtrim0 value=\{vdd*bit0\}}
C {lab_pin.sym} -720 190 0 0 {name=l31 lab=trim0}
C {gnd.sym} -720 250 0 0 {name=l32 lab=0}
C {vsource.sym} -600 220 0 0 {name=Vtrim1 value=\{vdd*bit1\}}
C {lab_pin.sym} -600 190 0 0 {name=l33 lab=trim1}
C {gnd.sym} -600 250 0 0 {name=l34 lab=0}
C {vsource.sym} -480 220 0 0 {name=Vtrim2 value=\{vdd*bit2\}}
C {lab_pin.sym} -480 190 0 0 {name=l35 lab=trim2}
C {gnd.sym} -480 250 0 0 {name=l36 lab=0}
C {vsource.sym} -360 220 0 0 {name=Vtrim3 value=\{vdd*bit3\}}
C {lab_pin.sym} -360 190 0 0 {name=l37 lab=trim3}
C {gnd.sym} -360 250 0 0 {name=l38 lab=0}
C {vsource.sym} 240 -20 0 0 {name=Voutp value=\{vcm\}}
C {lab_pin.sym} 240 -50 0 0 {name=l39 lab=outp}
C {gnd.sym} 240 10 0 0 {name=l40 lab=0}
C {vsource.sym} 360 -20 0 0 {name=Voutn value=\{vcm\}}
C {lab_pin.sym} 360 -50 0 0 {name=l41 lab=outn}
C {gnd.sym} 360 10 0 0 {name=l42 lab=0}
C {lpscdac.sym} 0 0 0 0 {name=xpp}
C {lab_pin.sym} -80 -90 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -80 -70 0 0 {name=l44 lab=sel3}
C {lab_pin.sym} -80 -50 0 0 {name=l45 lab=phi1}
C {lab_pin.sym} -80 -30 0 0 {name=l46 lab=phi1b}
C {lab_pin.sym} -80 -10 0 0 {name=l47 lab=phi2}
C {lab_pin.sym} -80 10 0 0 {name=l48 lab=phi2b}
C {lab_pin.sym} -80 30 0 0 {name=l49 lab=trim0}
C {lab_pin.sym} -80 50 0 0 {name=l50 lab=trim1}
C {lab_pin.sym} -80 70 0 0 {name=l51 lab=trim2}
C {lab_pin.sym} -80 90 0 0 {name=l52 lab=trim3}
C {lab_pin.sym} 80 -90 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 80 -70 0 1 {name=l54 lab=0}
C {lab_pin.sym} 80 -50 0 1 {name=l55 lab=vrefp_pp}
C {lab_pin.sym} 80 -30 0 1 {name=l56 lab=vrefn_pp}
C {lab_pin.sym} 80 -10 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 80 10 0 1 {name=l58 lab=outn}
C {lpscdac.sym} 0 300 0 0 {name=xnn}
C {lab_pin.sym} -80 210 0 0 {name=l91 lab=sel1}
C {lab_pin.sym} -80 230 0 0 {name=l92 lab=0}
C {lab_pin.sym} -80 250 0 0 {name=l93 lab=phi1}
C {lab_pin.sym} -80 270 0 0 {name=l94 lab=phi1b}
C {lab_pin.sym} -80 290 0 0 {name=l95 lab=phi2}
C {lab_pin.sym} -80 310 0 0 {name=l96 lab=phi2b}
C {lab_pin.sym} -80 330 0 0 {name=l97 lab=trim0}
C {lab_pin.sym} -80 350 0 0 {name=l98 lab=trim1}
C {lab_pin.sym} -80 370 0 0 {name=l99 lab=trim2}
C {lab_pin.sym} -80 390 0 0 {name=l100 lab=trim3}
C {lab_pin.sym} 80 210 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 80 230 0 1 {name=l102 lab=0}
C {lab_pin.sym} 80 250 0 1 {name=l103 lab=vrefp_nn}
C {lab_pin.sym} 80 270 0 1 {name=l104 lab=vrefn_nn}
C {lab_pin.sym} 80 290 0 1 {name=l105 lab=outp}
C {lab_pin.sym} 80 310 0 1 {name=l106 lab=outn}
C {code_shown.sym} -720 700 0 0 {name=control only_toplevel=true value="
* xpp draws from VREFP through its positive half and xnn from VREFN through
* its negative half, whose bits repeat the worst pattern of a linear model of
* the DAC (1110 for VREFP, 100 for VREFN), while the other half stays on the
* other reference. The halves are mirror images and agree within 0.01 uA, so
* the other two pairings are not run. FB starts at the periodic steady state
* of that model; period 0 charges X from the operating point, so the mean is
* taken over the next whole pattern.
.param vcm=0.45 tstep=5n dlate=5n code=9
.param a=\{100/121\} c=\{10/121\}
.param low=\{vcm*11/21\} high=\{vcm+((10*vcm+11*vrefp)/21-vcm)*10/11\}
.param fb3=\{vcm+exp(0.05)*c*((a**3+a**2+a)*(vrefp-vcm)+(vrefn-vcm))/(1-a**4)\}
.param fb1=\{vcm+exp(0.05)*c*(a**2*(vrefp-vcm)+(a+1)*(vrefn-vcm))/(1-a**3)\}
.param bit0=\{floor(code/1)-2*floor(code/2)\} bit1=\{floor(code/2)-2*floor(code/4)\}
.param bit2=\{floor(code/4)-2*floor(code/8)\} bit3=\{floor(code/8)-2*floor(code/16)\}
.ic v(xpp.fbp)=\{fb3\} v(xpp.fbn)=\{low\} v(xnn.fbn)=\{fb1\} v(xnn.fbp)=\{high\}
.options reltol=1e-4 klu
.tran \{tstep\} \{5.05/fclk\} 0 \{tstep\}
.control
save v(phi1) i(vrefp_pp) i(vrefn_nn) v(xpp.xp) v(xnn.xn) v(xpp.fbp) v(xnn.fbn)
run
write share_iref.raw
.endc
"}
