* S2 held off in phase 1 at both ends of the swing of X, with FB at the ends
* of its range for a VCM of 0.3 to 0.6 V; the current into FB over the second
* half of phase 1 of the second period, as a share of Cs = 1 pF at 1.2 V over
* half a period
.options reltol=1e-5
.include clocks.spice

xh xh yh phi1 phi2 phi2b vdd 0 vrefp vrefn s2
vxh xh 0 1.2
vyh yh 0 0.15
xl xl yl phi1 phi2 phi2b vdd 0 vrefp vrefn s2
vxl xl 0 0
vyl yl 0 0.9

.tran 0.1n {1.5*per}
.control
run
let period = 1 / 8.2404e6
let from = period + 0.25 * period
let to = 1.5 * period - 1.5n
foreach end h l
  meas tran q integ i(vy{$end}) from=$&from to=$&to
  let share = 100 * abs(q) / (to - from) * period / 2 / 1.2p
  echo s2_off_leak_pct = $&share
end
.endc
