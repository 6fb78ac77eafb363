* NAND3 at the drive of a kit _1 gate
.SUBCKT nand3 A B C VGND VNB VPB VPWR Y
MP0 Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MP1 Y B VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MP2 Y C VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN0 Y A mid_a VNB nfet_01v8 w=0.65 l=0.15
MN1 mid_a B mid_b VNB nfet_01v8 w=0.65 l=0.15
MN2 mid_b C VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS nand3
