* two phases at fclk with 1 ns gaps and 0.2 ns edges; phase 1 starts at 0
.param fclk=8.2404e6 per={1/fclk} width={per/2-1.4n}
vvdd vdd 0 1.8
vrefp vrefp 0 1.2
vrefn vrefn 0 0
vphi1 phi1 0 pulse(0 1.8 0 0.2n 0.2n {width} {per})
vphi2 phi2 0 pulse(0 1.8 {per/2} 0.2n 0.2n {width} {per})
vphi2b phi2b 0 pulse(1.8 0 {per/2} 0.2n 0.2n {width} {per})
