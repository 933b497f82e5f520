* kick: shift of the integrated output when the comparator decides 0 and when it decides 1

.include spice/pixel.spice
.include bench/common/column.inc
.include build/lines_frame.inc
.include bench/common/drivers.inc

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
.param dvstep=0.7 tramp=7.8u
.param inear=1.8n

vpix vpix 0 {vdd}
vsf vsf 0 {vdd}

* step line held still, so only the decision and the latch differ
vstep_low step_low 0 0
rstep_low step_low quiet_step 1k
cquiet_step quiet_step 0 53p

xrow0 pd0 rst clr cds rcl sh en strobe sel0 quiet_step vref_row vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ipd0 pd0 0 {inear}
cpd0 pd0 0 40f

* frame 1 settles, frame 2 decides 0, frame 3 decides 1, from a bench vref apart from bias
* Frame 3 puts vref between the reset level and vo at the strobe, as in a bright pixel. The
* comparator's pair is live through the frame, so a vref below the reset level would load vo
* differently at reset release and move the reset injection, which no pixel sees.
vforce force 0 pwl(0 {vdd-0.2} 73u {vdd-0.2} 73.01u 0.7)
rforce force vref_row 1k

.tran 100n 99u
.save v(xrow0.vo) v(xrow0.xcore.b) v(sh)

.control
run
meas tran tend_2 when v(sh)=0.9 fall=2
meas tran tend_3 when v(sh)=0.9 fall=3
meas tran vo_decide0 find v(xrow0.vo) at=$&tend_2
meas tran vo_decide1 find v(xrow0.vo) at=$&tend_3
meas tran bit_decide0 find v(xrow0.xcore.b) at=$&tend_2
meas tran bit_decide1 find v(xrow0.xcore.b) at=$&tend_3
let shift_mv = 1e3 * abs(vo_decide1 - vo_decide0)
* a decision that did not take is no measurement
if (bit_decide0 > 0.9) | (bit_decide1 < 0.9)
  echo "kick: the forced decisions did not take"
  let shift_mv = 1e3
end
echo "shift_mv = $&shift_mv"
.endc

.end
