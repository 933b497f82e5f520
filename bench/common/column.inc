* shared bias and column load with their bench sources

* own supply, kept out of the pixel power
vbias vbias 0 dc {vdd} sin({vdd} {ripple} 10k)

* bias currents into the nfet masters
iib_ota vbias ib_ota {ib_ota}
rib_ota ib_ota 0 100meg
cib_ota ib_ota 0 1p
iib_cmp vbias ib_cmp {ib_cmp}
rib_cmp ib_cmp 0 100meg
cib_cmp ib_cmp 0 1p
iib_col vbias ib_col {ib_col}
rib_col ib_col 0 100meg
cib_col ib_col 0 1p

* threshold reference
vthr_source vthr_s 0 {vthr_v}
rthr vthr_s vthr 100meg
cthr vthr 0 1p

xbias ib_ota ib_cmp ib_col vthr vbp vcp vcn vbn vbl vim vref vclamp vbias 0 bias
cref_line vref 0 2p
xcolumn col colbit vbl vbias 0 colload
ccol col 0 2p
ccolbit colbit 0 2p
cvim_line vim 0 2p
cvclamp_line vclamp 0 2p

* the rest of the column
* One dark pixel runs the same frame behind sense sources, and current-controlled
* sources draw copies times its current from every shared line, so the lines carry
* the column's charge at each edge. It is never selected.
.subckt column_rest rst clr cds rcl sh en strobe step vref vim vclamp vbp vcp vcn vbn vdd vss
+ copies=1021 idark=0.05n
vs_vref vref p_vref 0
vs_vim vim p_vim 0
vs_vclamp vclamp p_vclamp 0
vs_vbp vbp p_vbp 0
vs_vcp vcp p_vcp 0
vs_vcn vcn p_vcn 0
vs_vbn vbn p_vbn 0
fc_vref vref vss vs_vref {copies}
fc_vim vim vss vs_vim {copies}
fc_vclamp vclamp vss vs_vclamp {copies}
fc_vbp vbp vss vs_vbp {copies}
fc_vcp vcp vss vs_vcp {copies}
fc_vcn vcn vss vs_vcn {copies}
fc_vbn vbn vss vs_vbn {copies}
xpix pd rst clr cds rcl sh en strobe unselected step p_vref p_vim p_vclamp p_vbp p_vcp p_vcn p_vbn
+ col colbit vdd vdd vss pixel
ipd pd vss {idark}
cpd pd vss 40f
vunselected unselected vss 0
rcol col vss 10meg
rcolbit colbit vdd 10meg
.ends column_rest
