.SUBCKT vr_sh__x_1 A Y VGND VNB VPB VPWR
MN1 Y A VGND VNB nfet_01v8 w=0.42 W=0.5
.ENDS vr_sh__x_1
