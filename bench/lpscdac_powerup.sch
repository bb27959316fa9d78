v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {forward current of the junctions on FB and X while the DAC powers up in the order of the port rules, VDD, then VREFP, then VCM at 0.6 V, with the clock stopped in phase 1 and D low} -360 -430 0 0 0.4 0.4 {}
C {vsource.sym} -720 -260 0 0 {name=Vvdd value="pwl(0 0 \{tvdd\} 0 \{tvdd+tramp\} \{vdd\})"}
C {lab_pin.sym} -720 -290 0 0 {name=l1 lab=vdd}
C {gnd.sym} -720 -230 0 0 {name=l2 lab=0}
C {vsource.sym} -600 -260 0 0 {name=Vrefp value="pwl(0 0 \{tvrefp\} 0 \{tvrefp+tramp\} \{vrefp\})"}
C {lab_pin.sym} -600 -290 0 0 {name=l3 lab=vrefp}
C {gnd.sym} -600 -230 0 0 {name=l4 lab=0}
C {vsource.sym} -480 -260 0 0 {name=Vrefn value=\{vrefn\}}
C {lab_pin.sym} -480 -290 0 0 {name=l5 lab=vrefn}
C {gnd.sym} -480 -230 0 0 {name=l6 lab=0}
C {vsource.sym} -360 -260 0 0 {name=Vvcm value="pwl(0 0 \{tvcm\} 0 \{tvcm+tramp\} \{vcm\})"}
C {lab_pin.sym} -360 -290 0 0 {name=l7 lab=vcm}
C {gnd.sym} -360 -230 0 0 {name=l8 lab=0}
C {lpscdac.sym} 0 0 0 0 {name=xdac}
C {lab_pin.sym} -80 -90 0 0 {name=l101 lab=0}
C {lab_pin.sym} -80 -70 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} -80 -50 0 0 {name=l103 lab=0}
C {lab_pin.sym} -80 -30 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} -80 -10 0 0 {name=l105 lab=0}
C {lab_pin.sym} -80 10 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} -80 30 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} -80 50 0 0 {name=l108 lab=0}
C {lab_pin.sym} -80 70 0 0 {name=l109 lab=0}
C {lab_pin.sym} -80 90 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 80 -90 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 80 -70 0 1 {name=l112 lab=0}
C {lab_pin.sym} 80 -50 0 1 {name=l113 lab=vrefp}
C {lab_pin.sym} 80 -30 0 1 {name=l114 lab=vrefn}
C {lab_pin.sym} 80 -10 0 1 {name=l115 lab=vcm}
C {lab_pin.sym} 80 10 0 1 {name=l116 lab=vcm}
C {code_shown.sym} -720 200 0 0 {name=control only_toplevel=true value="
* D, PHI1 and PHI2 low, DB, PHI1B, PHI2B and the trim code 9 high with VDD;
* the outputs are the integrator's virtual grounds
.param vcm=0.6 tstep=20n tramp=1u tvdd=1u tvrefp=3u tvcm=5u tstop=12u
.options klu
.tran \{tstep\} \{tstop\} 0 \{tstep\}
.control
* ngspice saves the diode currents of a BSIM4 device only by their full names,
* which follow the extracted netlist, so bench/junction.py lists them from
* run.sp before the run
shell python3 $ROOT/bench/junction.py --dir . --saves --instance xdac --neighbours --net fbp fbn xp xn
source junction.ctl
save $junctions vdd vrefp vcm
run
write junction.raw
.endc
"}
