.SUBCKT epsom_hd__latp_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O
* LOCAL CLOCK
MP0 gate_n GATE VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN0 gate_n GATE VGND VNB nfet_01v8 w=0.42 l=0.15
MP1 gate_p gate_n VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN1 gate_p gate_n VGND VNB nfet_01v8 w=0.42 l=0.15
* INPUT INVERTER
MP2 d_n D VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN2 d_n D VGND VNB nfet_01v8 w=0.42 l=0.15
* CLOCKED INPUT, ON WHILE GATE IS HIGH
MP3 in_p d_n VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MP4 m gate_n in_p VPB pfet_01v8_hvt w=0.42 l=0.15
MN3 m gate_p in_n VNB nfet_01v8 w=0.42 l=0.15
MN4 in_n d_n VGND VNB nfet_01v8 w=0.42 l=0.15
* FEEDBACK INVERTER
MP5 m_n m VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN5 m_n m VGND VNB nfet_01v8 w=0.42 l=0.15
* CLOCKED KEEPER, ON WHILE GATE IS LOW
MP6 keep_p m_n VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MP7 m gate_p keep_p VPB pfet_01v8_hvt w=0.42 l=0.15
MN6 m gate_n keep_n VNB special_nfet_01v8 w=0.36 l=0.15
MN7 keep_n m_n VGND VNB special_nfet_01v8 w=0.36 l=0.15
* OUTPUT
MP8 Q m_n VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN8 Q m_n VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS epsom_hd__latp_1
