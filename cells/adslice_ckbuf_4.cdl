* ------------------------------------------------------------------
* adslice_ckbuf_4.cdl    Balanced two-stage clock buffer
* ------------------------------------------------------------------

.SUBCKT adslice_ckbuf_4 A VGND VNB VPB VPWR X
*.PININFO A:I X:O VGND:B VNB:B VPB:B VPWR:B

* input stage, five pull-up fingers
XMN0 ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.49 l=0.15
XMP0 ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=5

* output stage, two pull-down and six pull-up fingers
XMN1 X ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XMP1 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.735 l=0.15 m=6

.ENDS adslice_ckbuf_4
