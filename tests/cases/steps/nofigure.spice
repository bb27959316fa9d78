* steps case: no figure is printed
.param tstep=0.1n k=0
.param fig={5}
vf f 0 {fig}
x1 f 0 steps_cell
.tran {tstep} 1n 0 {tstep}
.control
run
let g = v(f)[0]
.endc
.end
