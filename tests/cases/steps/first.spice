* steps case: 0.2n past the tolerance at the first corner only
.param tstep=0.1n k=0
.param fig={tstep < 0.075n ? 5 : tstep < 0.15n ? 5.005 : tstep < 0.35n ? (k < 0.5 ? 5.0101 : 5.005) : 5.02}
vf f 0 {fig}
x1 f 0 steps_cell
.tran {tstep} 1n 0 {tstep}
.control
run
let g = v(f)[0]
echo gain = $&g
.endc
.end
