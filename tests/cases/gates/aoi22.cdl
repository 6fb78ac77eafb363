* AND-OR-invert, Y = !((A1 & A2) | (B1 & B2))
.SUBCKT aoi22 A1 A2 B1 B2 VGND VNB VPB VPWR Y
MP0 up A1 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MP1 up A2 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MP2 Y B1 up VPB pfet_01v8_hvt w=1.0 l=0.15
MP3 Y B2 up VPB pfet_01v8_hvt w=1.0 l=0.15
MN0 Y A1 mid_a VNB nfet_01v8 w=0.65 l=0.15
MN1 mid_a A2 VGND VNB nfet_01v8 w=0.65 l=0.15
MN2 Y B1 mid_b VNB nfet_01v8 w=0.65 l=0.15
MN3 mid_b B2 VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS aoi22
