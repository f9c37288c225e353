.SUBCKT vr_sh__x_1 A Y VGND VNB VPB VPWR
X1 Y A VGND VNB VPB VPWR vr_sh__inv_1
.ENDS vr_sh__x_1
