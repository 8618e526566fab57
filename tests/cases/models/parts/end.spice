.param corner_factor=1
.end
