v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capacitance between the groups of the extracted cap array, from the current into B while A carries 1 V at 1 MHz} -360 -260 0 0 0.4 0.4 {}
C {aqu_mimarray.sym} 0 0 0 0 {name=xarray}
C {lab_pin.sym} 80 -20 0 1 {name=l1 lab=0}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=a}
C {lab_pin.sym} 80 20 0 1 {name=l3 lab=b}
C {vsource.sym} 200 100 0 0 {name=Va value="dc 0 ac 1"}
C {lab_pin.sym} 200 70 0 0 {name=l4 lab=a}
C {gnd.sym} 200 130 0 0 {name=l5 lab=0}
C {vsource.sym} 320 100 0 0 {name=Vb value=0}
C {lab_pin.sym} 320 70 0 0 {name=l6 lab=b}
C {gnd.sym} 320 130 0 0 {name=l7 lab=0}
C {code_shown.sym} -360 200 0 0 {name=control only_toplevel=true value="
* the current into the source on B is j*2*pi*f*C_AB, with BOT and B held
.ac lin 1 1meg 1meg
.control
run
let coupling = 1e15 * imag(i(vb)) / (2 * pi * 1e6)
echo group_coupling_ff = $&coupling
.endc
"}
