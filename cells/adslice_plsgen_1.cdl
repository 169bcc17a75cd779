* ------------------------------------------------------------------
* adslice_plsgen_1.cdl    Pulse generator for a pulsed-latch column
* ------------------------------------------------------------------

.SUBCKT adslice_plsgen_1 CLK VGND VNB VPB VPWR P PB
*.PININFO CLK:I P:O PB:O VGND:B VNB:B VPB:B VPWR:B

* delay chain, taps c1 to c5
XMN1 c1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 c1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 c2 c1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 c2 c1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN3 c3 c2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 c3 c2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 c4 c3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 c4 c3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN5 c5 c4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 c5 c4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* P = NOR2(c1, c4), 0.84 um pull-downs and 1.26 um series pull-ups, each in two legs.
* c1 is on the supply side of the series pair.
XMN6 P c1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XMN7 P c4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XMP6A pu1 c1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP7A P c4 pu1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP6B pu2 c1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMP7B P c4 pu2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15

* PB = NAND2(c2, c5), 0.84 um series pull-downs and 1.0 um pull-ups, each in two legs.
* c2 is on the output side of the series pair.
XMP8 PB c2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 m=2
XMP9 PB c5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 m=2
XMN8A PB c2 pd1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9A pd1 c5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8B PB c2 pd2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9B pd2 c5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ENDS adslice_plsgen_1
