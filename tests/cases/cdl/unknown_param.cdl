.SUBCKT vr_sh__x_1 A Y VGND VNB VPB VPWR
MN1 Y A VGND VNB nfet_01v8 w=0.42 l=0.15
MN2 Y A VGND VNB nfet_01v8 w=0.42 m=2
.ENDS vr_sh__x_1
