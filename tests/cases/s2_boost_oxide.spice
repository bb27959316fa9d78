* stand-in for lpscdac_s2 with one kit pfet whose gate sits at -0.5 V, so its
* largest oxide voltage is 1.7 V, to VREFP on its well and to X at 1.2 V
.subckt lpscdac_s2 X Y EN ENB RST VSS VDD VREFP VREFN
Xp X G Y VREFP sky130_fd_pr__pfet_01v8 w=1 l=0.15
Vgate Gs VSS -0.5
Rgate Gs G 1
.ends
