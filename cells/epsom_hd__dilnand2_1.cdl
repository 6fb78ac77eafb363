.SUBCKT epsom_hd__dilnand2_1 A1 A1_N A2 A2_N B1 B1_N B2 B2_N VGND VNB VPB VPWR Y1 Y1_N Y2 Y2_N
*.PININFO A1:I A1_N:I A2:I A2_N:I B1:I B1_N:I B2:I B2_N:I VGND:I VNB:I VPB:I VPWR:I Y1:O Y1_N:O Y2:O Y2_N:O
MMP0 Y1_N Y1 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MMP1 Y2 Y1_N VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MMP2 Y2_N Y2 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MMP3 Y1 Y2_N VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MMN0 Y1 A1 sndA1 VNB nfet_01v8 w=0.65 l=0.15
MMN1 sndA1 B1 VGND VNB nfet_01v8 w=0.65 l=0.15
MMN2 Y1_N A1_N VGND VNB nfet_01v8 w=0.42 l=0.15
MMN3 Y1_N B1_N VGND VNB nfet_01v8 w=0.42 l=0.15
MMN4 Y2 A2 sndA2 VNB nfet_01v8 w=0.65 l=0.15
MMN5 sndA2 B2 VGND VNB nfet_01v8 w=0.65 l=0.15
MMN6 Y2_N A2_N VGND VNB nfet_01v8 w=0.42 l=0.15
MMN7 Y2_N B2_N VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS epsom_hd__dilnand2_1
