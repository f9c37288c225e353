* vr_sh__th34w2_1: fully static TH34w2 (set AB+AC+AD+BCD, A weighted two),
* 1.8 V, template hd1. Written as the schematic (not extracted from layout).
* X is the internal node, Z = !X.
*   set   (N): A in series with B || C || D, beside B, C, D in series   pull X low
*   reset (P): A, B, C, D in series                                    pull X high
*   hold1 (N): Z-gated N in series with A || B || C || D
*   hold0 (P): Z-gated P in series with B || C || D, in series with
*              A || (B, C, D in series): the dual of the set network
* Sizes as vr_sh__th22_1: N 0.42 um, P 0.94 um, L 0.15 um.
.SUBCKT vr_sh__th34w2_1 A B C D VGND VNB VPB VPWR Z
MNSA X A n3 VNB nfet_01v8 w=0.42 l=0.15
MNSB1 n3 B VGND VNB nfet_01v8 w=0.42 l=0.15
MNSC1 n3 C VGND VNB nfet_01v8 w=0.42 l=0.15
MNSD1 n3 D VGND VNB nfet_01v8 w=0.42 l=0.15
MNSB2 X B n1 VNB nfet_01v8 w=0.42 l=0.15
MNSC2 n1 C n2 VNB nfet_01v8 w=0.42 l=0.15
MNSD2 n2 D VGND VNB nfet_01v8 w=0.42 l=0.15
MNHZ X Z n4 VNB nfet_01v8 w=0.42 l=0.15
MNHA n4 A VGND VNB nfet_01v8 w=0.42 l=0.15
MNHB n4 B VGND VNB nfet_01v8 w=0.42 l=0.15
MNHC n4 C VGND VNB nfet_01v8 w=0.42 l=0.15
MNHD n4 D VGND VNB nfet_01v8 w=0.42 l=0.15
MPRA p1 A VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
MPRB p2 B p1 VPB pfet_01v8_hvt w=0.94 l=0.15
MPRC p3 C p2 VPB pfet_01v8_hvt w=0.94 l=0.15
MPRD X D p3 VPB pfet_01v8_hvt w=0.94 l=0.15
MPHZ X Z p7 VPB pfet_01v8_hvt w=0.94 l=0.15
MPHB2 p7 B p4 VPB pfet_01v8_hvt w=0.94 l=0.15
MPHC2 p7 C p4 VPB pfet_01v8_hvt w=0.94 l=0.15
MPHD2 p7 D p4 VPB pfet_01v8_hvt w=0.94 l=0.15
MPHA p4 A VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
MPHB1 p5 B VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
MPHC1 p6 C p5 VPB pfet_01v8_hvt w=0.94 l=0.15
MPHD1 p4 D p6 VPB pfet_01v8_hvt w=0.94 l=0.15
MNO Z X VGND VNB nfet_01v8 w=0.42 l=0.15
MPO Z X VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
.ENDS vr_sh__th34w2_1
