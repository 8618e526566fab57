* A model file of two sections, each with includes taken from the folder of the file that names them

.lib tt
.param corner_factor=1
.include parts/params_tt.spice
.include "parts/devices.spice"
.option scale=1.0u
.endl tt

.lib ss
.param corner_factor=2
.include parts/params_ss.spice
.include 'parts/devices.spice'
.endl ss
