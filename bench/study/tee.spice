* T-switch: X half with the lvt pfet at L 0.35, Y half at L 0.5
.subckt s2 x y phi1 phi2 phi2b vdd vss vrefp vrefn

* x half
xnx x phi2 m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpx1 x g m vrefp sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.35 ad=0.899 as=0.899 pd=6.78 ps=6.78
xpx2 m g x vrefp sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.35 ad=0.899 as=0.899 pd=6.78 ps=6.78
xpx3 x g m vrefp sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.35 ad=0.899 as=0.899 pd=6.78 ps=6.78
xpx4 m g x vrefp sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.35 ad=0.899 as=0.899 pd=6.78 ps=6.78

* y half
xny m phi2 y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpy1 y g m vrefp sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.5 ad=0.899 as=0.899 pd=6.78 ps=6.78
xpy2 m g y vrefp sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.5 ad=0.899 as=0.899 pd=6.78 ps=6.78
xpy3 y g m vrefp sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.5 ad=0.899 as=0.899 pd=6.78 ps=6.78
xpy4 m g y vrefp sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.5 ad=0.899 as=0.899 pd=6.78 ps=6.78
xpy5 y g m vrefp sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.5 ad=0.899 as=0.899 pd=6.78 ps=6.78
xpy6 m g y vrefp sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.5 ad=0.899 as=0.899 pd=6.78 ps=6.78

* midpoint reset in phase 1
xnm m phi1 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver: clamp to vrefp outside phase 2, cb pushed down by phi2b
xpc1 g k vrefp vrefp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc2 vrefp k g vrefp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc3 g k vrefp vrefp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc4 vrefp k g vrefp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpk k phi2b vrefp vrefp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnk1 k phi2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnk2 vss phi2b k vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa pn phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna pn phi2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1 p pn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 vdd pn p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1 p pn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb2 vss pn p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb1 g p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcb2 g p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends
