* Static D latch, transparent while GATE is high: clocked-inverter input and keeper
.SUBCKT latch D GATE VGND VNB VPB VPWR Q
MP0 gate_n GATE VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN0 gate_n GATE VGND VNB nfet_01v8 w=0.42 l=0.15
MP1 gate_p gate_n VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN1 gate_p gate_n VGND VNB nfet_01v8 w=0.42 l=0.15
MP2 in_p D VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MP3 m gate_n in_p VPB pfet_01v8_hvt w=0.42 l=0.15
MN2 m gate_p in_n VNB nfet_01v8 w=0.42 l=0.15
MN3 in_n D VGND VNB nfet_01v8 w=0.42 l=0.15
MP4 x m VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN4 x m VGND VNB nfet_01v8 w=0.42 l=0.15
MP5 keep_p x VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MP6 m gate_p keep_p VPB pfet_01v8_hvt w=0.42 l=0.15
MN5 m gate_n keep_n VNB nfet_01v8 w=0.42 l=0.15
MN6 keep_n x VGND VNB nfet_01v8 w=0.42 l=0.15
MP7 Q m VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN7 Q m VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS latch
