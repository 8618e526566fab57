* An inverter whose second device has a parameter without a value

.SUBCKT test_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MI1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MI2 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0
+ l= mult=1
.ENDS
