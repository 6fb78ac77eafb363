* OR-AND-invert, Y = !((A1 | A2) & B1)
.SUBCKT oai21 A1 A2 B1 VGND VNB VPB VPWR Y
MP0 up A1 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MP1 Y A2 up VPB pfet_01v8_hvt w=1.0 l=0.15
MP2 Y B1 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN0 low A1 VGND VNB nfet_01v8 w=0.65 l=0.15
MN1 low A2 VGND VNB nfet_01v8 w=0.65 l=0.15
MN2 Y B1 low VNB nfet_01v8 w=0.65 l=0.15
.ENDS oai21
