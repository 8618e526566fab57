* An inverter and a buffer written in the kit's CDL style for the converter's tests

.SUBCKT test_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MI1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
+ topography=normal area=0.063 perim=1.14
MI2 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265 sb=0.265
+ sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS

.SUBCKT test_buf A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MI1 n1 A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MI2 n1 A VPWR VPB pfet_01v8_hvt m=1 w=0.64 l=0.15 mult=1
MI3 X n1 VGND VNB nfet_01v8 m=4 w=0.65 l=0.15 mult=1
MI4 X n1 VPWR VPB pfet_01v8_hvt m=4 w=1.0 l=0.15 mult=1
.ENDS test_buf
