* stand-in for lpscdac_s2 that passes 1 nA plus 1 nA per volt on X while EN is low
.subckt lpscdac_s2 X Y EN ENB RST VSS VDD VREFP VREFN
Bleak X Y I = 1n * (1 + V(X)) * u(0.9 - V(EN))
.ends
