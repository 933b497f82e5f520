* swing: one slow ramp of the integrator without subtraction, and one below the reset level

.include spice/pixel.spice
.include bench/common/column.inc
.include build/lines_swing.inc
.include bench/common/drivers.inc

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
.param dvstep=0.7 tramp=36u
* 1 nA ramps vo at 20 mV/us, past the top of the range within the 90 us integration
.param iramp=1n

vpix vpix 0 {vdd}
vsf vsf 0 {vdd}

* step line held low, so the bit cannot subtract, and the comparator left off: its kick on vo
* recovers before the end of integration and is judged by the kick bench
ven_low en_low 0 0
ren_low en_low en_idle 1k
cen_idle en_idle 0 1p
vstep_low step_low 0 0
rstep_low step_low quiet_step 1k
cquiet_step quiet_step 0 53p

xrow0 pd0 rst clr cds rcl sh en_idle strobe sel0 quiet_step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ipd0 pd0 0 {iramp}
cpd0 pd0 0 40f

* a current into vi walks vo down through the room left for a subtracted pixel
xrow1 pd1 rst clr cds rcl sh en_idle strobe sel1 quiet_step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ipd1 0 pd1 {iramp}
cpd1 pd1 0 40f

.tran 50n 105u
.save v(xrow0.vo) v(xrow1.vo) v(rst) v(sh)

.control
run
meas tran trel when v(rst)=0.9 fall=1
meas tran tend when v(sh)=0.9 fall=1
meas tran vo_release find v(xrow0.vo) at=$&trel
meas tran vo_top max v(xrow0.vo) from=$&trel to=$&tend
meas tran vo_bottom min v(xrow1.vo) from=$&trel to=$&tend
linearize v(xrow0.vo) v(xrow1.vo)
wrdata swing.txt v(xrow0.vo) v(xrow1.vo)
.endc

.end
