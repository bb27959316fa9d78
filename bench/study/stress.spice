* oxide and junction voltages of S2 and its driver in one half with ideal
* Cs, C_lp,fb, R and S1 at VCM 0.6 V: FB from the top of its range with
* 0 0 0 1 1 1, FB from the bottom with 1 1 1 0 0 0, and a restart after a
* clock stopped in phase 2 with G at VREFP; waveforms go to oxide.raw
.options reltol=1e-4
.include clocks.spice
.model s1 sw vt=0.9 vh=0.01 ron=200 roff=1e12
vcm vcm 0 0.6

xst xt yt phi1 phi2 phi2b vdd 0 vrefp vrefn s2
cst xt 0 1p
clpt yt 0 10p
rt yt vcm 121.4k
s1t dt xt phi1 0 s1
vdt dt 0 pwl(0 0 {3*per} 0 {3*per+0.1n} 1.2)

xsb xb yb phi1 phi2 phi2b vdd 0 vrefp vrefn s2
csb xb 0 1p
clpb yb 0 10p
rb yb vcm 121.4k
s1b db xb phi1 0 s1
vdb db 0 pwl(0 1.2 {3*per} 1.2 {3*per+0.1n} 0)

* restart: PHI2 held high until 20 ns, then the clock runs from phase 1 at 21.2 ns
vphi1r phi1r 0 pulse(0 1.8 21.2n 0.2n 0.2n {width} {per})
vphi2r phi2r held2 pulse(0 1.8 {21.2n+per/2} 0.2n 0.2n {width} {per})
vheld2 held2 0 pwl(0 1.8 20n 1.8 20.2n 0)
vphi2br phi2br heldb pulse(1.8 0 {21.2n+per/2} 0.2n 0.2n {width} {per})
vheldb heldb 0 pwl(0 -1.8 20n -1.8 20.2n 0)
xsr xr yr phi1r phi2r phi2br vdd 0 vrefp vrefn s2
csr xr 0 1p
clpr yr 0 10p
rr yr vcm 121.4k
s1r dr xr phi1r 0 s1
vdr dr 0 pulse(0 1.2 0 0.1n 0.1n {per-0.2n} {2*per})

.ic v(yt)=0.9 v(xt)=0.9 v(yb)=0.15 v(xb)=0.15 v(yr)=0.6 v(xr)=0.6 v(xsr.g)=1.2

.tran 0.05n {6*per}
.control
run
write oxide.raw
.endc
