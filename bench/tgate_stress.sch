v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {oxide and junction voltages of S2 and its driver in one half of the DAC, from both ends of the range of FB and on a restart after a clock stopped in phase 2} -360 -430 0 0 0.4 0.4 {}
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
C {lpscdac_s2.sym} 0 0 0 0 {name=xtop}
C {lab_pin.sym} -80 -50 0 0 {name=l101 lab=phi2}
C {lab_pin.sym} -80 -30 0 0 {name=l102 lab=phi2b}
C {lab_pin.sym} -80 -10 0 0 {name=l103 lab=phi1}
C {lab_pin.sym} 80 -50 0 1 {name=l104 lab=xt}
C {lab_pin.sym} 80 -30 0 1 {name=l105 lab=yt}
C {lab_pin.sym} 80 -10 0 1 {name=l106 lab=0}
C {lab_pin.sym} 80 10 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 80 30 0 1 {name=l108 lab=vrefp}
C {lab_pin.sym} 80 50 0 1 {name=l109 lab=vrefn}
C {lpscdac_s2.sym} 400 0 0 0 {name=xbottom}
C {lab_pin.sym} 320 -50 0 0 {name=l110 lab=phi2}
C {lab_pin.sym} 320 -30 0 0 {name=l111 lab=phi2b}
C {lab_pin.sym} 320 -10 0 0 {name=l112 lab=phi1}
C {lab_pin.sym} 480 -50 0 1 {name=l113 lab=xb}
C {lab_pin.sym} 480 -30 0 1 {name=l114 lab=yb}
C {lab_pin.sym} 480 -10 0 1 {name=l115 lab=0}
C {lab_pin.sym} 480 10 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 480 30 0 1 {name=l117 lab=vrefp}
C {lab_pin.sym} 480 50 0 1 {name=l118 lab=vrefn}
C {lpscdac_s2.sym} 800 0 0 0 {name=xrestart}
C {lab_pin.sym} 720 -50 0 0 {name=l119 lab=phi2r}
C {lab_pin.sym} 720 -30 0 0 {name=l120 lab=phi2br}
C {lab_pin.sym} 720 -10 0 0 {name=l121 lab=phi1r}
C {lab_pin.sym} 880 -50 0 1 {name=l122 lab=xr}
C {lab_pin.sym} 880 -30 0 1 {name=l123 lab=yr}
C {lab_pin.sym} 880 -10 0 1 {name=l124 lab=0}
C {lab_pin.sym} 880 10 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 880 30 0 1 {name=l126 lab=vrefp}
C {lab_pin.sym} 880 50 0 1 {name=l127 lab=vrefn}
C {code_shown.sym} -720 200 0 0 {name=control only_toplevel=true value="
* each copy of S2 in one half with ideal Cs, C_lp,fb, R and S1 at VCM 0.6 V:
* FB from the top of its range with 0 0 0 1 1 1, from the bottom with
* 1 1 1 0 0 0, and a restart whose clock was stopped in phase 2 until 20 ns
* with G at VREFP; bench/oxide.py reads the waveforms from oxide.raw
.model s1 sw vt=0.9 vh=0.01 ron=200 roff=1e12
vcm vcm 0 0.6
cst xt 0 1p
clpt yt 0 10p
rt yt vcm 121.4k
s1t dt xt phi1 0 s1
vdt dt 0 pwl(0 0 \{3/fclk\} 0 \{3/fclk+0.1n\} \{vrefp\})
csb xb 0 1p
clpb yb 0 10p
rb yb vcm 121.4k
s1b db xb phi1 0 s1
vdb db 0 pwl(0 \{vrefp\} \{3/fclk\} \{vrefp\} \{3/fclk+0.1n\} 0)
vphi1r phi1r 0 pulse(0 \{vdd\} 21.2n 0.2n 0.2n \{0.5/fclk-1.4n\} \{1/fclk\})
vphi2r phi2r held2 pulse(0 \{vdd\} \{21.2n+0.5/fclk\} 0.2n 0.2n \{0.5/fclk-1.4n\} \{1/fclk\})
vheld2 held2 0 pwl(0 \{vdd\} 20n \{vdd\} 20.2n 0)
vphi2br phi2br heldb pulse(\{vdd\} 0 \{21.2n+0.5/fclk\} 0.2n 0.2n \{0.5/fclk-1.4n\} \{1/fclk\})
vheldb heldb 0 pwl(0 \{-vdd\} 20n \{-vdd\} 20.2n 0)
csr xr 0 1p
clpr yr 0 10p
rr yr vcm 121.4k
s1r dr xr phi1r 0 s1
vdr dr 0 pulse(0 \{vrefp\} 0 0.1n 0.1n \{1/fclk-0.2n\} \{2/fclk\})
.ic v(yt)=0.9 v(xt)=0.9 v(yb)=0.15 v(xb)=0.15 v(yr)=0.6 v(xr)=0.6 v(xrestart.g)=1.2
* the oxide peaks in a spike of tens of ps as S2 opens, which a looser
* tolerance steps over
.param tstep=2n
.options reltol=1e-5
.tran \{tstep\} \{6/fclk\} 0 \{tstep\}
.control
run
write oxide.raw
.endc
"}
