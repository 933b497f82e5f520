* step_sample: one mismatch sample near the threshold with b forced 0 and 1, and its readout gain

.include spice/pixel.spice
.include bench/common/column.inc
.include bench/common/column_rest.inc
.include build/lines_frame.inc
.include bench/common/drivers.inc

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
.param dvstep=0.7 tramp=7.8u
.param idark=0.05n idim=1.2n
* the forced pair sits at the corner's trip photocurrent, from the model bench's trip at each supply
.param inear={vdd < 1.75 ? 2.391n : (vdd > 1.85 ? 2.049n : 2.236n)}

vpix vpix 0 {vdd}
vsf vsf 0 {vdd}

* frame 1 settles, 2 dark, 3 dim, 4 near the threshold with b forced 0, 5 the same with b forced 1
xrow0 pd0 rst clr cds rcl sh en strobe sel0 step vref_row vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ipd0 pd0 0 pwl(0 {idark} 73u {idark} 73.01u {idim} 109u {idim} 109.01u {inear})
cpd0 pd0 0 40f

* the pixel's own vref line forces b = 0 until the last frame, then b = 1
vforce force 0 pwl(0 1.1 145u 1.1 145.01u 0.7)
rforce force vref_row 1k
cforce vref_row 0 2p

xrest rst clr cds rcl sh en strobe step vref vim vclamp vbp vcp vcn vbn col colbit vpix 0 column_rest
+ copies=1022 bus=1022

* the sparse direct solver cuts the run time of this many drawn pixels by a third
.option klu
.tran 100n 186u
.save v(col) v(colbit) v(step) v(rst) v(sh) v(cds) v(rcl) v(sel0) v(strobe) v(vref) v(xrow0.vo)

.control
run
let k = 2
while k <= 5
  set kk = $&k
  let first = 2*k - 1
  meas tran trel_$kk when v(rst)=0.9 fall=$kk
  meas tran tend_$kk when v(sh)=0.9 fall=$kk
  let trel = trel_$kk
  let tend = tend_$kk
  * vo is read 100 ns before each switch opens, because the switch kicks vo as it opens
  let tsample = tend - 100n
  meas tran step0_$kk find v(step) at=$&trel
  meas tran step1_$kk find v(step) at=$&tend
  meas tran voend_$kk find v(xrow0.vo) at=$&tsample
  meas tran tcds_$kk when v(cds)=0.9 fall=$kk
  let tcds = tcds_$kk
  let tclamp = tcds - 100n
  meas tran vocds_$kk find v(xrow0.vo) at=$&tclamp
  meas tran sig_$kk find v(col) when v(rcl)=0.9 rise=$&first
  meas tran bit_$kk find v(colbit) when v(rcl)=0.9 rise=$&first
  meas tran ref_$kk find v(col) when v(sel0)=0.9 fall=$kk
  let k = k + 1
end
* vo of the near frame at the strobe against the column's vref; the drawn pixel trips about 65 mV above vref
meas tran vo_strobe find v(xrow0.vo) when v(strobe)=0.9 rise=4
meas tran vref_strobe find v(vref) when v(strobe)=0.9 rise=4
let near_above_vref_mv = 1e3*(vo_strobe - vref_strobe)
echo "near_above_vref_mv = $&near_above_vref_mv"
.endc

.end
