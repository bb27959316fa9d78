* stand-in for lpscdac_s2 that conducts 400 - 100 V ohm while EN is high, and
* whose G is pushed from VREFP by 2.5 pF from ENB against 0.1 pF to VSS; the
* clamp holds G at VREFP only while RST is high, so G falls by 1.8 x 2.5 / 2.6 V
.subckt lpscdac_s2 X Y EN ENB RST VSS VDD VREFP VREFN
Bgate X Y I = V(X, Y) / (400 - 100 * V(Y)) * u(V(EN) - 0.9)
Cb G ENB 2.5p
Cg G VSS 0.1p
Sclamp VREFP G RST VSS clamp
.model clamp sw vt=0.9 vh=0.01 ron=100 roff=1e12
.ends
