* leak: drift of the integration node and of the held sample at 70 C, dark and near V_top, with no clock

.include spice/pixel.spice
.include bench/common/column.inc

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
.param isaturate=30n
* the bright sample is aimed at vdd - 0.2 V, near V_top, by two short runs that set tbright
.param ibright=5n tbright=12u

* gmin puts gmin*(VDD - 2*V_hold) into a hold node, 0.25 fA between V_top and dark at 1e-16,
* so the held level is judged at 1e-17 and checked at 1e-18
.option gmin=1e-16

vpix vpix 0 {vdd}
vsf vsf 0 {vdd}
vdrv vdrv 0 {vdd}

* row a integrates for the whole run with its sample switch closed
va_rst a_rst_in 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
va_cds a_cds_in 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0)
xbuf_a_rst a_rst_in 0 0 vdrv vdrv a_rst sky130_fd_sc_hd__buf_4
xbuf_a_cds a_cds_in 0 0 vdrv vdrv a_cds sky130_fd_sc_hd__buf_4
xbuf_a_sh vdrv 0 0 vdrv vdrv a_sh sky130_fd_sc_hd__buf_4
ca_rst a_rst 0 1p
ca_cds a_cds 0 1p
ca_sh a_sh 0 1p

* row b samples at 16 us and is parked in reset for the readout wait, as in a frame
vb_rst b_rst_in 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 17u 0 17.002u {vdd})
vb_cds b_cds_in 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0)
vb_sh b_sh_in 0 pwl(0 {vdd} 16u {vdd} 16.002u 0)
xbuf_b_rst b_rst_in 0 0 vdrv vdrv b_rst sky130_fd_sc_hd__buf_4
xbuf_b_cds b_cds_in 0 0 vdrv vdrv b_cds sky130_fd_sc_hd__buf_4
xbuf_b_sh b_sh_in 0 0 vdrv vdrv b_sh sky130_fd_sc_hd__buf_4
cb_rst b_rst 0 1p
cb_cds b_cds 0 1p
cb_sh b_sh 0 1p

* shared lines
vclr_in clr_in 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vlow low 0 0
xbuf_clr clr_in 0 0 vdrv vdrv clr sky130_fd_sc_hd__buf_4
xbuf_low low 0 0 vdrv vdrv quiet sky130_fd_sc_hd__buf_4
cclr clr 0 1p
cquiet quiet 0 1p
rstep quiet step 1k
cstep step 0 5p

* integrating row: dark, bright, saturated
xa_dark a_pd0 a_rst clr a_cds quiet a_sh quiet quiet quiet step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ca_pd0 a_pd0 0 40f
xa_bright a_pd1 a_rst clr a_cds quiet a_sh quiet quiet quiet step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ia_pd1 a_pd1 0 pwl(0 0 1u 0 1.01u {ibright} {tbright} {ibright} {tbright + 10n} 0)
ca_pd1 a_pd1 0 40f
xa_saturated a_pd2 a_rst clr a_cds quiet a_sh quiet quiet quiet step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ia_pd2 a_pd2 0 {isaturate}
ca_pd2 a_pd2 0 40f

* holding row: dark, bright, saturated
xb_dark b_pd0 b_rst clr b_cds quiet b_sh quiet quiet quiet step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
cb_pd0 b_pd0 0 40f
xb_bright b_pd1 b_rst clr b_cds quiet b_sh quiet quiet quiet step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ib_pd1 b_pd1 0 pwl(0 0 1u 0 1.01u {ibright} {tbright} {ibright} {tbright + 10n} 0)
cb_pd1 b_pd1 0 40f
xb_saturated b_pd2 b_rst clr b_cds quiet b_sh quiet quiet quiet step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ib_pd2 b_pd2 0 {isaturate}
cb_pd2 b_pd2 0 40f

.save v(xa_dark.vo) v(xa_bright.vo) v(xb_dark.vo) v(xb_bright.vo)
+ v(xb_dark.xcore.xreadout.sf_gate) v(xb_bright.xcore.xreadout.sf_gate) v(vim) v(vpix)

.control
* bright pulse length from the slope of a short run
tran 10n 6u
meas tran slope_start find v(xb_bright.vo) at=3u
meas tran slope_end find v(xb_bright.vo) at=6u
let slope = (slope_end - slope_start)/3u
let vbright = v(vpix)[0] - 0.2
if slope < 1e4
  echo "leak: the bright pixel does not integrate"
  quit 1
end
let tbright = 3u + (vbright - slope_start)/slope
let tcheck = tbright + 2u
set slope = "$&slope"
set vbright = "$&vbright"
set tbright = "$&tbright"
set tcheck = "$&tcheck"
alterparam tbright = $tbright
reset

* one correction from a run to the end of the pulse
tran 10n $tcheck
let tsample = $tcheck - 0.5u
meas tran bright_end find v(xb_bright.vo) at=$&tsample
let tbright = $tbright + ($vbright - bright_end)/$slope
alterparam tbright = $&tbright
reset

* each gmin gives four drifts over 50 ms and the held difference over 57 ms, referred to vo
foreach run 0 1
  if $run = 0
    option gmin=1e-17
  else
    option gmin=1e-18
  end
  tran 10u 57.02m
  meas tran vo_dark_start find v(xa_dark.vo) at=20u
  meas tran vo_dark_end find v(xa_dark.vo) at=50.02m
  meas tran vo_bright_start find v(xa_bright.vo) at=20u
  meas tran vo_bright_end find v(xa_bright.vo) at=50.02m
  meas tran sample_dark find v(xb_dark.vo) at=15.9u
  meas tran sample_bright find v(xb_bright.vo) at=15.9u
  meas tran gate_dark_start find v(xb_dark.xcore.xreadout.sf_gate) at=20u
  meas tran gate_bright_start find v(xb_bright.xcore.xreadout.sf_gate) at=20u
  meas tran gate_dark_50 find v(xb_dark.xcore.xreadout.sf_gate) at=50.02m
  meas tran gate_bright_50 find v(xb_bright.xcore.xreadout.sf_gate) at=50.02m
  meas tran gate_dark_57 find v(xb_dark.xcore.xreadout.sf_gate) at=57.02m
  meas tran gate_bright_57 find v(xb_bright.xcore.xreadout.sf_gate) at=57.02m

  let gain = (gate_bright_start - gate_dark_start)/(sample_bright - sample_dark)
  let integrate_dark = abs(vo_dark_end - vo_dark_start)
  let integrate_bright = abs(vo_bright_end - vo_bright_start)
  let hold_dark = abs(gate_dark_50 - gate_dark_start)/gain
  let hold_bright = abs(gate_bright_50 - gate_bright_start)/gain
  let held = ((gate_bright_57 - gate_bright_start) - (gate_dark_57 - gate_dark_start))/gain

  * vectors stay with their plot, so each run's results are kept in variables
  set drift_$run = "$&integrate_dark $&integrate_bright $&hold_dark $&hold_bright"
  set held_$run = "$&held"
  set gain_$run = "$&gain"
  set level_$run = "$&sample_dark $&sample_bright"
end

compose drift_first values $drift_0
compose drift_second values $drift_1
let drift_mv = 1e3*vecmax(drift_first)
let drift_gmin_pct = 100*abs(vecmax(drift_second) - vecmax(drift_first))/vecmax(drift_first)
let held_signed_mv = 1e3*$held_0
let held_level_mv = abs(held_signed_mv)
let held_level_gmin_pct = 100*abs($held_1 - $held_0)/abs($held_0)
let integrate_dark_mv = 1e3*drift_first[0]
let integrate_bright_mv = 1e3*drift_first[1]
let hold_dark_mv = 1e3*drift_first[2]
let hold_bright_mv = 1e3*drift_first[3]
compose levels values $level_0
let dark_level = levels[0]
let bright_level = levels[1]
let gain_k = $gain_0

echo "drift_mv = $&drift_mv"
echo "drift_gmin_pct = $&drift_gmin_pct"
echo "held_level_mv = $&held_level_mv"
echo "held_level_gmin_pct = $&held_level_gmin_pct"
echo "held_signed_mv = $&held_signed_mv"
echo "integrate_dark_mv = $&integrate_dark_mv"
echo "integrate_bright_mv = $&integrate_bright_mv"
echo "hold_dark_mv = $&hold_dark_mv"
echo "hold_bright_mv = $&hold_bright_mv"
echo "dark_level = $&dark_level"
echo "bright_level = $&bright_level"
echo "gain_k = $&gain_k"
.endc

.end
