* vr_dh__tap_1: well tap of template dh1. The substrate is tied to VGND and
* the n well to VPWR inside the cell; neither appears as a pin (as in the
* kit's tap cells).
.SUBCKT vr_dh__tap_1 VGND VPWR
.ENDS vr_dh__tap_1
