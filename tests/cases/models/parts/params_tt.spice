* typical parameters
.param vth_shift=0.0
