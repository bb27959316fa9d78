* cost case: no tstep parameter
vin in 0 1
r1 in 0 1k
.tran 0.1n 1n
.control
run
echo fbp_jump_mv = 5
.endc
.end
