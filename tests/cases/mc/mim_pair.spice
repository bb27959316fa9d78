* two mim units and one across reset, under the kit's mismatch model
.param MC_MM_SWITCH=@SWITCH@
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @MODELS@/parameters_fet_tt.spice
.include @MODELS@/parameters_res_nom.spice
.include @MODELS@/parameters_cap_nom.spice
.include @MODELS@/models_global.spice
.include @MODELS@/models_capacitors.spice
.option seed=@SEED@

* capacitance from the current at 1 MHz and 1 V
vin in 0 dc 0 ac 1
vone in one dc 0
vtwo in two dc 0
xone one 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xtwo two 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set numdgt = 12
ac lin 1 1e6 1e6
let first = mag(i(vone)) / (2 * pi * 1e6)
let second = mag(i(vtwo)) / (2 * pi * 1e6)
print first second
reset
ac lin 1 1e6 1e6
let again = mag(i(vone)) / (2 * pi * 1e6)
print again
.endc
.end
