* section tt never ends
.lib tt
.param corner_factor=1
