* ------------------------------------------------------------------
* slow_rise.spice    Buffer whose load slows only its rising edge
* ------------------------------------------------------------------

* The output charges 200 fF through a diode, which blocks on the falling edge and holds
* the capacitor's charge, so only the rising edge sees the load.
.subckt slow_rise A VGND VNB VPB VPWR X
xn0 ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
xp0 ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xn1 X ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15 m=4
xp1 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 m=4
d1 X slow dslow
c1 slow VGND 200f
.model dslow d(is=1e-12 n=1)
.ends slow_rise
