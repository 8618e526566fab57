* included by section ff only
.subckt pfet_outside d g s b
.model poutside_model.1 pmos
+ level = 54 epsrox = 3.9 toxe = 4.23E-9
.ends pfet_outside
