* ------------------------------------------------------------------
* adslice_plsgen_1.cdl    Pulse generator for a pulsed-latch column
* ------------------------------------------------------------------

.SUBCKT adslice_plsgen_1 CLK VGND VNB VPB VPWR P PB
*.PININFO CLK:I P:O PB:O VGND:B VNB:B VPB:B VPWR:B

* delay chain, taps c1 to c5, wide devices in equal legs
XMN1 c1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XMP1 c1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 c2 c1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 c2 c1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2

* stage 3 pulls down through four nfets in series for delay
XMN3A c3 c2 s3a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3B s3a c2 s3b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3C s3b c2 s3c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3D s3c c2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 c3 c2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

XMN4 c4 c3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 c4 c3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15 m=2
XMN5 c5 c4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2
XMP5 c5 c4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* P = NOR2(c1, c4), 3.5 um series pull-ups in four legs, c1 next to P and c4 next to VPWR
XMN6 P c1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 P c4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP6A P c1 pu1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XMP7A pu1 c4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XMP6B P c1 pu2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XMP7B pu2 c4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XMP6C P c1 pu3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XMP7C pu3 c4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XMP6D P c1 pu4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XMP7D pu4 c4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15

* PB = NAND2(c2, c5), 1.5 um series pull-downs in three legs, c2 next to PB and c5 next to VGND
XMP8 PB c2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP9 PB c5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3
XMN8A PB c2 pd1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN9A pd1 c5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN8B PB c2 pd2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN9B pd2 c5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN8C PB c2 pd3 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN9C pd3 c5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

.ENDS adslice_plsgen_1
