* readout chain, cds_sf with colload

.option gmin=1e-15

vdd vdd 0 {vdd}
vss vss 0 0
vclamp vclamp 0 1.0
btemp temperature 0 v=temper

* column bias master
ibl vdd vbl 1u
rbl vdd vbl 100meg
cbl vdd vbl 1p
xmaster vbl vbl vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* integrator outputs of two rows
* every frame opens with a 0.2 v step of vo_a inside the clamp, so the charge
* drawn from vclamp gives c_cds for the kt/c estimate.
vina ina 0 PWL(
+ 0 0.5 0.05u 0.7 0.2u 0.7 0.22u 0.5 1u 0.5 3u 0.27 4.5u 0.27 4.7u 0.5 20u 0.5 20.05u 0.7
+ 20.2u 0.7 20.22u 0.5 21u 0.5 23u 0.3 24.5u 0.3 24.7u 0.5 40u 0.5 40.05u 0.7 40.2u 0.7
+ 40.22u 0.5 41u 0.5 43u 0.45 44.5u 0.45 44.7u 0.5 60u 0.5 60.05u 0.7 60.2u 0.7 60.22u 0.5
+ 61u 0.5 63u 0.6 64.5u 0.6 64.7u 0.5 80u 0.5 80.05u 0.7 80.2u 0.7 80.22u 0.5 81u 0.5
+ 83u 0.8 84.5u 0.8 84.7u 0.5 100u 0.5 100.05u 0.7 100.2u 0.7 100.22u 0.5 101u 0.5
+ 103u 1.0 104.5u 1.0 104.7u 0.5 120u 0.5 120.05u 0.7 120.2u 0.7 120.22u 0.5 121u 0.5
+ 123u 1.2 124.5u 1.2 124.7u 0.5 140u 0.5 140.05u 0.7 140.2u 0.7 140.22u 0.5 141u 0.5
+ 143u 1.4 144.5u 1.4 144.7u 0.5 160u 0.5 160.05u 0.7 160.2u 0.7 160.22u 0.5 161u 0.5
+ 163u {vdd-0.26} 164.5u {vdd-0.26} 164.7u 0.5 180u 0.5 180.05u 0.7 180.2u 0.7 180.22u 0.5
+ 181u 0.5 183u 1.6 184.5u 1.6 184.7u 0.5 200u 0.5)
ra ina vo_a 30k
vinb inb 0 PWL(
+ 0 0.5 1u 0.5 3u 1.4 4.5u 1.4 4.7u 0.5 21u 0.5 23u 1.4 24.5u 1.4 24.7u 0.5 41u 0.5
+ 43u 1.4 44.5u 1.4 44.7u 0.5 61u 0.5 63u 1.4 64.5u 1.4 64.7u 0.5 81u 0.5 83u 1.4
+ 84.5u 1.4 84.7u 0.5 101u 0.5 103u 1.4 104.5u 1.4 104.7u 0.5 121u 0.5 123u 1.4 124.5u 1.4
+ 124.7u 0.5 141u 0.5 143u 1.4 144.5u 1.4 144.7u 0.5 161u 0.5 163u 1.4 164.5u 1.4
+ 164.7u 0.5 181u 0.5 183u 1.4 184.5u 1.4 184.7u 0.5)
rb inb vo_b 30k

* global and row lines
* rcl is as short as the sequencer makes it, so a clamp released before col has
* slewed down after a bright frame shows in reference_spread_mv.
vsh sh 0 PULSE({vdd} 0 4u 2n 2n 15.996u 20u)
vcds cds 0 PULSE({vdd} 0 0.5u 2n 2n 19.496u 20u)
vrcl rcl 0 PULSE(0 {vdd} 6u 2n 2n 0.5u 10u)
vsela sel_a 0 PULSE(0 {vdd} 10u 2n 2n 9.8u 20u)
vselb sel_b 0 PULSE(0 {vdd} 4.8u 2n 2n 5u 20u)

xa vo_a vclamp cds rcl sh sel_a col vdd vdd vss cds_sf
xb vo_b vclamp cds rcl sh sel_b col vdd vdd vss cds_sf
xcol col colbit vbl vdd vss colload
ccol col 0 2p
ccolbit colbit 0 2p

* the column's other pixels on col and colbit, held in reset with their amplifiers off
.include spice/pixel.spice
.include bench/common/column_rest.inc
vrest_vim rest_vim 0 0.5
xrest vdd vdd cds rcl sh vss vss vss vclamp rest_vim vclamp vdd vdd vss vss col colbit vdd vss column_rest
+ copies=0 bus=1022 idark=0

* row a stores b = 1, row b stores b = 0
xbit_a colbit sel_a bit_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xbit_b bit_mid vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42

.control
tran 2n 200u 0 10n
let vsup = v(vdd)[0]
let vrst = 0.5
let tkelvin = v(temperature)[0] + 273.15
compose level values 0.27 0.3 0.45 0.6 0.8 1.0 1.2 1.4 0 1.6
let level[8] = vsup - 0.26
let frames = length(level)
let gate_clamp = level*0
let gate_hold = level*0
let gate_kept = level*0
let col_signal = level*0
let col_reference = level*0
let settle_sel = level*0
let settle_rcl = level*0

let i = 0
while i < frames
  let t0 = i*20u

  let tq = t0 + 0.45u
  meas tran sample find v(xa.sf_gate) at=$&tq
  let gate_clamp[i] = sample
  let tq = t0 + 3.95u
  meas tran sample find v(xa.sf_gate) at=$&tq
  let gate_hold[i] = sample

  * only the rcl pulse of row b is checked. the floating follower source of an
  * unselected row creeps up and pulls the gate with it, which reverses on select.
  let tq = t0 + 5.95u
  meas tran sample find v(xa.sf_gate) at=$&tq
  let tq = t0 + 7.05u
  meas tran sample_late find v(xa.sf_gate) at=$&tq
  let gate_kept[i] = sample_late - sample

  let tq = t0 + 15.95u
  meas tran sample find v(col) at=$&tq
  let col_signal[i] = sample
  let tq = t0 + 19.75u
  meas tran sample find v(col) at=$&tq
  let col_reference[i] = sample

  let tstart = t0 + 10u
  let tstop = t0 + 15.95u
  let outside = (abs(v(col) - col_signal[i]) gt 0.5m) * (time gt tstart) * (time lt tstop)
  let settle_sel[i] = max(vecmax(outside*time) - tstart, 0)

  let tstart = t0 + 16.502u
  let tstop = t0 + 19.75u
  let outside = (abs(v(col) - col_reference[i]) gt 0.5m) * (time gt tstart) * (time lt tstop)
  let settle_rcl[i] = max(vecmax(outside*time) - tstart, 0)

  let i = i + 1
end

* kt/c estimate from the charges of the three samples
meas tran charge_cds integ i(vclamp) from=0.1u to=0.45u
let cap_cds = abs(charge_cds)/0.2
let input_current = (v(ina) - v(vo_a))/30k
meas tran charge_hold integ input_current from=100.9u to=103.9u
let cap_hold = charge_hold/(level[5] - vrst)
meas tran gate_signal find v(xa.sf_gate) at=155.95u
meas tran gate_reference find v(xa.sf_gate) at=157.5u
meas tran charge_rcl integ i(vclamp) from=156u to=157.5u
let cap_rcl = abs(charge_rcl/(gate_signal - gate_reference))

* bit line edges, row a pulls down
let half = vsup/2
meas tran colbit_fall when v(colbit)=$&half fall=1 from=10u
meas tran colbit_rise when v(colbit)=$&half rise=1 from=19.8u
let colbit_fall_us = 1e6*(colbit_fall - 10u)
let colbit_rise_us = 1e6*(colbit_rise - 19.8u)

* fits over the vo range of the corner, frames 1 to 8
let x = level[1,8] - vrst
let y = gate_hold[1,8] - gate_clamp[1,8]
let gain_k = (mean(x*y) - mean(x)*mean(y)) / (mean(x*x) - mean(x)^2)
let ds = col_signal - col_reference
let y = ds[1,8]
let ds_gain = (mean(x*y) - mean(x)*mean(y)) / (mean(x*x) - mean(x)^2)
let ds_offset_mv = 1e3*(mean(y) - ds_gain*mean(x))
let residual = y - (ds_offset_mv*1m + ds_gain*x)
let ds_lin_pct = 100*vecmax(abs(residual)) / (ds_gain*(level[8] - level[1]))
let x = level[1,9] - vrst
let y = ds[1,9]
let slope16 = (mean(x*y) - mean(x)*mean(y)) / (mean(x*x) - mean(x)^2)
let residual = y - (mean(y) - slope16*mean(x) + slope16*x)
let ds_lin16_pct = 100*vecmax(abs(residual)) / (slope16*(1.6 - 0.3))

let kt = 1.380649e-23*tkelvin
let ktc_sf_mv = 1e3*sqrt(kt*(gain_k/cap_cds + gain_k^2/cap_hold + 1/cap_rcl))
let cap_cds_ff = cap_cds*1e15
let cap_hold_ff = cap_hold*1e15
let cap_rcl_ff = cap_rcl*1e15


let settle_sel_us = 1e6*vecmax(settle_sel)
let settle_rcl_us = 1e6*vecmax(settle_rcl)
let reference_spread_mv = 1e3*(vecmax(col_reference[1,8]) - vecmin(col_reference[1,8]))
let unselected_kept_mv = 1e3*vecmax(abs(gate_kept))
let gate_min = vecmin(gate_hold)
let gate_max = gate_hold[8]

* figures
echo "gain_k = $&gain_k"
echo "ds_gain = $&ds_gain"
echo "ds_offset_mv = $&ds_offset_mv"
echo "ds_lin_pct = $&ds_lin_pct"
echo "ds_lin16_pct = $&ds_lin16_pct"
echo "ktc_sf_mv = $&ktc_sf_mv"
echo "cap_cds_ff = $&cap_cds_ff"
echo "cap_hold_ff = $&cap_hold_ff"
echo "cap_rcl_ff = $&cap_rcl_ff"
echo "settle_sel_us = $&settle_sel_us"
echo "settle_rcl_us = $&settle_rcl_us"
echo "reference_spread_mv = $&reference_spread_mv"
echo "colbit_fall_us = $&colbit_fall_us"
echo "colbit_rise_us = $&colbit_rise_us"
echo "unselected_kept_mv = $&unselected_kept_mv"
echo "gate_min = $&gate_min"
echo "gate_max = $&gate_max"

* frame table
let i = 0
while i < frames
  let vo_level = level[i]
  let clamp_value = gate_clamp[i]
  let hold_value = gate_hold[i]
  let signal = col_signal[i]
  let reference = col_reference[i]
  let after_sel = 1e6*settle_sel[i]
  let after_rcl = 1e6*settle_rcl[i]
  let kept = 1e3*gate_kept[i]
  echo "frame $&i: vo $&vo_level gate $&clamp_value $&hold_value col $&signal $&reference settle_us $&after_sel $&after_rcl kept_mv $&kept"
  let i = i + 1
end
.endc
.end
