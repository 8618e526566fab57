* an inverter made of ideal elements, whose output resistance follows a node that settles through leakage
.subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A KAPWR VGND VNB VPB VPWR Y
* input charge
cin a vgnd 2f
* slow node: follows A through 1 Gohm and 1 pF, a time constant of 1 ms
rslow a m 1e9
cslow m vgnd 1p
* output: the inverted input through 2 kohm at m = 0 and 5.6 kohm at m = 1.8 V
bx x vgnd v = v(kapwr) - v(a)
bout x y i = (v(x) - v(y)) / (2e3 * (1 + v(m)))
.ends
