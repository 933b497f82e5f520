* okestarpixel pixel above its xschem leaves

.subckt pixel pd rst clr cds rcl sh en strobe sel step vref vim vclamp vbp vcp vcn vbn col colbit vsf vdd vss
xcore pd vo rst clr cds rcl sh en strobe sel step vref vim vclamp vbp vcp vcn vbn col colbit vsf vdd vss pixel_core
.ends pixel

* vo is a port here only so that loop and noise benches can hold the integrator's DC point
.subckt pixel_core pd vo rst clr cds rcl sh en strobe sel step vref vim vclamp vbp vcp vcn vbn col colbit vsf vdd vss

* integrator
xota pd vo vbp vcp vcn vdd vss ota
xreset vo pd vim rst vdd vss tswitch
xsubtract pd vo step b b_n vss subnet

* threshold decision
xcompare vo vref vbn en d vdd vss comp
xlatch d strobe clr sel b b_n colbit vdd vss dff

* readout
xreadout vo vclamp cds rcl sh sel col vsf vdd vss cds_sf

* estimated wire loads until the pixel is drawn
cwire_vi pd vss 2f
cwire_vo vo vss 8f
cwire_d d vss 1f
cwire_b b vss 3f
cwire_b_n b_n vss 3f
cwire_step step vss 3f
* vi is shielded in layout; what is left of the latch outputs reaches it equally, so b and b_n cancel
ccouple_b b pd 10a
ccouple_b_n b_n pd 10a
ccouple_vo vo pd 50a

.ends pixel_core
