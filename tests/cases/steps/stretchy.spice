* steps case: gain holds at every step, spread of a stretch row moves 0.02 at 0.2n
.param tstep=0.1n k=0
.param spread={tstep < 0.15n ? 1 : 1.02}
vf f 0 5
vs s 0 {spread}
x1 f 0 steps_cell
.tran {tstep} 1n 0 {tstep}
.control
run
let g = v(f)[0]
let w = v(s)[0]
echo gain = $&g
echo spread = $&w
.endc
.end
