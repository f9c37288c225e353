* vr_sh__th22_1: fully static TH22 (C-element with hysteresis), 1.8 V, template hd1.
* Written as the schematic (not extracted from layout).
* X is the internal node, Z = !X.
*   set   (N): A, B in series pull X low          -> Z rises when A and B are high
*   reset (P): A, B in series pull X high         -> Z falls when A and B are low
*   hold1 (N): Z-gated N in series with A || B    -> keeps X low while A or B is high
*   hold0 (P): Z-gated P in series with A || B    -> keeps X high while A or B is low
* Sizes: N 0.42 um, P 0.94 um, L 0.15 um, so P/N is 2.24. The inverter study
* ("Chapter 5: Measuring characteristics", tables of sections 5.3 and 5.4)
* gives an imbalance |tr - tf| / max(tr, tf) of 34.5 % at P twice N and 2.0 %
* at 3.5 times N: P is made as wide as the row allows. 0.94 um is the widest
* P whose gate contacts keep licon.9 + psdm.5a in the 2.72 um row with three
* li1 levels in the channel; N is at its least width, 0.42 um.
.SUBCKT vr_sh__th22_1 A B VGND VNB VPB VPWR Z
MNSA n1 A VGND VNB nfet_01v8 w=0.42 l=0.15
MNSB X B n1 VNB nfet_01v8 w=0.42 l=0.15
MNHZ X Z n2 VNB nfet_01v8 w=0.42 l=0.15
MNHA n2 A VGND VNB nfet_01v8 w=0.42 l=0.15
MNHB n2 B VGND VNB nfet_01v8 w=0.42 l=0.15
MPRA p1 A VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
MPRB X B p1 VPB pfet_01v8_hvt w=0.94 l=0.15
MPHZ X Z p2 VPB pfet_01v8_hvt w=0.94 l=0.15
MPHA p2 A VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
MPHB p2 B VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
MNO Z X VGND VNB nfet_01v8 w=0.42 l=0.15
MPO Z X VPWR VPB pfet_01v8_hvt w=0.94 l=0.15
.ENDS vr_sh__th22_1
