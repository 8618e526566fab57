* entry file of the oxide tests
.lib tt
.param corner_factor=1
.include "parameters/tt.spice"
.include models/bins.spice
.endl tt

.lib ff
.include 'models/outside.spice'
.endl ff

.lib broken
.include models/absent.spice
.endl broken

.lib loop
.include models/loop.spice
.endl loop

.lib unended
.include models/unended.spice
.endl unended

.subckt pfet_outside d g s b
.model poutside_model.1 pmos
+ epsrox = 3.9 toxe = 4.23E-9
.ends pfet_outside

.lib open
.include models/bins.spice
