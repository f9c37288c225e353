* ports
.SUBCKT vr_sh__x_1 A Y VGND
+ VNB VPB y
.ENDS vr_sh__x_1
