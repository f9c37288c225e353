.SUBCKT vr_sh__x_1 A Y VGND VNB VPB VPWR
.param wn=0.42
.ENDS vr_sh__x_1
