* vr_sh__inv_1: static inverter, 1.8 V, template hd1.
* Written as the schematic (not extracted from layout).
* The acknowledge inverter of the NCL blocks, and the cell of the 1.8 V
* inverter study ("Chapter 5: Measuring characteristics").
* Sizes as vr_sh__th22_1: N 0.42 um, P 0.94 um, L 0.15 um.
.SUBCKT vr_sh__inv_1 A VGND VNB VPB VPWR Z
MNO Z A VGND VNB nfet_01v8 w=0.42 l=0.15
MPO Z A VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
.ENDS vr_sh__inv_1
