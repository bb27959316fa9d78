* steps case: 0.1n 0.0099 above the figure at 0.05n, 0.2n 0.0101 below
.param tstep=0.1n k=0
.param fig={tstep < 0.075n ? 5 : tstep < 0.15n ? 5.0099 : 4.9899}
vf f 0 {fig}
x1 f 0 steps_cell
.tran {tstep} 1n 0 {tstep}
.control
run
let g = v(f)[0]
echo gain = $&g
.endc
.end
