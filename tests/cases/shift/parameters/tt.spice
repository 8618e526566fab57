* parameters of the tt section
.param sw_vth0_pfet_nested = 0
.include ../models/nested.spice
