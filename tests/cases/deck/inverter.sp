* an inverter of two level 1 MOS devices with the ports of the kit's cell, for decks that are rendered and read
.subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A KAPWR VGND VNB VPB VPWR Y
mp Y A KAPWR VPB case_pmos w=1u l=0.15u
mn Y A VGND VNB case_nmos w=0.42u l=0.15u
.ends
