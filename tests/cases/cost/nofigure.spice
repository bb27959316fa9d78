* cost case: the figure is never printed
.param tstep=0.1n
vin in 0 1
r1 in 0 1k
.tran {tstep} 1n
.control
run
.endc
.end
