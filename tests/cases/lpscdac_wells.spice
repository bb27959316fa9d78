* stand-in for lpscdac as lpscdac_ideal.spice, with the junctions of a
* T-switch on FB and X in each half: lvt pfets in an n-well on VREFP with their
* gates at VREFP, nfets with their gates at VSS, and the midpoint reset on PHI1
.subckt lpscdac VDD VSS VREFP VREFN D DB PHI1 PHI1B PHI2 PHI2B TRIM[0] TRIM[1] TRIM[2] TRIM[3] OUTP OUTN
.model ideal sw vt=0.9 vh=0.01 ron=200 roff=1e12
Sselhp SP VREFP D VSS ideal
Ssellp SP VREFN DB VSS ideal
S1p SP XP PHI1 VSS ideal
Csp XP VSS 1p
S2p XP FBP PHI2 VSS ideal
Clpp FBP VSS 10p
Rp FBP OUTP 121.4k
Xyp FBP VREFP MP VREFP sky130_fd_pr__pfet_01v8_lvt w=13.8 l=0.5 ad=4 as=4 pd=28.2 ps=28.2
Xxp XP VREFP MP VREFP sky130_fd_pr__pfet_01v8_lvt w=9.2 l=0.35 ad=2.67 as=2.67 pd=19 ps=19
Xnyp MP VSS FBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnxp XP VSS MP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrp VREFN PHI1 MP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Sselhn SN VREFP DB VSS ideal
Sselln SN VREFN D VSS ideal
S1n SN XN PHI1 VSS ideal
Csn XN VSS 1p
S2n XN FBN PHI2 VSS ideal
Clpn FBN VSS 10p
Rn FBN OUTN 121.4k
Xyn FBN VREFP MN VREFP sky130_fd_pr__pfet_01v8_lvt w=13.8 l=0.5 ad=4 as=4 pd=28.2 ps=28.2
Xxn XN VREFP MN VREFP sky130_fd_pr__pfet_01v8_lvt w=9.2 l=0.35 ad=2.67 as=2.67 pd=19 ps=19
Xnyn MN VSS FBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnxn XN VSS MN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrn VREFN PHI1 MN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
