.SUBCKT vr_sh__x_1 A Y/2
.ENDS vr_sh__x_1
