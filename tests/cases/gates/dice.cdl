* DICE latch with nfet access, transparent while GATE is high
.SUBCKT dice D GATE VGND VNB VPB VPWR Q
MP1 d_n D VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN1 d_n D VGND VNB nfet_01v8 w=0.42 l=0.15
MP2 d_pre D VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN2 d_pre D VGND VNB nfet_01v8 w=0.42 l=0.15
MP3 d_p d_pre VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN3 d_p d_pre VGND VNB nfet_01v8 w=0.42 l=0.15
MN4 X1 GATE d_p VNB nfet_01v8 w=0.42 l=0.15
MN5 X3 GATE d_p VNB nfet_01v8 w=0.42 l=0.15
MN6 X2 GATE d_n VNB nfet_01v8 w=0.42 l=0.15
MN7 X4 GATE d_n VNB nfet_01v8 w=0.42 l=0.15
MP8 X1 X4 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN8 X1 X2 VGND VNB nfet_01v8 w=0.42 l=0.15
MP9 X2 X1 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN9 X2 X3 VGND VNB nfet_01v8 w=0.42 l=0.15
MP10 X3 X2 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN10 X3 X4 VGND VNB nfet_01v8 w=0.42 l=0.15
MP11 X4 X3 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN11 X4 X1 VGND VNB nfet_01v8 w=0.42 l=0.15
MP12 Q X2 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN12 Q X2 VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS dice
