case 2: row 5 settling fit against the true miss, s2 of 36 kohm
.param ts=121.35n

vsel sel 0 1.2
vvcm vcm 0 0.45
vphi1 phi1 0 pulse(0 1.8 0.5n 0.2n 0.2n 59.475n {ts})
vphi2 phi2 0 pulse(0 1.8 61.175n 0.2n 0.2n 59.475n {ts})
.model switch sw vt=0.9 vh=0 ron=1 roff=1e12
.model slow sw vt=0.9 vh=0 ron=36k roff=1e12

* s2 of 36 kohm
s1s sel xs phi1 0 switch
css xs 0 1p
s2s xs fbs phi2 0 slow
clps fbs 0 10p
rs fbs vcm 121.4k

* same history, ideal s2 in the last phase 2 only
vphi2last phi2last 0 pulse(0 1.8 {40 * ts + 61.175n} 0.2n 0.2n 59.475n 1)
s1c sel xc phi1 0 switch
csc xc 0 1p
s2c xc fbc phi2 0 slow
s3c xc fbc phi2last 0 switch
clpc fbc 0 10p
rc fbc vcm 121.4k

* ideal s2 in every period
s1i sel xi phi1 0 switch
csi xi 0 1p
s2i xi fbi phi2 0 switch
clpi fbi 0 10p
ri fbi vcm 121.4k

.ic v(fbs)=0.8 v(xs)=0.8 v(fbc)=0.8 v(xc)=0.8 v(fbi)=0.8 v(xi)=0.8

.control
tran 0.05n 4975.35n 0 0.05n uic
linearize v(fbs) v(xs) v(fbc) v(fbi)
let edge = 40 * 121.35n + 61.275n
let t12 = edge + 12.1n
meas tran fbs_12 find v(fbs) at=t12
meas tran fbc_12 find v(fbc) at=t12
meas tran fbi_12 find v(fbi) at=t12
meas tran xs_12 find v(xs) at=t12
meas tran fbs_0 find v(fbs) at=edge-0.6n
meas tran xs_0 find v(xs) at=edge-0.6n
meas tran fbc_1 find v(fbc) at=edge+0.6n
meas tran fbi_0 find v(fbi) at=edge-0.6n
meas tran fbi_1 find v(fbi) at=edge+0.6n
let step = abs(fbc_1 - fbs_0)
let true_err = 100 * abs(fbs_12 - fbc_12) / step
let true_err_ideal_run = 100 * abs(fbs_12 - fbi_12) / abs(fbi_1 - fbi_0)

* fit of ln(v - vcm) on a straight line, 30 ns to 59 ns after the edge
let t = time - edge
let w = (t ge 30n) * (t le 59n)
let y = ln(abs(v(fbs) - 0.45) + 1e-9)
let n = mean(w)
let mt = mean(w * t) / n
let my = mean(w * y) / n
let slope = (mean(w * t * y) / n - mt * my) / (mean(w * t * t) / n - mt * mt)
let fit_12 = 0.45 + exp(my + slope * (12.1n - mt))
let fit_err = 100 * abs(fit_12 - fbs_12) / step
let tau_fit = -1 / slope
let xfb_err = 100 * abs(xs_12 - fbs_12) / abs(xs_0 - fbs_0)

echo step_v = $&step
echo true_err_pct = $&true_err
echo true_err_ideal_run_pct = $&true_err_ideal_run
echo fit_err_pct = $&fit_err
echo fit_tau_s = $&tau_fit
echo xfb_err_pct = $&xfb_err
.endc
.end
