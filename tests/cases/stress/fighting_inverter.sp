* an inverter whose NMOS gate is tied to KAPWR, so its output sits between the rails while A is low
.subckt stress_fighting_inverter A KAPWR VGND VNB VPB VPWR Y
X0 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y KAPWR VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
