.SUBCKT vr_sh__x_1 A Y VGND VNB VPB VPWR
.ENDS vr_sh__x_1 extra
