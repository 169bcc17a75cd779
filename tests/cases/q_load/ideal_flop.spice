* ------------------------------------------------------------------
* ideal_flop.spice    Switch flip-flop with a known shortest clock high
* ------------------------------------------------------------------

* The master follows D while CLK is below half supply. While CLK is above it, the slave
* node charges from the master's comparator through 100 ohm and the 0.1 ohm switch into
* 1 pF, so a capture needs CLK above half supply for 100.1 ps ln 2 = 69.4 ps. Q is a
* comparator on the slave node and ignores its load. ideal_compare comes from
* ideal_latches.spice.
.subckt ideal_flop_rc CLK D VGND VNB VPB VPWR Q
ehalf half VGND VPWR VGND 0.5
esense sense VGND CLK half 100
esensebar sensebar VGND half CLK 100
smaster D master sensebar VGND swstore
cmaster master VGND 1p
xmaster master VGND VPWR sampled ideal_compare
sslave sampled through sense VGND swstore
rslave through slave 100
cslave slave VGND 1p
xout slave VGND VPWR Q ideal_compare
.model swstore sw(vt=0 vh=0.01 ron=0.1 roff=1e12)
.ends ideal_flop_rc
