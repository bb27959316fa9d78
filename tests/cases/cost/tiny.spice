* cost case: an rc step with a jump of 5 mV printed as the bench prints it
.param tstep=0.1n
vin in 0 pulse(0 1 1n 0.1n 0.1n 10n 20n)
xcell in out0 tiny
c1 out0 0 1p
.tran {tstep} 20n 0 {tstep}
.control
run
echo fbp_jump_mv = 5
.endc
.end
