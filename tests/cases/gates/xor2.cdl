* Static XOR2 with local input inverters, Y = A ^ B
.SUBCKT xor2 A B VGND VNB VPB VPWR Y
MP0 A_N A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN0 A_N A VGND VNB nfet_01v8 w=0.42 l=0.15
MP1 B_N B VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN1 B_N B VGND VNB nfet_01v8 w=0.42 l=0.15
MP2 up_a A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MP3 Y B_N up_a VPB pfet_01v8_hvt w=1.0 l=0.15
MP4 up_b A_N VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MP5 Y B up_b VPB pfet_01v8_hvt w=1.0 l=0.15
MN2 Y A mid_a VNB nfet_01v8 w=0.65 l=0.15
MN3 mid_a B VGND VNB nfet_01v8 w=0.65 l=0.15
MN4 Y A_N mid_b VNB nfet_01v8 w=0.65 l=0.15
MN5 mid_b B_N VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS xor2
