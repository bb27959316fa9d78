case 1: reference selector sense, planned gates on d against gates on db
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param ts=121.35n

vvrefp vrefp 0 1.2
vvrefn vrefn 0 0
vvcm vcm 0 0.45
vd d 0 1.8
vdb db 0 0
vphi1 phi1 0 pulse(0 1.8 0.5n 0.2n 0.2n 59.475n {ts})
vphi2 phi2 0 pulse(0 1.8 61.175n 0.2n 0.2n 59.475n {ts})
.model switch sw vt=0.9 vh=0 ron=1 roff=1e12

* selector as planned
xp1 sel1 d vrefp vrefp sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn1 sel1 d vrefn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
s11 sel1 x1 phi1 0 switch
cs1 x1 0 1p
s21 x1 fb1 phi2 0 switch
clp1 fb1 0 10p
r1 fb1 vcm 121.4k

* proposed fix, same half with gates on db
xp2 sel2 db vrefp vrefp sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn2 sel2 db vrefn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
s12 sel2 x2 phi1 0 switch
cs2 x2 0 1p
s22 x2 fb2 phi2 0 switch
clp2 fb2 0 10p
r2 fb2 vcm 121.4k

.ic v(fb1)=0.45 v(fb2)=0.45 v(x1)=0.45 v(x2)=0.45

.control
tran 0.05n 364.05n 0 0.05n uic
meas tran x1_end find v(x1) at=60n
meas tran x2_end find v(x2) at=60n
meas tran fb1_end find v(fb1) at=121.3n
meas tran fb2_end find v(fb2) at=121.3n
meas tran fb1_third find v(fb1) at=364n
meas tran fb2_third find v(fb2) at=364n
let step1 = fb1_end - 0.45
let step2 = fb2_end - 0.45
let sign1 = step1 / abs(step1)
let sign2 = step2 / abs(step2)
let after1 = fb1_third - 0.45
let after2 = fb2_third - 0.45
echo v_x_end_phi1_planned = $&x1_end
echo fb_step_planned = $&step1
echo fb_sign_planned = $&sign1
echo fb_change_3_periods_planned = $&after1
echo v_x_end_phi1_fixed = $&x2_end
echo fb_step_fixed = $&step2
echo fb_sign_fixed = $&sign2
echo fb_change_3_periods_fixed = $&after2
.endc
.end
