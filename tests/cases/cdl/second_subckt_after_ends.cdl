.SUBCKT vr_sh__x_1 A Y VGND VNB VPB VPWR
.ENDS vr_sh__x_1
.SUBCKT vr_sh__y_1 A Y
.ENDS vr_sh__y_1
