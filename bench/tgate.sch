v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {on-resistance of the charge-sharing gate S2 with its boosted gate clocked, 1 mV forced across it at five levels late in phase 2} -360 -430 0 0 0.4 0.4 {}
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
C {lpscdac_s2.sym} 0 0 0 0 {name=xa0}
C {lab_pin.sym} -80 -50 0 0 {name=l101 lab=phi2}
C {lab_pin.sym} -80 -30 0 0 {name=l102 lab=phi2b}
C {lab_pin.sym} -80 -10 0 0 {name=l103 lab=phi1}
C {lab_pin.sym} 80 -50 0 1 {name=l104 lab=xa0}
C {lab_pin.sym} 80 -30 0 1 {name=l105 lab=ya0}
C {lab_pin.sym} 80 -10 0 1 {name=l106 lab=0}
C {lab_pin.sym} 80 10 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 80 30 0 1 {name=l108 lab=vrefp}
C {lab_pin.sym} 80 50 0 1 {name=l109 lab=vrefn}
C {vsource.sym} 0 160 0 0 {name=Vxa0 value=0}
C {lab_pin.sym} 0 130 0 1 {name=l110 lab=xa0}
C {gnd.sym} 0 190 0 0 {name=l111 lab=0}
C {vsource.sym} 120 160 0 0 {name=Vya0 value=0}
C {lab_pin.sym} 120 130 0 1 {name=l112 lab=ya0}
C {gnd.sym} 120 190 0 0 {name=l113 lab=0}
C {lpscdac_s2.sym} 0 420 0 0 {name=xa1}
C {lab_pin.sym} -80 370 0 0 {name=l114 lab=phi2}
C {lab_pin.sym} -80 390 0 0 {name=l115 lab=phi2b}
C {lab_pin.sym} -80 410 0 0 {name=l116 lab=phi1}
C {lab_pin.sym} 80 370 0 1 {name=l117 lab=xa1}
C {lab_pin.sym} 80 390 0 1 {name=l118 lab=ya1}
C {lab_pin.sym} 80 410 0 1 {name=l119 lab=0}
C {lab_pin.sym} 80 430 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 80 450 0 1 {name=l121 lab=vrefp}
C {lab_pin.sym} 80 470 0 1 {name=l122 lab=vrefn}
C {vsource.sym} 0 580 0 0 {name=Vxa1 value=0.001}
C {lab_pin.sym} 0 550 0 1 {name=l123 lab=xa1}
C {gnd.sym} 0 610 0 0 {name=l124 lab=0}
C {vsource.sym} 120 580 0 0 {name=Vya1 value=0}
C {lab_pin.sym} 120 550 0 1 {name=l125 lab=ya1}
C {gnd.sym} 120 610 0 0 {name=l126 lab=0}
C {lpscdac_s2.sym} 320 0 0 0 {name=xb0}
C {lab_pin.sym} 240 -50 0 0 {name=l127 lab=phi2}
C {lab_pin.sym} 240 -30 0 0 {name=l128 lab=phi2b}
C {lab_pin.sym} 240 -10 0 0 {name=l129 lab=phi1}
C {lab_pin.sym} 400 -50 0 1 {name=l130 lab=xb0}
C {lab_pin.sym} 400 -30 0 1 {name=l131 lab=yb0}
C {lab_pin.sym} 400 -10 0 1 {name=l132 lab=0}
C {lab_pin.sym} 400 10 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 400 30 0 1 {name=l134 lab=vrefp}
C {lab_pin.sym} 400 50 0 1 {name=l135 lab=vrefn}
C {vsource.sym} 320 160 0 0 {name=Vxb0 value=\{vrefp-1m\}}
C {lab_pin.sym} 320 130 0 1 {name=l136 lab=xb0}
C {gnd.sym} 320 190 0 0 {name=l137 lab=0}
C {vsource.sym} 440 160 0 0 {name=Vyb0 value=\{vrefp-1m\}}
C {lab_pin.sym} 440 130 0 1 {name=l138 lab=yb0}
C {gnd.sym} 440 190 0 0 {name=l139 lab=0}
C {lpscdac_s2.sym} 320 420 0 0 {name=xb1}
C {lab_pin.sym} 240 370 0 0 {name=l140 lab=phi2}
C {lab_pin.sym} 240 390 0 0 {name=l141 lab=phi2b}
C {lab_pin.sym} 240 410 0 0 {name=l142 lab=phi1}
C {lab_pin.sym} 400 370 0 1 {name=l143 lab=xb1}
C {lab_pin.sym} 400 390 0 1 {name=l144 lab=yb1}
C {lab_pin.sym} 400 410 0 1 {name=l145 lab=0}
C {lab_pin.sym} 400 430 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 400 450 0 1 {name=l147 lab=vrefp}
C {lab_pin.sym} 400 470 0 1 {name=l148 lab=vrefn}
C {vsource.sym} 320 580 0 0 {name=Vxb1 value=\{vrefp\}}
C {lab_pin.sym} 320 550 0 1 {name=l149 lab=xb1}
C {gnd.sym} 320 610 0 0 {name=l150 lab=0}
C {vsource.sym} 440 580 0 0 {name=Vyb1 value=\{vrefp-1m\}}
C {lab_pin.sym} 440 550 0 1 {name=l151 lab=yb1}
C {gnd.sym} 440 610 0 0 {name=l152 lab=0}
C {lpscdac_s2.sym} 640 0 0 0 {name=xc0}
C {lab_pin.sym} 560 -50 0 0 {name=l153 lab=phi2}
C {lab_pin.sym} 560 -30 0 0 {name=l154 lab=phi2b}
C {lab_pin.sym} 560 -10 0 0 {name=l155 lab=phi1}
C {lab_pin.sym} 720 -50 0 1 {name=l156 lab=xc0}
C {lab_pin.sym} 720 -30 0 1 {name=l157 lab=yc0}
C {lab_pin.sym} 720 -10 0 1 {name=l158 lab=0}
C {lab_pin.sym} 720 10 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l160 lab=vrefp}
C {lab_pin.sym} 720 50 0 1 {name=l161 lab=vrefn}
C {vsource.sym} 640 160 0 0 {name=Vxc0 value=0.6}
C {lab_pin.sym} 640 130 0 1 {name=l162 lab=xc0}
C {gnd.sym} 640 190 0 0 {name=l163 lab=0}
C {vsource.sym} 760 160 0 0 {name=Vyc0 value=0.6}
C {lab_pin.sym} 760 130 0 1 {name=l164 lab=yc0}
C {gnd.sym} 760 190 0 0 {name=l165 lab=0}
C {lpscdac_s2.sym} 640 420 0 0 {name=xc1}
C {lab_pin.sym} 560 370 0 0 {name=l166 lab=phi2}
C {lab_pin.sym} 560 390 0 0 {name=l167 lab=phi2b}
C {lab_pin.sym} 560 410 0 0 {name=l168 lab=phi1}
C {lab_pin.sym} 720 370 0 1 {name=l169 lab=xc1}
C {lab_pin.sym} 720 390 0 1 {name=l170 lab=yc1}
C {lab_pin.sym} 720 410 0 1 {name=l171 lab=0}
C {lab_pin.sym} 720 430 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 720 450 0 1 {name=l173 lab=vrefp}
C {lab_pin.sym} 720 470 0 1 {name=l174 lab=vrefn}
C {vsource.sym} 640 580 0 0 {name=Vxc1 value=0.601}
C {lab_pin.sym} 640 550 0 1 {name=l175 lab=xc1}
C {gnd.sym} 640 610 0 0 {name=l176 lab=0}
C {vsource.sym} 760 580 0 0 {name=Vyc1 value=0.6}
C {lab_pin.sym} 760 550 0 1 {name=l177 lab=yc1}
C {gnd.sym} 760 610 0 0 {name=l178 lab=0}
C {lpscdac_s2.sym} 960 0 0 0 {name=xd0}
C {lab_pin.sym} 880 -50 0 0 {name=l179 lab=phi2}
C {lab_pin.sym} 880 -30 0 0 {name=l180 lab=phi2b}
C {lab_pin.sym} 880 -10 0 0 {name=l181 lab=phi1}
C {lab_pin.sym} 1040 -50 0 1 {name=l182 lab=xd0}
C {lab_pin.sym} 1040 -30 0 1 {name=l183 lab=yd0}
C {lab_pin.sym} 1040 -10 0 1 {name=l184 lab=0}
C {lab_pin.sym} 1040 10 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1040 30 0 1 {name=l186 lab=vrefp}
C {lab_pin.sym} 1040 50 0 1 {name=l187 lab=vrefn}
C {vsource.sym} 960 160 0 0 {name=Vxd0 value=0.8}
C {lab_pin.sym} 960 130 0 1 {name=l188 lab=xd0}
C {gnd.sym} 960 190 0 0 {name=l189 lab=0}
C {vsource.sym} 1080 160 0 0 {name=Vyd0 value=0.8}
C {lab_pin.sym} 1080 130 0 1 {name=l190 lab=yd0}
C {gnd.sym} 1080 190 0 0 {name=l191 lab=0}
C {lpscdac_s2.sym} 960 420 0 0 {name=xd1}
C {lab_pin.sym} 880 370 0 0 {name=l192 lab=phi2}
C {lab_pin.sym} 880 390 0 0 {name=l193 lab=phi2b}
C {lab_pin.sym} 880 410 0 0 {name=l194 lab=phi1}
C {lab_pin.sym} 1040 370 0 1 {name=l195 lab=xd1}
C {lab_pin.sym} 1040 390 0 1 {name=l196 lab=yd1}
C {lab_pin.sym} 1040 410 0 1 {name=l197 lab=0}
C {lab_pin.sym} 1040 430 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 1040 450 0 1 {name=l199 lab=vrefp}
C {lab_pin.sym} 1040 470 0 1 {name=l200 lab=vrefn}
C {vsource.sym} 960 580 0 0 {name=Vxd1 value=0.801}
C {lab_pin.sym} 960 550 0 1 {name=l201 lab=xd1}
C {gnd.sym} 960 610 0 0 {name=l202 lab=0}
C {vsource.sym} 1080 580 0 0 {name=Vyd1 value=0.8}
C {lab_pin.sym} 1080 550 0 1 {name=l203 lab=yd1}
C {gnd.sym} 1080 610 0 0 {name=l204 lab=0}
C {lpscdac_s2.sym} 1280 0 0 0 {name=xe0}
C {lab_pin.sym} 1200 -50 0 0 {name=l205 lab=phi2}
C {lab_pin.sym} 1200 -30 0 0 {name=l206 lab=phi2b}
C {lab_pin.sym} 1200 -10 0 0 {name=l207 lab=phi1}
C {lab_pin.sym} 1360 -50 0 1 {name=l208 lab=xe0}
C {lab_pin.sym} 1360 -30 0 1 {name=l209 lab=ye0}
C {lab_pin.sym} 1360 -10 0 1 {name=l210 lab=0}
C {lab_pin.sym} 1360 10 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1360 30 0 1 {name=l212 lab=vrefp}
C {lab_pin.sym} 1360 50 0 1 {name=l213 lab=vrefn}
C {vsource.sym} 1280 160 0 0 {name=Vxe0 value=0.9}
C {lab_pin.sym} 1280 130 0 1 {name=l214 lab=xe0}
C {gnd.sym} 1280 190 0 0 {name=l215 lab=0}
C {vsource.sym} 1400 160 0 0 {name=Vye0 value=0.9}
C {lab_pin.sym} 1400 130 0 1 {name=l216 lab=ye0}
C {gnd.sym} 1400 190 0 0 {name=l217 lab=0}
C {lpscdac_s2.sym} 1280 420 0 0 {name=xe1}
C {lab_pin.sym} 1200 370 0 0 {name=l218 lab=phi2}
C {lab_pin.sym} 1200 390 0 0 {name=l219 lab=phi2b}
C {lab_pin.sym} 1200 410 0 0 {name=l220 lab=phi1}
C {lab_pin.sym} 1360 370 0 1 {name=l221 lab=xe1}
C {lab_pin.sym} 1360 390 0 1 {name=l222 lab=ye1}
C {lab_pin.sym} 1360 410 0 1 {name=l223 lab=0}
C {lab_pin.sym} 1360 430 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 1360 450 0 1 {name=l225 lab=vrefp}
C {lab_pin.sym} 1360 470 0 1 {name=l226 lab=vrefn}
C {vsource.sym} 1280 580 0 0 {name=Vxe1 value=0.901}
C {lab_pin.sym} 1280 550 0 1 {name=l227 lab=xe1}
C {gnd.sym} 1280 610 0 0 {name=l228 lab=0}
C {vsource.sym} 1400 580 0 0 {name=Vye1 value=0.9}
C {lab_pin.sym} 1400 550 0 1 {name=l229 lab=ye1}
C {gnd.sym} 1400 610 0 0 {name=l230 lab=0}
C {code_shown.sym} -720 880 0 0 {name=control only_toplevel=true value="
* the 1 mV difference needs a tight tolerance; the clamp sets G in the first
* gap, so the second phase 2 is already at its steady level. The currents are
* averaged over the last 40 % of phase 2, as a single sample moves with the
* time step by more than row 6 can take.
.param tstep=2n
.options reltol=1e-5
.tran \{tstep\} \{2/fclk\} 0 \{tstep\}
.control
run
let period = v(per)[0]
let from = 1.5 * period + 0.5 * (0.5 * period - 1.4n)
let t = 1.5 * period + 0.9 * (0.5 * period - 1.4n)
foreach level a b c d e
  meas tran i0 avg i(vy\{$level\}0) from=$&from to=$&t
  meas tran i1 avg i(vy\{$level\}1) from=$&from to=$&t
  let r\{$level\} = 1m / abs(i1 - i0)
end
meas tran g find v(xb1.g) at=$&t
let ratio = rb / ra
echo ron_ratio = $&ratio
echo ron_0v_ohm = $&ra
echo ron_1v2_ohm = $&rb
echo ron_0v6_ohm = $&rc
echo ron_0v8_ohm = $&rd
echo ron_0v9_ohm = $&re
echo g_on_v = $&g
* the clamp turns off before Cb pushes G down, and on before P rises again
meas tran off trig v(xb1.k) val=0.6 rise=2 targ v(xb1.p) val=0.9 fall=2
meas tran on trig v(xb1.k) val=0.6 fall=1 targ v(xb1.p) val=0.9 rise=1
let offlead = off * 1e9
let onlead = on * 1e9
echo clamp_off_lead_ns = $&offlead
echo clamp_on_lead_ns = $&onlead
.endc
"}
