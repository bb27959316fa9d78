* three-level gate of the plan: G clamped to VREFP in the gaps, pushed up by
* cu from PHI1 in phase 1 and down by cb from PHI2B in phase 2
.subckt s2 x y phi1 phi2 phi2b vdd vss vrefp vrefn

* the gate, sized as the plan's probe
xn1 x phi2 y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 y phi2 x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 x g y vrefp sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.668 as=1.668 pd=12.08 ps=12.08
xp2 y g x vrefp sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.668 as=1.668 pd=12.08 ps=12.08
xp3 x g y vrefp sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.668 as=1.668 pd=12.08 ps=12.08
xp4 y g x vrefp sky130_fd_pr__pfet_01v8_lvt w=5.75 l=0.35 ad=1.668 as=1.668 pd=12.08 ps=12.08

* clamp gate k: VDD in phase 1, 0 in the gaps, VREFP in phase 2, so that the
* clamp is off while G sits above VREFP and while it sits below
xpi phi1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni phi1b phi1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkv k phi1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkr k phi2b vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn1 k phi1b kn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkn2 kn phi2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc1 g k vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc2 vrefp k g vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc3 g k vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc4 vrefp k g vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cb driver from PHI2B and cu driver from PHI1
xpa pn phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna pn phi2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb p pn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb p pn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpu u phi1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu u phi1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb1 g p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcb2 g p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 0.76 pF for a 0.4 V push in phase 1
xcu g u sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
.ends
