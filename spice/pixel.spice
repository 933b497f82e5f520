* okestarpixel pixel above its xschem leaves

.subckt pixel pd rst clr cds rcl sh en strobe sel step vref vim vclamp vbp vcp vcn vbn col colbit vsf vdd vss
xcore pd vo rst clr cds rcl sh en strobe sel step vref vim vclamp vbp vcp vcn vbn col colbit vsf vdd vss pixel_core
.ends pixel

* the inner level names the nets that benches probe (xcore.b, xcore.xreadout.hold)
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

.ends pixel_core
