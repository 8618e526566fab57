* an inverter whose PMOS has no finger, which ngspice refuses at the operating point
.subckt stress_broken_inverter A KAPWR VGND VNB VPB VPWR Y
X0 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u nf=0
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
