* section tt is closed by the end of another section
.lib tt
.param corner_factor=1
.endl ss
