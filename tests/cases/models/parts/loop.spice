.param corner_factor=1
.include loop.spice
