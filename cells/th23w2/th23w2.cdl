* vr_sh__th23w2_1: fully static TH23w2 (set A+BC, A weighted two), 1.8 V,
* template hd1. Written as the schematic (not extracted from layout).
* X is the internal node, Z = !X.
*   set   (N): A || (B, C in series)   pull X low   -> Z rises when A or B and C are high
*   reset (P): A, B, C in series       pull X high  -> Z falls when A, B and C are low
*   hold1 (N): Z-gated N in series with A || B || C  -> keeps X low while any input is high
*   hold0 (P): Z-gated P in series with A, (B || C)  -> keeps X high until the set function holds
* Sizes as vr_sh__th22_1: N 0.42 um, P 0.94 um, L 0.15 um.
.SUBCKT vr_sh__th23w2_1 A B C VGND VNB VPB VPWR Z
MNSA X A VGND VNB nfet_01v8 w=0.42 l=0.15
MNSB X B n1 VNB nfet_01v8 w=0.42 l=0.15
MNSC n1 C VGND VNB nfet_01v8 w=0.42 l=0.15
MNHZ X Z n2 VNB nfet_01v8 w=0.42 l=0.15
MNHA n2 A VGND VNB nfet_01v8 w=0.42 l=0.15
MNHB n2 B VGND VNB nfet_01v8 w=0.42 l=0.15
MNHC n2 C VGND VNB nfet_01v8 w=0.42 l=0.15
MPRA p1 A VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
MPRB p2 B p1 VPB pfet_01v8_hvt w=0.94 l=0.15
MPRC X C p2 VPB pfet_01v8_hvt w=0.94 l=0.15
MPHZ X Z p4 VPB pfet_01v8_hvt w=0.94 l=0.15
MPHA p3 A VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
MPHB p4 B p3 VPB pfet_01v8_hvt w=0.94 l=0.15
MPHC p4 C p3 VPB pfet_01v8_hvt w=0.94 l=0.15
MNO Z X VGND VNB nfet_01v8 w=0.42 l=0.15
MPO Z X VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
.ENDS vr_sh__th23w2_1
