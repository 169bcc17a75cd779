* ------------------------------------------------------------------
* adslice_plat_1.cdl    Pulsed latch, open while P high and PB low
* ------------------------------------------------------------------

.SUBCKT adslice_plat_1 D P PB VGND VNB VPB VPWR Q
*.PININFO D:I P:I PB:I Q:O VGND:B VNB:B VPB:B VPWR:B

* clocked input inverter, D to X
XMP1 n1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 X PB n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN2 X P n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 n3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* clocked keeper, XB to X while closed
XMP3 n2 XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 X P n2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 X PB n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n4 XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* keeper inverter, X to XB
XMP6 XB X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMN6 XB X VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15

* output stage, XB to QB to Q
XMP7 QB XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN7 QB XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN5 Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.ENDS adslice_plat_1
