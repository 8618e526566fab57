* CDL SUBCIRCUITS WITH CONTINUATIONS

.SUBCKT inv_long A KAPWR VGND $ first line
+ VNB VPB $ bias
*.PININFO A:I KAPWR:I VGND:I VNB:I VPB:I VPWR:I Y:O
+ VPWR Y
MMIN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
+ sa=0.265 sb=0.265
.ENDS inv_long

.subckt inv_params A VGND VPWR Y params: wp=1
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt inv_default A VGND VPWR Y wp=1
.ends
