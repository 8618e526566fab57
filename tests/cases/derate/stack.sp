* A made-up cell for the derate check's tests: an inverter on A drives the lower devices of a two-high PMOS
* stack whose upper devices take SLEEP, so X = A & !SLEEP, as an isolation buffer has it. XP3's channel ends on
* the inner net, off the output's path.
.subckt stack A SLEEP VGND VNB VPB VPWR X
XP1 mid SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 X inner mid VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3 inner A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 X SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 X inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 inner A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
