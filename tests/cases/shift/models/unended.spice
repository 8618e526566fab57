* a subcircuit with no .ends
.subckt pfet_unended d g s b
.model punended_model.1 pmos
+ level = 54 epsrox = 3.9 toxe = 4.23E-9
