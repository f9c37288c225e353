.SUBCKT vr_sh__x_1 A Y VGND VNB VPB VPWR
MN1 Y A VGND VNB nfet_01v8 w=0 l=0.15
.ENDS vr_sh__x_1
