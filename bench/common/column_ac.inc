* bias with the column on its lines, for small-signal runs
* One drawn pixel hangs on every shared line through a sense source, and a
* current-controlled source draws 1023 times its current, so each line sees 1024
* pixels' admittance, wiring included, at the corner's own operating point. Every loop
* of bias is opened at a gate (build/loops/bias_loops.spice) and closed again outside by a probe.
.subckt loaded_bias thr_src vbp vcp vcn vbn vbn_brk vbl vbl_brk vim vim_brk vt vt_brk kn kn_brk
+ vref vref_brk vclamp vdd rst cds en shift=0
iib_ota vdd ib_ota {ib_ota}
rib_ota vdd ib_ota 100meg
cib_ota vdd ib_ota 1p
iib_cmp vdd ib_cmp {ib_cmp}
rib_cmp vdd ib_cmp 100meg
cib_cmp vdd ib_cmp 1p
iib_col vdd ib_col {ib_col}
rib_col vdd ib_col 100meg
cib_col vdd ib_col 1p
rthr thr_src vthr 100meg
cthr vthr 0 1p
xbias ib_ota ib_cmp ib_col vthr vbp vcp vcn vbn vbl vim vref vclamp vdd 0
+ vbn_brk vbl_brk vim_brk vt vt_brk kn kn_brk vref_brk bias_loops

* wire
cwire_vim vim 0 2p
cwire_vref vref 0 2p
cwire_vclamp vclamp 0 2p

* one pixel, copied 1023 times on each line
vs_vim vim p_vim 0
vs_vref vref p_vref 0
vs_vclamp vclamp p_vclamp 0
vs_vbp vbp p_vbp 0
vs_vcp vcp p_vcp 0
vs_vcn vcn p_vcn 0
vs_vbn vbn p_vbn 0
fc_vim vim 0 vs_vim 1023
fc_vref vref 0 vs_vref 1023
fc_vclamp vclamp 0 vs_vclamp 1023
fc_vbp vbp 0 vs_vbp 1023
fc_vcp vcp 0 vs_vcp 1023
fc_vcn vcn 0 vs_vcn 1023
fc_vbn vbn 0 vs_vbn 1023
vpixel_low plow 0 0
rpixel_step plow pstep 1k
xpix pd rst rst cds plow vdd en plow plow pstep p_vref p_vim p_vclamp p_vbp p_vcp p_vcn p_vbn
+ col colbit vdd vdd 0 pixel
cpd pd 0 40f
* shift sets the column's vo apart from vi at dc, dark at 0 and bright above vref.
* vo is no port of the drawn pixel, so the hold reaches it by its flattened name.
vshift xpix.vo vo_held dc {shift}
lhold vo_held pd 1e9

* column load
xcolumn col colbit vbl vdd 0 colload
ccol col 0 2p
ccolbit colbit 0 2p
.ends loaded_bias
