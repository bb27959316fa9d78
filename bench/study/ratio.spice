* row 6: 1 mV across S2 at five levels, sampled late in phase 2 of the second period
.options reltol=1e-5
.include clocks.spice

xa0 xa0 ya0 phi1 phi2 phi2b vdd 0 vrefp vrefn s2
xa1 xa1 ya1 phi1 phi2 phi2b vdd 0 vrefp vrefn s2
xb0 xb0 yb0 phi1 phi2 phi2b vdd 0 vrefp vrefn s2
xb1 xb1 yb1 phi1 phi2 phi2b vdd 0 vrefp vrefn s2
xc0 xc0 yc0 phi1 phi2 phi2b vdd 0 vrefp vrefn s2
xc1 xc1 yc1 phi1 phi2 phi2b vdd 0 vrefp vrefn s2
xd0 xd0 yd0 phi1 phi2 phi2b vdd 0 vrefp vrefn s2
xd1 xd1 yd1 phi1 phi2 phi2b vdd 0 vrefp vrefn s2
xe0 xe0 ye0 phi1 phi2 phi2b vdd 0 vrefp vrefn s2
xe1 xe1 ye1 phi1 phi2 phi2b vdd 0 vrefp vrefn s2
vxa0 xa0 0 0
vxa1 xa1 0 1m
vya0 ya0 0 0
vya1 ya1 0 0
vxb0 xb0 0 1.199
vxb1 xb1 0 1.2
vyb0 yb0 0 1.199
vyb1 yb1 0 1.199
vxc0 xc0 0 0.6
vxc1 xc1 0 0.601
vyc0 yc0 0 0.6
vyc1 yc1 0 0.6
vxd0 xd0 0 0.8
vxd1 xd1 0 0.801
vyd0 yd0 0 0.8
vyd1 yd1 0 0.8
vxe0 xe0 0 0.9
vxe1 xe1 0 0.901
vye0 ye0 0 0.9
vye1 ye1 0 0.9

.tran 0.1n {2*per}
.control
run
let t = 1.5 / 8.2404e6 + 0.9 * (0.5 / 8.2404e6 - 1.4n)
foreach level a b c d e
  meas tran i0 find i(vy{$level}0) at=$&t
  meas tran i1 find i(vy{$level}1) at=$&t
  let r{$level} = 1m / abs(i1 - i0)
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
.endc
