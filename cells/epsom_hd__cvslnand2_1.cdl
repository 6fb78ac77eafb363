.SUBCKT epsom_hd__cvslnand2_1 A A_N B B_N VGND VNB VPB VPWR Y Y_N
*.PININFO A:I A_N:I B:I B_N:I VGND:I VNB:I VPB:I VPWR:I Y:O Y_N:O
MMP0 Y Y_N VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MMP1 Y_N Y VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MMN0 Y A sndA VNB nfet_01v8 w=0.65 l=0.15
MMN1 sndA B VGND VNB nfet_01v8 w=0.65 l=0.15
MMN2 Y_N A_N VGND VNB nfet_01v8 w=0.42 l=0.15
MMN3 Y_N B_N VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS epsom_hd__cvslnand2_1
