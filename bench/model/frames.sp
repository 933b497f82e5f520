* model frames: whole pixels through one frame at the photocurrents that the model places

.include spice/pixel.spice
.include bench/common/column.inc
.include build/lines_frame.inc
.include bench/common/drivers.inc
.include points.inc

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
.param dvstep=0.7 tramp=7.8u

vpix vpix 0 {vdd}
vsf vsf 0 {vdd}
vlow low 0 0

* each point is read on a column of its own after the exposure, so its bit shows on its own colbit
.subckt point stepline rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low current=1n
xpixel pd rst clr cds low sh en strobe readbit stepline vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
rcol col 0 10meg
rcolbit colbit vpix 1meg
ccolbit colbit 0 10f
ipd pd 0 {current}
cpd pd 0 40f
vcurrent set_current 0 {current*1e9}
.ends point

vreadbit readbit_in 0 pwl(0 0 26.2u 0 26.202u {vdd})
xbuf_readbit readbit_in 0 0 vdrv vdrv readbit sky130_fd_sc_hd__buf_4
creadbit readbit 0 1p

xp1 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point current={point1}
xp2 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point current={point2}
xp3 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point current={point3}
xp4 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point current={point4}
xp5 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point current={point5}
xp6 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point current={point6}

.tran 100n 26.5u
.save v(step) v(rst) v(cds) v(sh) v(strobe) v(vpix)
+ v(xp1.xpixel.vo) v(xp2.xpixel.vo) v(xp3.xpixel.vo) v(xp4.xpixel.vo) v(xp5.xpixel.vo) v(xp6.xpixel.vo)
+ v(xp1.colbit) v(xp2.colbit) v(xp3.colbit) v(xp4.colbit) v(xp5.colbit) v(xp6.colbit)
+ v(xp1.set_current) v(xp2.set_current) v(xp3.set_current) v(xp4.set_current) v(xp5.set_current) v(xp6.set_current)

.control
run
let half = v(vpix)[0]/2
meas tran trel when v(rst)=$&half fall=1
meas tran tcds when v(cds)=$&half fall=1
meas tran tstrobe when v(strobe)=$&half rise=1
meas tran tend when v(sh)=$&half fall=1
* vo is read 100 ns before the clamp opens and before the sample is taken, because each
* switch kicks vo as it opens and the integrator takes a microsecond to recover
let tclamp = tcds - 100n
let tsample = tend - 100n
echo "tclamp = $&tclamp"
echo "tsample = $&tsample"
meas tran step_start find v(step) at=$&trel
meas tran step_end find v(step) at=$&tsample
foreach point 1 2 3 4 5 6
  meas tran i_$point find v(xp{$point}.set_current) at=1u
  meas tran vocds_$point find v(xp{$point}.xpixel.vo) at=$&tclamp
  meas tran voend_$point find v(xp{$point}.xpixel.vo) at=$&tsample
  let high_$point = v(vpix) - v(xp{$point}.colbit)
  meas tran bit_$point find high_$point at=26.45u
end
.endc
.end
