.SUBCKT epsom_hd__icg_1 CLK GATE VGND VNB VPB VPWR GCLK
*.PININFO CLK:I GATE:I VGND:I VNB:I VPB:I VPWR:I GCLK:O
* LOCAL CLOCK
MP0 clk_n CLK VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN0 clk_n CLK VGND VNB nfet_01v8 w=0.42 l=0.15
* CLOCKED INPUT, ON WHILE CLK IS LOW
MP1 in_p GATE VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MP2 m CLK in_p VPB pfet_01v8_hvt w=0.42 l=0.15
MN1 m clk_n in_n VNB nfet_01v8 w=0.42 l=0.15
MN2 in_n GATE VGND VNB nfet_01v8 w=0.42 l=0.15
* FEEDBACK INVERTER
MP3 enable m VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN3 enable m VGND VNB nfet_01v8 w=0.42 l=0.15
* CLOCKED KEEPER, ON WHILE CLK IS HIGH
MP4 keep_p enable VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MP5 m clk_n keep_p VPB pfet_01v8_hvt w=0.42 l=0.15
MN4 m CLK keep_n VNB nfet_01v8 w=0.42 l=0.15
MN5 keep_n enable VGND VNB nfet_01v8 w=0.42 l=0.15
* NAND2
MP6 gclk_n CLK VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MP7 gclk_n enable VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN6 gclk_n CLK stack VNB nfet_01v8 w=0.42 l=0.15
MN7 stack enable VGND VNB nfet_01v8 w=0.42 l=0.15
* OUTPUT
MP8 GCLK gclk_n VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN8 GCLK gclk_n VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS epsom_hd__icg_1
