* stack: a made-up isolation buffer for the derate check's tests, X = A & !SLEEP
.subckt stack A SLEEP VGND VNB VPB VPWR X
XP1 mid SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 X inner mid VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3 inner A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 X SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 X inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 inner A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
