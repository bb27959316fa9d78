* steps case: lead under a lone limit of 0 and level under a lone limit of 2
.param tstep=0.1n k=0
.param lead={tstep < 0.075n ? 5 : tstep < 0.15n ? 5.0049 : tstep < 0.35n ? 5.0051 : 5.0049}
.param level={tstep < 0.075n ? 1 : tstep < 0.35n ? 1.0019 : 1.0021}
vlead a 0 {lead}
vlevel b 0 {level}
x1 a 0 steps_cell
x2 b 0 steps_cell
.tran {tstep} 1n 0 {tstep}
.control
run
let a = v(a)[0]
let b = v(b)[0]
echo lead = $&a
echo level = $&b
.endc
.end
