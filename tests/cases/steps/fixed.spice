* steps case: tstep is set but the transient keeps its own step
.param tstep=0.1n k=0
vf f 0 5
x1 f 0 steps_cell
.tran 0.1n 1n
.control
run
let g = v(f)[0]
echo gain = $&g
.endc
.end
