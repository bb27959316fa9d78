* stand-in for lpscdac_s2_attempt1 that passes 1 nA plus 1 nA per volt on X while off
.subckt lpscdac_s2_attempt1 X Y EN ENB VSS NWELL
Bleak X Y I = 1n * (1 + V(X))
.ends
