* stand-in for lpscdac_s2: 2.53 pF of MIM and 5 fF of wiring from P to G,
* one gate of 10 x 0.5 um, one p+ drain of 1 um2 and 4 um and 10 fF of wiring on G
.subckt lpscdac_s2 X Y EN ENB RST VSS VDD VREFP VREFN
X0 G P sky130_fd_pr__cap_mim_m3_1 l=25 w=25 m=2
X1 X G M VREFP sky130_fd_pr__pfet_01v8_lvt ad=2 pd=5 as=2 ps=5 w=10 l=0.5
X2 G K VREFP VREFP sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15
X3 P PN VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15
R0 G G__1 10
C0 G__1 VSS 1e-14
C1 P G 5f
C2 X Y 1e-15
.ends lpscdac_s2
