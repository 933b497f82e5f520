* psrr: 50 mVpp at 10 kHz on every supply, double-sampled value over frames at evenly spread ripple phases

.include spice/pixel.spice
.include bench/common/column.inc
.include bench/common/column_rest.inc
.include build/lines_psrr.inc
.include bench/common/drivers.inc

* T_int of 48 us and a 62.5 us frame: eight frames step the ripple phase by 225 degrees
.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=25m
.param dvstep=0.7 tramp=19u
* half the single-exposure swing at T_int = 48 us
.param isignal=0.5n

vpix vpix 0 dc {vdd} sin({vdd} {ripple} 10k)
vsf vsf 0 dc {vdd} sin({vdd} {ripple} 10k)

xrow0 pd0 rst clr cds rcl sh en strobe sel0 step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ipd0 pd0 0 {isignal}
cpd0 pd0 0 40f

xrest rst clr cds rcl sh en strobe step vref vim vclamp vbp vcp vcn vbn col colbit vpix 0 column_rest
+ copies=1022 bus=1022

* frame 1 settles from power-up; frames 2 to 9 are measured
* the sparse direct solver cuts the run time of this many drawn pixels by a third
.option klu
.tran 100n 568u
.save v(col) v(colbit) v(rst) v(rcl) v(sel0)

.control
run
let k = 2
while k <= 9
  set kk = $&k
  let first = 2*k - 1
  meas tran trel_$kk when v(rst)=0.9 fall=$kk
  meas tran sig_$kk find v(col) when v(rcl)=0.9 rise=$&first
  meas tran bit_$kk find v(colbit) when v(rcl)=0.9 rise=$&first
  meas tran ref_$kk find v(col) when v(sel0)=0.9 fall=$kk
  let k = k + 1
end
.endc

.end
