* ------------------------------------------------------------------
* ideal_flops.spice    Switch flip-flops and a latch with known boundaries
* ------------------------------------------------------------------

* Data reaches the storage node through a matched lossless line of 37 ps, so that
* the setup boundary lies at +37 ps and the hold boundary at -37 ps. Each storage
* node lags its switch's input by 0.1 ps. The line is an LTRA without loss, since
* ngspice-45's T element reads freed memory from the second transient of a deck on
* and then aborts some runs.
.subckt ideal_delay D VGND late
ein din VGND D VGND 1
oline din VGND dend VGND lossless
rend dend VGND 50
eout late VGND dend VGND 1
* 1.85 nH and 0.74 pF give sqrt(LC) = 37 ps and sqrt(L/C) = 50 ohm
.model lossless ltra(r=0 g=0 l=1.85n c=0.74p len=1)
.ends ideal_delay

* Comparator at half supply, built from switches rather than a steep source, so that
* ngspice places a time point at its threshold as it does at the clock's
.subckt ideal_compare in VGND VPWR out
ehalf half VGND VPWR VGND 0.5
esense sense VGND in half 100
erail rail VGND VPWR VGND 1
sup rail out sense VGND swcompare
sdown out VGND VGND sense swcompare
.model swcompare sw(vt=0 vh=0.01 ron=0.1 roff=1e12)
.ends ideal_compare

* Master transparent while CLK is low, slave while CLK is high, and an output of
* 100 ps time constant whose gain sets Q's high level. The switches sense CLK through
* a gain of 100, so that ngspice places a time point within 0.02 ps of the clock's
* half-supply crossing. Their hysteresis of 0.01 V, 0.1 mV at CLK, is kept because
* ngspice hung at a clock edge without it. The nodes hold 1 pF rather than
* femtofarads, so that their charge lies above ngspice's chgtol of 10 fC and the time
* step follows them.
.subckt ideal_master_slave CLK D VGND VPWR Q gain=1
ehalf half VGND VPWR VGND 0.5
esense sense VGND CLK half 100
smaster D master VGND sense swstore
cmaster master VGND 1p
xcompare master VGND VPWR sampled ideal_compare
sslave sampled slave sense VGND swstore
cslave slave VGND 1p
eheld held VGND slave VGND 1
rout held outer 100
cout outer VGND 1p
eq Q VGND outer VGND {gain}
.model swstore sw(vt=0 vh=0.01 ron=0.1 roff=1e12)
.ends ideal_master_slave

* The master-slave flip-flop behind the 37 ps line
.subckt ideal_dff CLK D VGND VNB VPB VPWR Q
xdelay D VGND late ideal_delay
xcore CLK late VGND VPWR Q ideal_master_slave gain=1
.ends ideal_dff

* Q settles at 0.905 of the supply, inside the 10% rail rule
.subckt ideal_dff_905 CLK D VGND VNB VPB VPWR Q
xdelay D VGND late ideal_delay
xcore CLK late VGND VPWR Q ideal_master_slave gain=0.905
.ends ideal_dff_905

* Q settles at 0.895 of the supply, outside the 10% rail rule
.subckt ideal_dff_895 CLK D VGND VNB VPB VPWR Q
xdelay D VGND late ideal_delay
xcore CLK late VGND VPWR Q ideal_master_slave gain=0.895
.ends ideal_dff_895

* Known loads on CLK and D and a 10 kohm leak across the supply. It has no line,
* since ngspice kept its time step near the line's delay and the 1 ms leakage runs
* did not finish.
.subckt ideal_dff_loaded CLK D VGND VNB VPB VPWR Q
cclock CLK VGND 4f
cdata D VGND 2f
rleak VPWR VGND 10k
ebuffer late VGND D VGND 1
xcore CLK late VGND VPWR Q ideal_master_slave gain=1
.ends ideal_dff_loaded

* Transparent while CLK is high, with an output of 100 ps time constant. Data that
* arrives after the clock edge still reaches Q, but later, so the 1.1 delay rule
* sets the setup boundary at 37 - 0.1 ln(2) 100 = 30.07 ps.
.subckt ideal_latch CLK D VGND VNB VPB VPWR Q
ehalf half VGND VPWR VGND 0.5
esense sense VGND CLK half 100
xdelay D VGND late ideal_delay
sgate late stored sense VGND swstore
cstored stored VGND 1p
xcompare stored VGND VPWR sharp ideal_compare
rout sharp outer 100
cout outer VGND 1p
eq Q VGND outer VGND 1
.model swstore sw(vt=0 vh=0.01 ron=0.1 roff=1e12)
.ends ideal_latch
