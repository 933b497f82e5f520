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

