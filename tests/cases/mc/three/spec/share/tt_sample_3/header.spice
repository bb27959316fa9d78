* tt sample 3
.param MC_MM_SWITCH=1
.option seed=3 
.temp 27
