* NOR2 at the drive of a kit _1 gate
.SUBCKT nor2 A B VGND VNB VPB VPWR Y
MP0 mid A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MP1 Y B mid VPB pfet_01v8_hvt w=1.0 l=0.15
MN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
MN1 Y B VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS nor2
