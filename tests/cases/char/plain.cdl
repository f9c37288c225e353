* case: a P chain folded into two fingers
.SUBCKT plain Z VPWR A VGND B VNB VPB
MNA n1 A VGND VNB nfet_01v8_lvt w=0.42 l=0.15
MNB X B n1 VNB nfet_01v8_lvt w=0.42 l=0.15
MPA_1 p1_1 A VPWR VPB pfet_01v8 w=0.8 l=0.15
MPA_2 p1_2 A VPWR VPB pfet_01v8 w=0.8 l=0.15
MPB_1 X B p1_1 VPB pfet_01v8 w=0.8 l=0.15
MPB_2 X B p1_2 VPB pfet_01v8 w=0.8 l=0.15
MNO Z X VGND VNB nfet_01v8_lvt w=0.42 l=0.15
MPO Z X VPWR VPB pfet_01v8 w=1 l=0.15
.ENDS plain
