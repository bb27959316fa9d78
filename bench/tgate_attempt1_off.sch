v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge that the charge-sharing gate S2 passes while it is off, over half a period, at both ends of the swing of X} -80 -330 0 0 0.4 0.4 {}
C {vsource.sym} -360 -160 0 0 {name=Vvdd value=\{vdd\}}
C {lab_pin.sym} -360 -190 0 0 {name=l1 lab=vdd}
C {gnd.sym} -360 -130 0 0 {name=l2 lab=0}
C {vsource.sym} -240 -160 0 0 {name=Vrefp value=\{vrefp\}}
C {lab_pin.sym} -240 -190 0 0 {name=l3 lab=vrefp}
C {gnd.sym} -240 -130 0 0 {name=l4 lab=0}
C {vsource.sym} -120 -160 0 0 {name=Vhalf value=\{0.5/fclk\}}
C {lab_pin.sym} -120 -190 0 0 {name=l5 lab=half}
C {gnd.sym} -120 -130 0 0 {name=l6 lab=0}
C {lpscdac_s2_attempt1.sym} 100 0 0 0 {name=xhigh}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=0}
C {lab_pin.sym} 20 -10 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 180 -30 0 1 {name=l12 lab=xh}
C {lab_pin.sym} 180 -10 0 1 {name=l13 lab=fbh}
C {lab_pin.sym} 180 10 0 1 {name=l14 lab=0}
C {lab_pin.sym} 180 30 0 1 {name=l15 lab=vrefp}
C {vsource.sym} 100 160 0 0 {name=Vxh value=\{vrefp\}}
C {lab_pin.sym} 100 130 0 1 {name=l16 lab=xh}
C {gnd.sym} 100 190 0 0 {name=l17 lab=0}
C {vsource.sym} 220 160 0 0 {name=Vfbh value=0.15}
C {lab_pin.sym} 220 130 0 1 {name=l18 lab=fbh}
C {gnd.sym} 220 190 0 0 {name=l19 lab=0}
C {lpscdac_s2_attempt1.sym} 500 0 0 0 {name=xlow}
C {lab_pin.sym} 420 -30 0 0 {name=l30 lab=0}
C {lab_pin.sym} 420 -10 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 580 -30 0 1 {name=l32 lab=xl}
C {lab_pin.sym} 580 -10 0 1 {name=l33 lab=fbl}
C {lab_pin.sym} 580 10 0 1 {name=l34 lab=0}
C {lab_pin.sym} 580 30 0 1 {name=l35 lab=vrefp}
C {vsource.sym} 500 160 0 0 {name=Vxl value=0}
C {lab_pin.sym} 500 130 0 1 {name=l36 lab=xl}
C {gnd.sym} 500 190 0 0 {name=l37 lab=0}
C {vsource.sym} 620 160 0 0 {name=Vfbl value=0.9}
C {lab_pin.sym} 620 130 0 1 {name=l38 lab=fbl}
C {gnd.sym} 620 190 0 0 {name=l39 lab=0}
C {code_shown.sym} -360 300 0 0 {name=control only_toplevel=true value="
* FB at the ends of its range for a VCM of 0.3 to 0.6 V, X at the references;
* the charge is a share of Cs = 1 pF charged to 1.2 V
.control
op
let qhigh = 100 * abs(i(vfbh)) * v(half) / 1.2p
let qlow = 100 * abs(i(vfbl)) * v(half) / 1.2p
echo s2_off_leak_pct = $&qhigh
echo s2_off_leak_pct = $&qlow
.endc
"}
