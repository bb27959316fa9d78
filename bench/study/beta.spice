* beta of one half with ideal Cs, C_lp,fb, R and S1 after runs of 0s and of
* 1s at VCM 0.6 V; copy b takes the other bit in the fifth period, and the
* difference of FB 15 ns after the PHI2 edge is carried back to the edge with
* R (C_lp,fb + Cs)
.options reltol=1e-5
.include clocks.spice
.model s1 sw vt=0.9 vh=0.01 ron=200 roff=1e12
vcm vcm 0 0.6

xs0a x0a y0a phi1 phi2 phi2b vdd 0 vrefp vrefn s2
xs0b x0b y0b phi1 phi2 phi2b vdd 0 vrefp vrefn s2
xs1a x1a y1a phi1 phi2 phi2b vdd 0 vrefp vrefn s2
xs1b x1b y1b phi1 phi2 phi2b vdd 0 vrefp vrefn s2
cs0a x0a 0 1p
cs0b x0b 0 1p
cs1a x1a 0 1p
cs1b x1b 0 1p
clp0a y0a 0 10p
clp0b y0b 0 10p
clp1a y1a 0 10p
clp1b y1b 0 10p
r0a y0a vcm 121.4k
r0b y0b vcm 121.4k
r1a y1a vcm 121.4k
r1b y1b vcm 121.4k
s0a d0a x0a phi1 0 s1
s0b d0b x0b phi1 0 s1
s1a d1a x1a phi1 0 s1
s1b d1b x1b phi1 0 s1
vd0a d0a 0 0
vd0b d0b 0 pwl(0 0 {4*per} 0 {4*per+0.1n} 1.2 {5*per-0.2n} 1.2 {5*per} 0)
vd1a d1a 0 1.2
vd1b d1b 0 pwl(0 1.2 {4*per} 1.2 {4*per+0.1n} 0 {5*per-0.2n} 0 {5*per} 1.2)
* steady levels of FB for the two runs at VCM 0.6 V
.ic v(y0a)=0.3143 v(y0b)=0.3143 v(x0a)=0.3143 v(x0b)=0.3143
.ic v(y1a)=0.8857 v(y1b)=0.8857 v(x1a)=0.8857 v(x1b)=0.8857

.tran 0.1n {5*per}
.control
run
let period = 1 / 8.2404e6
let edge = 4.5 * period
let before = edge - 0.05n
let after = edge + 15.2n
foreach run 0 1
  meas tran xa find v(x{$run}a) at=$&before
  meas tran xb find v(x{$run}b) at=$&before
  meas tran ya find v(y{$run}a) at=$&after
  meas tran yb find v(y{$run}b) at=$&after
  let beta{$run} = abs(yb - ya) / abs(xb - xa) * exp(15n / (121.4k * 11p))
end
echo beta_zeros = $&beta0
echo beta_ones = $&beta1
.endc
