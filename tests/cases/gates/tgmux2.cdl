* Transmission-gate 2:1 multiplexer, Y = S ? A1 : A0, unbuffered
.SUBCKT tgmux2 A0 A1 S VGND VNB VPB VPWR Y
MP0 S_N S VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN0 S_N S VGND VNB nfet_01v8 w=0.42 l=0.15
MP1 Y S A0 VPB pfet_01v8_hvt w=0.42 l=0.15
MN1 Y S_N A0 VNB nfet_01v8 w=0.42 l=0.15
MP2 Y S_N A1 VPB pfet_01v8_hvt w=0.42 l=0.15
MN2 Y S A1 VNB nfet_01v8 w=0.42 l=0.15
.ENDS tgmux2
