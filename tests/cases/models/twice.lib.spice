* section tt is given twice
.lib tt
.param corner_factor=1
.endl tt
.lib tt
.param corner_factor=2
.endl tt
