* steps case: the run at 0.2n and above stops on an error
.param tstep=0.1n k=0
.param bad={tstep > 0.15n ? 1/(k-k) : 1}
vf f 0 {5 * bad}
x1 f 0 steps_cell
.tran {tstep} 1n 0 {tstep}
.control
run
let g = v(f)[0]
echo gain = $&g
.endc
.end
