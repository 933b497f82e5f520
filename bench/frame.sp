* frame: two rows of one column through whole frames with the sequencer

.include spice/pixel.spice
.include bench/common/column.inc
.include bench/common/column_rest.inc
.include bench/common/cosim.inc
.include bench/common/drivers.inc
.include bench/common/ratio.inc
.model sequence d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_frame.vvp"]

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
.param dvstep=0.7 tramp=7.8u
.param inear=1.8n idark=0.05n idim=1.2n
* bright frame at 1.3 times the single-exposure full well C_int*S/T_int
* C_int*S is estimated for the corner's supply from the range bench and the corner's capacitors
.param charge_est={vdd < 1.75 ? 50f : (vdd > 1.85 ? 54.7f : 53f)}
.param ibright={1.3*charge_est/20u}

* frames start every 36 us, the first integration at 6.1 us
.param f2=37u f3=73u f4=109u f5=145u

* pixel supplies
vpix vpix 0 {vdd}
vsf vsf 0 {vdd}

* row 0, near the threshold, then dark, dim and bright
xrow0 pd0 rst clr cds rcl sh en strobe sel0 step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ipd0 pd0 0 pwl(0 {inear} {f3} {inear} {f3+10n} {idark} {f4} {idark} {f4+10n} {idim} {f5} {idim} {f5+10n} {ibright})
cpd0 pd0 0 40f

* row 1, dim, read after row 0
xrow1 pd1 rst clr cds rcl sh en strobe sel1 step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ipd1 pd1 0 {idim}
cpd1 pd1 0 40f

* a pixel of a second column near the threshold, its own vref line forcing b = 0 in frame 2 and b = 1 in frame 3
* frame 1 settles from power-up and is not judged
xforce pdf rst clr cds rcl sh en strobe sel0 step vref_force vim vclamp vbp vcp vcn vbn col_force colbit_force
+ vsf vpix 0 pixel
ipdf pdf 0 {inear}
cpdf pdf 0 40f
vforce force 0 pwl(0 1.1 {f3} 1.1 {f3+10n} 0.7)
rforce force vref_force 1k
cforce vref_force 0 2p
xcolumn_force col_force colbit_force vbl vbias 0 colload
ccol_force col_force 0 2p
ccolbit_force colbit_force 0 2p

xrest rst clr cds rcl sh en strobe step vref vim vclamp vbp vcp vcn vbn col colbit vbias 0 column_rest
+ copies=1021 bus=1021
xrest_force rst clr cds rcl sh en strobe step vref_force vim vclamp vbp vcp vcn vbn col_force colbit_force vbias 0
+ column_rest copies=0 bus=1022

* bench settings as voltages, for the measurement script
vset_inear set_inear 0 {inear*1e9}
vset_idark set_idark 0 {idark*1e9}
vset_idim set_idim 0 {idim*1e9}
vset_ibright set_ibright 0 {ibright*1e9}


* the sparse direct solver cuts the run time of this many drawn pixels by a third
.option klu
.tran 100n 186u
.save v(col) v(colbit) v(step) v(rst) v(sh) v(cds) v(rcl) v(sel0) v(sel1) v(strobe)
+ v(xrow0.vo) v(xrow1.vo) v(xratio.vo) v(ratio_step) v(vref) v(vim) v(col_force) v(colbit_force)
+ v(set_inear) v(set_idark) v(set_idim) v(set_ibright)
+ v(xrow0.xcore.xreadout.hold) v(xrow0.xcore.xreadout.sf_gate)

.control
run

meas tran ratio_vo_held find v(xratio.vo) at=10.9u
meas tran ratio_vo_stepped find v(xratio.vo) at=13u
meas tran ratio_step_held find v(ratio_step) at=10.9u
meas tran ratio_step_stepped find v(ratio_step) at=13u
let ratio = (ratio_vo_held - ratio_vo_stepped) / (ratio_step_stepped - ratio_step_held)
echo "subnet_ratio = $&ratio"

let k = 1
while k <= 5
  set kk = $&k
  meas tran trel_$kk when v(rst)=0.9 fall=$kk
  meas tran tend_$kk when v(sh)=0.9 fall=$kk
  let trel = trel_$kk
  let tend = tend_$kk
  * vo is read 100 ns before each switch opens, because the switch kicks vo as it opens
  let tsample = tend - 100n
  meas tran step0_$kk find v(step) at=$&trel
  meas tran step1_$kk find v(step) at=$&tend
  meas tran vomin0_$kk min v(xrow0.vo) from=$&trel to=$&tend
  meas tran vomax0_$kk max v(xrow0.vo) from=$&trel to=$&tend
  meas tran voend0_$kk find v(xrow0.vo) at=$&tsample
  meas tran tcds_$kk when v(cds)=0.9 fall=$kk
  let tcds = tcds_$kk
  let tclamp = tcds - 100n
  meas tran vocds0_$kk find v(xrow0.vo) at=$&tclamp
  meas tran vomin1_$kk min v(xrow1.vo) from=$&trel to=$&tend
  meas tran vomax1_$kk max v(xrow1.vo) from=$&trel to=$&tend
  meas tran voend1_$kk find v(xrow1.vo) at=$&tsample
  let first = 2*k - 1
  let second = 2*k
  meas tran sig0_$kk find v(col) when v(rcl)=0.9 rise=$&first
  meas tran bit0_$kk find v(colbit) when v(rcl)=0.9 rise=$&first
  meas tran ref0_$kk find v(col) when v(sel0)=0.9 fall=$kk
  meas tran hold0_$kk find v(xrow0.xcore.xreadout.hold) at=$&tend
  meas tran gate0_$kk find v(xrow0.xcore.xreadout.sf_gate) when v(rcl)=0.9 rise=$&first
  meas tran clamp0_$kk find v(xrow0.xcore.xreadout.sf_gate) at=$&trel
  meas tran sigf_$kk find v(col_force) when v(rcl)=0.9 rise=$&first
  meas tran bitf_$kk find v(colbit_force) when v(rcl)=0.9 rise=$&first
  meas tran reff_$kk find v(col_force) when v(sel0)=0.9 fall=$kk
  meas tran sig1_$kk find v(col) when v(rcl)=0.9 rise=$&second
  meas tran bit1_$kk find v(colbit) when v(rcl)=0.9 rise=$&second
  meas tran ref1_$kk find v(col) when v(sel1)=0.9 fall=$kk
  let k = k + 1
end
meas tran inear_na find v(set_inear) at=1u
meas tran idark_na find v(set_idark) at=1u
meas tran idim_na find v(set_idim) at=1u
meas tran ibright_na find v(set_ibright) at=1u
.endc

.end
