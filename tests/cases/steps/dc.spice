* steps case: an operating point and no transient
.param tstep=0.1n k=0
vf f 0 5
x1 f 0 steps_cell
.control
op
let g = v(f)
echo gain = $&g
.endc
.end
