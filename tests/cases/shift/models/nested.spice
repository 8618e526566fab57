* reached from parameters/tt.spice by a path relative to that file
.subckt pfet_nested d g s b
.model pnested_model.1 pmos
+ level = 54 epsrox = 3.9 toxe = 4.1E-9
.ends pfet_nested
