* section tt holds a control block
.lib tt
.param corner_factor=1
.control
run
.endc
.endl tt
