* ------------------------------------------------------------------
* ideal_latches.spice    Switch latches and a pulse generator of known timing
* ------------------------------------------------------------------

* Comparator at half supply, built from switches as in ideal_flops.spice
.subckt ideal_compare in VGND VPWR out
ehalf half VGND VPWR VGND 0.5
esense sense VGND in half 100
erail rail VGND VPWR VGND 1
sup rail out sense VGND swcompare
sdown out VGND VGND sense swcompare
.model swcompare sw(vt=0 vh=0.01 ron=0.1 roff=1e12)
.ends ideal_compare

* Lossless matched lines of 37 ps and 137 ps
.subckt ideal_line_37 in VGND out
ein din VGND in VGND 1
oline din VGND dend VGND line37
rend dend VGND 50
eout out VGND dend VGND 1
.model line37 ltra(r=0 g=0 l=1.85n c=0.74p len=1)
.ends ideal_line_37

.subckt ideal_line_137 in VGND out
ein din VGND in VGND 1
oline din VGND dend VGND line137
rend dend VGND 50
eout out VGND dend VGND 1
* 6.85 nH and 2.74 pF give sqrt(LC) = 137 ps and sqrt(L/C) = 50 ohm
.model line137 ltra(r=0 g=0 l=6.85n c=2.74p len=1)
.ends ideal_line_137

* Pulsed latch core. One switch conducts while P is above half supply and one in series
* while PB is below it, so the store node is written only while both enables are
* asserted. The store node charges through 50 ohm and the two 0.1 ohm switches into
* 1 pF, a write time constant of 50.2 ps. The output follows the comparator through
* 100 ohm and the comparator's 0.1 ohm switch into 1 pF, 100.1 ps.
.subckt ideal_plat_core P PB late VGND VPWR Q
ehalf half VGND VPWR VGND 0.5
eopen open VGND P half 100
eopenbar openbar VGND half PB 100
sgate late passed open VGND swwrite
sgatebar passed written openbar VGND swwrite
rwrite written stored 50
cstored stored VGND 1p
xcompare stored VGND VPWR sharp ideal_compare
rout sharp outer 100
cout outer VGND 1p
eq Q VGND outer VGND 1
.model swwrite sw(vt=0 vh=0.01 ron=0.1 roff=1e12)
.ends ideal_plat_core

* Known loads on D, P and PB and a 10 kohm leak across the supply. D reaches the core
* through a buffer rather than a line, so that the 1 ms leakage runs finish.
.subckt ideal_plat D P PB VGND VNB VPB VPWR Q
cdata D VGND 2f
cenable P VGND 4f
cenablebar PB VGND 3f
rleak VPWR VGND 10k
ebuffer late VGND D VGND 1
xcore P PB late VGND VPWR Q ideal_plat_core
.ends ideal_plat

* The same latch with its enables wired the wrong way round
.subckt ideal_plat_swapped D P PB VGND VNB VPB VPWR Q
ebuffer late VGND D VGND 1
xcore PB P late VGND VPWR Q ideal_plat_core
.ends ideal_plat_swapped

* Pulse generator. P is high from the rising CLK's arrival at the end of the 37 ps line
* until its arrival at the end of the 137 ps line, so its start lies 37 ps and its end
* 137 ps after CLK, each plus the output's settling. A falling CLK leaves P low. The
* output follows through 20 ohm into 1 pF, 20.2 ps for a rise through the two pull-up
* switches and 20.1 ps for a fall through one pull-down switch. PB is its complement.
.subckt ideal_plsgen CLK P PB VGND VNB VPB VPWR
cclock CLK VGND 3f
rleak VPWR VGND 10k
ehalf half VGND VPWR VGND 0.5
erail rail VGND VPWR VGND 1
xearly CLK VGND early ideal_line_37
xlate CLK VGND late ideal_line_137
xstarted early VGND VPWR started ideal_compare
xended late VGND VPWR ended ideal_compare
sup rail between started half swpulse
supend between sharp half ended swpulse
sdown sharp VGND half started swpulse
sdownend sharp VGND ended half swpulse
rrest sharp VGND 1e9
rout sharp outer 20
cout outer VGND 1p
ep P VGND outer VGND 1
epb PB VGND VPWR outer 1
.model swpulse sw(vt=0 vh=0.01 ron=0.1 roff=1e12)
.ends ideal_plsgen
