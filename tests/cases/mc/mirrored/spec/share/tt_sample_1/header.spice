* tt sample 1
.param MC_MM_SWITCH=1
.option seed=1 
.temp 27
