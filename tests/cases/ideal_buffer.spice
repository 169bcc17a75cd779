* ------------------------------------------------------------------
* ideal_buffer.spice    Switch buffer with known input load and leak
* ------------------------------------------------------------------

* The pull-up conducts above 1.0 V on A and the pull-down below 0.8 V, so the two are
* never on together and the supply gives only the load's charge and the leak's current.
* The switches' 4 kohm keeps small the step of supply current at turn-on, which
* ngspice's integral misplaces, and still settles the largest load ten times over.
.subckt ideal_buffer A VGND VNB VPB VPWR X
cin A VGND 10f
sup VPWR X A VGND swpull
sdown X VGND VPWR A swpull
rleak VPWR VGND 10k
.model swpull sw(vt=1.0 vh=0 ron=4k roff=1e12)
.ends ideal_buffer
