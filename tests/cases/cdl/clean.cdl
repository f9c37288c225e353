* clean case: continuation lines, mixed-case keywords and keys,
*   parameters in either order.
*
*no blank after the star

.subckt vr_sh__mix_2 A Y
+ VGND VNB
* a comment between a statement and its '+' line
+ VPB VPWR
MN1 Y A VGND VNB nfet_01v8_lvt w=1 l=0.15
mp1 Y A VPWR VPB pfet_01v8
+ L=0.150 W=1.005
* inside the subckt

MNx Y A VGND VNB nfet_01v8 l=0.5 w=0.42
.Ends
* trailing comment

