* stand-in for lpscdac_s2_attempt1 whose resistance falls with the common mode
.subckt lpscdac_s2_attempt1 X Y EN ENB VSS NWELL
Bgate X Y I = V(X, Y) / (319.9 - 100 * V(Y))
.ends
