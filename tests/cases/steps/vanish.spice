* steps case: the figure is not printed at 0.2n and above
.param tstep=0.1n k=0
vf f 0 {tstep < 0.075n ? 5 : 5.0099}
vs s 0 {tstep * 1e9}
x1 f 0 steps_cell
.tran {tstep} 1n 0 {tstep}
.control
run
let g = v(f)[0]
let s = v(s)[0]
echo step_ns = $&s
if s < 0.15
  echo gain = $&g
end
.endc
.end
