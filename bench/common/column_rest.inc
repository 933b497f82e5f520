* the rest of the column
* One dark pixel runs the same frame behind sense sources, and current-controlled
* sources draw copies times its current from every shared line and bus times its
* current from col and colbit, so the lines carry the column's charge at each edge
* and the bus its wiring and junctions. It is never selected.
.subckt column_rest rst clr cds rcl sh en strobe step vref vim vclamp vbp vcp vcn vbn col colbit vdd vss
+ copies=1021 bus=1021 idark=0.05n
vs_vref vref p_vref 0
vs_vim vim p_vim 0
vs_vclamp vclamp p_vclamp 0
vs_vbp vbp p_vbp 0
vs_vcp vcp p_vcp 0
vs_vcn vcn p_vcn 0
vs_vbn vbn p_vbn 0
vs_col col p_col 0
vs_colbit colbit p_colbit 0
fc_vref vref vss vs_vref {copies}
fc_vim vim vss vs_vim {copies}
fc_vclamp vclamp vss vs_vclamp {copies}
fc_vbp vbp vss vs_vbp {copies}
fc_vcp vcp vss vs_vcp {copies}
fc_vcn vcn vss vs_vcn {copies}
fc_vbn vbn vss vs_vbn {copies}
fc_col col vss vs_col {bus}
fc_colbit colbit vss vs_colbit {bus}
xpix pd rst clr cds rcl sh en strobe unselected step p_vref p_vim p_vclamp p_vbp p_vcp p_vcn p_vbn
+ p_col p_colbit vdd vdd vss pixel
ipd pd vss {idark}
cpd pd vss 40f
vunselected unselected vss 0
.ends column_rest
