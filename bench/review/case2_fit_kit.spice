case 2: row 5 settling fit against the true miss, kit s2 at ss and -40 c
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param ts=121.35n

vsel sel 0 1.2
vvrefp vrefp 0 1.2
vphi1 phi1 0 pulse(0 1.8 0.5n 0.2n 0.2n 59.475n {ts})
vphi2 phi2 0 pulse(0 1.8 61.175n 0.2n 0.2n 59.475n {ts})
vphi2b phi2b 0 pulse(1.8 0 61.175n 0.2n 0.2n 59.475n {ts})
vphi2last phi2last 0 pulse(0 1.8 {40 * ts + 61.175n} 0.2n 0.2n 59.475n 1)
.model switch sw vt=0.9 vh=0 ron=1 roff=1e12

.subckt half sel x fb vcm phi1 phi2 phi2b phi2last vrefp wn=1 wp=8 nfn=1 nfp=1 adn=0.29 asn=0.29 pdn=2.58 psn=2.58 adp=2.32 asp=2.32 pdp=16.58 psp=16.58 rpar=1e12
s1 sel x phi1 0 switch
cs x 0 1p
xn x phi2 fb 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nfn} ad={adn} as={asn} pd={pdn} ps={psn}
xp x phi2b fb vrefp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nfp} ad={adp} as={asp} pd={pdp} ps={psp}
rlast x xlast {rpar}
slast xlast fb phi2last 0 switch
clp fb 0 10p
r fb vcm 121.4k
.ends

* unit gate, well on vrefp, vcm 0.6
vvcm_unit vcm_unit 0 0.6
xunit sel x_unit fb_unit vcm_unit phi1 phi2 phi2b phi2last vrefp half rpar=1e12
xunitref sel xref_unit fbref_unit vcm_unit phi1 phi2 phi2b phi2last vrefp half rpar=1

* planned gate, well on vrefp, vcm 0.45
vvcm_planned vcm_planned 0 0.45
xplan sel x_planned fb_planned vcm_planned phi1 phi2 phi2b phi2last vrefp half wn=4 wp=36.6 nfn=2 nfp=10 adn=0.58 asn=1.16 pdn=4.58 psn=9.16 adp=5.307 asp=6.368 pdp=39.5 psp=47.4 rpar=1e12
xplanref sel xref_planned fbref_planned vcm_planned phi1 phi2 phi2b phi2last vrefp half wn=4 wp=36.6 nfn=2 nfp=10 adn=0.58 asn=1.16 pdn=4.58 psn=9.16 adp=5.307 asp=6.368 pdp=39.5 psp=47.4 rpar=1

.ic v(fb_unit)=0.9 v(x_unit)=0.9 v(fbref_unit)=0.9 v(xref_unit)=0.9
+ v(fb_planned)=0.82 v(x_planned)=0.82 v(fbref_planned)=0.82 v(xref_planned)=0.82

.control
tran 0.05n 4975.35n 0 0.05n uic
linearize v(fb_unit) v(x_unit) v(fbref_unit) v(fb_planned) v(x_planned) v(fbref_planned) v(vcm_unit) v(vcm_planned)
let edge = 40 * 121.35n + 61.275n
let t12 = edge + 12.1n
let t = time - edge
let w = (t ge 30n) * (t le 59n)
let n = mean(w)
foreach gate unit planned
  let vcm = v(vcm_$gate)[0]
  meas tran fb_12 find v(fb_$gate) at=t12
  meas tran ref_12 find v(fbref_$gate) at=t12
  meas tran x_12 find v(x_$gate) at=t12
  meas tran fb_0 find v(fb_$gate) at=edge-0.6n
  meas tran x_0 find v(x_$gate) at=edge-0.6n
  meas tran ref_1 find v(fbref_$gate) at=edge+0.6n
  let step = abs(ref_1 - fb_0)
  let true_err = 100 * abs(fb_12 - ref_12) / step
  let y = ln(abs(v(fb_$gate) - vcm) + 1e-9)
  let mt = mean(w * t) / n
  let my = mean(w * y) / n
  let slope = (mean(w * t * y) / n - mt * my) / (mean(w * t * t) / n - mt * mt)
  let fit_12 = vcm + exp(my + slope * (12.1n - mt))
  let fit_err = 100 * abs(fit_12 - fb_12) / step
  let xfb_err = 100 * abs(x_12 - fb_12) / abs(x_0 - fb_0)
  echo true_err_pct_$gate = $&true_err
  echo fit_err_pct_$gate = $&fit_err
  echo xfb_err_pct_$gate = $&xfb_err
end
.endc
.end
