* vr_sh__thand0_1: fully static THand0 (set AB+BC+AD), 1.8 V, template hd1.
* Written as the schematic (not extracted from layout).
* X is the internal node, Z = !X.
*   set   (N): B in series with A || C, beside A, D in series    pull X low
*   reset (P): A, B, C, D in series                              pull X high
*   hold1 (N): Z-gated N in series with A || B || C || D
*   hold0 (P): Z-gated P in series with A || D, in series with
*              B || (A, C in series): the dual of the set network
* Sizes as vr_sh__th22_1: N 0.42 um, P 0.94 um, L 0.15 um.
.SUBCKT vr_sh__thand0_1 A B C D VGND VNB VPB VPWR Z
MNSB X B n1 VNB nfet_01v8 w=0.42 l=0.15
MNSA1 n1 A VGND VNB nfet_01v8 w=0.42 l=0.15
MNSC n1 C VGND VNB nfet_01v8 w=0.42 l=0.15
MNSA2 X A n2 VNB nfet_01v8 w=0.42 l=0.15
MNSD n2 D VGND VNB nfet_01v8 w=0.42 l=0.15
MNHZ X Z n3 VNB nfet_01v8 w=0.42 l=0.15
MNHA n3 A VGND VNB nfet_01v8 w=0.42 l=0.15
MNHB n3 B VGND VNB nfet_01v8 w=0.42 l=0.15
MNHC n3 C VGND VNB nfet_01v8 w=0.42 l=0.15
MNHD n3 D VGND VNB nfet_01v8 w=0.42 l=0.15
MPRA p1 A VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
MPRB p2 B p1 VPB pfet_01v8_hvt w=0.94 l=0.15
MPRC p3 C p2 VPB pfet_01v8_hvt w=0.94 l=0.15
MPRD X D p3 VPB pfet_01v8_hvt w=0.94 l=0.15
MPHZ X Z p7 VPB pfet_01v8_hvt w=0.94 l=0.15
MPHA2 p7 A p5 VPB pfet_01v8_hvt w=0.94 l=0.15
MPHD p7 D p5 VPB pfet_01v8_hvt w=0.94 l=0.15
MPHB p5 B VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
MPHA1 p6 A VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
MPHC p5 C p6 VPB pfet_01v8_hvt w=0.94 l=0.15
MNO Z X VGND VNB nfet_01v8 w=0.42 l=0.15
MPO Z X VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
.ENDS vr_sh__thand0_1
