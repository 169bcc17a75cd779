* ------------------------------------------------------------------
* adslice_tspcq_1.cdl    TSPC positive-edge D flip-flop
* ------------------------------------------------------------------

.SUBCKT adslice_tspcq_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I Q:O VGND:B VNB:B VPB:B VPWR:B

* stage 1, transparent while CLK low
XP1 n1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 X CLK n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 X D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* stage 2, precharged while CLK low
XP3 Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 Y X n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* stage 3, clock device at Z
XP4 Z Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN4 Z CLK n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n3 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* output inverter
XP5 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN6 Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* QB inverter
* The output inverter takes its gate from ZB through this inverter, not from
* Z, so that the load on Q reaches neither Z nor ZB.
XP9 QB ZB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN9 QB ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* keeper gate inverter
* XP6 takes its gate from ZB, which the output load does not reach. The
* ratio is the output inverter's, so that a dip of Z in a slow clock fall
* does not flip ZB.
XP8 ZB Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN7 ZB Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* keepers
* XP6 holds Z high for ZB low, XN8 holds Z low through XN5 while Y is
* high, and XP7 holds Y high for Z low. XP6 and XP7 carry the nodes through
* a 1.5 ns clock fall, which leaves CLK devices of two stages on together.
* XN8 keeps Z from floating low while CLK is low.
XP6 Z ZB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN8 Z ZB n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 Y Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.ENDS adslice_tspcq_1
