.SUBCKT epsom_hd__dicep_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O
* LOCAL CLOCK
MP0 gate_n GATE VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN0 gate_n GATE VGND VNB nfet_01v8 w=0.42 l=0.15
* DATA DRIVERS
* d_p has its own first stage, so that X1 and X3 take a falling D at once and turn
* off the pull-downs that d_n must otherwise overcome on X2 and X4.
MP1 d_n D VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN1 d_n D VGND VNB nfet_01v8 w=0.42 l=0.15
MP12 d_pre D VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN12 d_pre D VGND VNB nfet_01v8 w=0.42 l=0.15
MP2 d_p d_pre VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN2 d_p d_pre VGND VNB nfet_01v8 w=0.42 l=0.15
* WRITE GATES, OPEN WHILE GATE IS HIGH
MP3 X1 gate_n d_p VPB pfet_01v8_hvt w=0.42 l=0.15
MN3 X1 GATE d_p VNB nfet_01v8 w=0.42 l=0.15
MP4 X3 gate_n d_p VPB pfet_01v8_hvt w=0.42 l=0.15
MN4 X3 GATE d_p VNB nfet_01v8 w=0.42 l=0.15
MP5 X2 gate_n d_n VPB pfet_01v8_hvt w=0.42 l=0.15
MN5 X2 GATE d_n VNB nfet_01v8 w=0.42 l=0.15
MP6 X4 gate_n d_n VPB pfet_01v8_hvt w=0.42 l=0.15
MN6 X4 GATE d_n VNB nfet_01v8 w=0.42 l=0.15
* DICE CORE
* Each node's pull-up is gated by the node before it in the ring, its pull-down by
* the node after it.
MP7 X1 X4 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN7 X1 X2 VGND VNB nfet_01v8 w=0.42 l=0.15
MP8 X2 X1 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN8 X2 X3 VGND VNB nfet_01v8 w=0.42 l=0.15
MP9 X3 X2 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN9 X3 X4 VGND VNB nfet_01v8 w=0.42 l=0.15
MP10 X4 X3 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN10 X4 X1 VGND VNB nfet_01v8 w=0.42 l=0.15
* OUTPUT
MP11 Q X2 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN11 Q X2 VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS epsom_hd__dicep_1
