v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {on-resistance of the charge-sharing gate S2 with its n-well on VDD, 1 mV forced across it at five common-mode levels} -80 -330 0 0 0.4 0.4 {}
C {vsource.sym} -360 -160 0 0 {name=Vvdd value=\{vdd\}}
C {lab_pin.sym} -360 -190 0 0 {name=l1 lab=vdd}
C {gnd.sym} -360 -130 0 0 {name=l2 lab=0}
C {vsource.sym} -120 -160 0 0 {name=Vd value=0}
C {lab_pin.sym} -120 -190 0 0 {name=l5 lab=d}
C {gnd.sym} -120 -130 0 0 {name=l6 lab=0}
C {lpscdac_s2_attempt1_vdd.sym} 100 0 0 0 {name=x0}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l11 lab=0}
C {lab_pin.sym} 180 -30 0 1 {name=l12 lab=x0}
C {lab_pin.sym} 180 -10 0 1 {name=l13 lab=y0}
C {lab_pin.sym} 180 10 0 1 {name=l14 lab=0}
C {lab_pin.sym} 180 30 0 1 {name=l15 lab=vdd}
C {vcvs.sym} 100 160 0 0 {name=Ex0 value=1}
C {lab_pin.sym} 100 130 0 1 {name=l16 lab=x0}
C {lab_pin.sym} 100 190 0 1 {name=l17 lab=b0}
C {lab_pin.sym} 60 140 0 0 {name=l18 lab=d}
C {lab_pin.sym} 60 180 0 0 {name=l19 lab=0}
C {vsource.sym} 100 290 0 0 {name=Vy0 value=0}
C {lab_pin.sym} 100 260 0 1 {name=l20 lab=y0}
C {gnd.sym} 100 320 0 0 {name=l21 lab=0}
C {vsource.sym} 220 290 0 0 {name=Vb0 value=0}
C {lab_pin.sym} 220 260 0 1 {name=l22 lab=b0}
C {gnd.sym} 220 320 0 0 {name=l23 lab=0}
C {lpscdac_s2_attempt1_vdd.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 320 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 320 -10 0 0 {name=l31 lab=0}
C {lab_pin.sym} 480 -30 0 1 {name=l32 lab=x1}
C {lab_pin.sym} 480 -10 0 1 {name=l33 lab=y1}
C {lab_pin.sym} 480 10 0 1 {name=l34 lab=0}
C {lab_pin.sym} 480 30 0 1 {name=l35 lab=vdd}
C {vcvs.sym} 400 160 0 0 {name=Ex1 value=1}
C {lab_pin.sym} 400 130 0 1 {name=l36 lab=x1}
C {lab_pin.sym} 400 190 0 1 {name=l37 lab=b1}
C {lab_pin.sym} 360 140 0 0 {name=l38 lab=d}
C {lab_pin.sym} 360 180 0 0 {name=l39 lab=0}
C {vsource.sym} 400 290 0 0 {name=Vy1 value=1.199}
C {lab_pin.sym} 400 260 0 1 {name=l40 lab=y1}
C {gnd.sym} 400 320 0 0 {name=l41 lab=0}
C {vsource.sym} 520 290 0 0 {name=Vb1 value=1.199}
C {lab_pin.sym} 520 260 0 1 {name=l42 lab=b1}
C {gnd.sym} 520 320 0 0 {name=l43 lab=0}
C {lpscdac_s2_attempt1_vdd.sym} 700 0 0 0 {name=x2}
C {lab_pin.sym} 620 -30 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 620 -10 0 0 {name=l51 lab=0}
C {lab_pin.sym} 780 -30 0 1 {name=l52 lab=x2}
C {lab_pin.sym} 780 -10 0 1 {name=l53 lab=y2}
C {lab_pin.sym} 780 10 0 1 {name=l54 lab=0}
C {lab_pin.sym} 780 30 0 1 {name=l55 lab=vdd}
C {vcvs.sym} 700 160 0 0 {name=Ex2 value=1}
C {lab_pin.sym} 700 130 0 1 {name=l56 lab=x2}
C {lab_pin.sym} 700 190 0 1 {name=l57 lab=b2}
C {lab_pin.sym} 660 140 0 0 {name=l58 lab=d}
C {lab_pin.sym} 660 180 0 0 {name=l59 lab=0}
C {vsource.sym} 700 290 0 0 {name=Vy2 value=0.6}
C {lab_pin.sym} 700 260 0 1 {name=l60 lab=y2}
C {gnd.sym} 700 320 0 0 {name=l61 lab=0}
C {vsource.sym} 820 290 0 0 {name=Vb2 value=0.6}
C {lab_pin.sym} 820 260 0 1 {name=l62 lab=b2}
C {gnd.sym} 820 320 0 0 {name=l63 lab=0}
C {lpscdac_s2_attempt1_vdd.sym} 1000 0 0 0 {name=x3}
C {lab_pin.sym} 920 -30 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 920 -10 0 0 {name=l71 lab=0}
C {lab_pin.sym} 1080 -30 0 1 {name=l72 lab=x3}
C {lab_pin.sym} 1080 -10 0 1 {name=l73 lab=y3}
C {lab_pin.sym} 1080 10 0 1 {name=l74 lab=0}
C {lab_pin.sym} 1080 30 0 1 {name=l75 lab=vdd}
C {vcvs.sym} 1000 160 0 0 {name=Ex3 value=1}
C {lab_pin.sym} 1000 130 0 1 {name=l76 lab=x3}
C {lab_pin.sym} 1000 190 0 1 {name=l77 lab=b3}
C {lab_pin.sym} 960 140 0 0 {name=l78 lab=d}
C {lab_pin.sym} 960 180 0 0 {name=l79 lab=0}
C {vsource.sym} 1000 290 0 0 {name=Vy3 value=0.8}
C {lab_pin.sym} 1000 260 0 1 {name=l80 lab=y3}
C {gnd.sym} 1000 320 0 0 {name=l81 lab=0}
C {vsource.sym} 1120 290 0 0 {name=Vb3 value=0.8}
C {lab_pin.sym} 1120 260 0 1 {name=l82 lab=b3}
C {gnd.sym} 1120 320 0 0 {name=l83 lab=0}
C {lpscdac_s2_attempt1_vdd.sym} 1300 0 0 0 {name=x4}
C {lab_pin.sym} 1220 -30 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1220 -10 0 0 {name=l91 lab=0}
C {lab_pin.sym} 1380 -30 0 1 {name=l92 lab=x4}
C {lab_pin.sym} 1380 -10 0 1 {name=l93 lab=y4}
C {lab_pin.sym} 1380 10 0 1 {name=l94 lab=0}
C {lab_pin.sym} 1380 30 0 1 {name=l95 lab=vdd}
C {vcvs.sym} 1300 160 0 0 {name=Ex4 value=1}
C {lab_pin.sym} 1300 130 0 1 {name=l96 lab=x4}
C {lab_pin.sym} 1300 190 0 1 {name=l97 lab=b4}
C {lab_pin.sym} 1260 140 0 0 {name=l98 lab=d}
C {lab_pin.sym} 1260 180 0 0 {name=l99 lab=0}
C {vsource.sym} 1300 290 0 0 {name=Vy4 value=0.9}
C {lab_pin.sym} 1300 260 0 1 {name=l100 lab=y4}
C {gnd.sym} 1300 320 0 0 {name=l101 lab=0}
C {vsource.sym} 1420 290 0 0 {name=Vb4 value=0.9}
C {lab_pin.sym} 1420 260 0 1 {name=l102 lab=b4}
C {gnd.sym} 1420 320 0 0 {name=l103 lab=0}
C {code_shown.sym} -360 420 0 0 {name=control only_toplevel=true value="
.control
dc vd 0 1m 1m
let r0 = 1m / abs(i(vy0)[1] - i(vy0)[0])
let r1 = 1m / abs(i(vy1)[1] - i(vy1)[0])
let r2 = 1m / abs(i(vy2)[1] - i(vy2)[0])
let r3 = 1m / abs(i(vy3)[1] - i(vy3)[0])
let r4 = 1m / abs(i(vy4)[1] - i(vy4)[0])
let ratio = r1 / r0
echo ron_ratio = $&ratio
echo ron_0v_ohm = $&r0
echo ron_1v2_ohm = $&r1
echo ron_0v6_ohm = $&r2
echo ron_0v8_ohm = $&r3
echo ron_0v9_ohm = $&r4
.endc
"}
