* noise: integrate and readout phases from .noise plus sampled kT/C, an estimate

.include spice/pixel.spice
.include bench/common/column.inc
.include bench/common/column_rest.inc

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
* the band of the integrate phase starts at 1/(2 T_int)
.param tint=20u

vpix vpix 0 {vdd}
vsf vsf 0 {vdd}

* control lines held for each phase by alter
vrst rst 0 0
vclr clr 0 0
vcds cds 0 0
vsh sh 0 {vdd}
ven en 0 0
vstrobe strobe 0 0
vsel sel 0 0
vrcl rcl 0 0
vstep_low step_low 0 0
rstep_low step_low quiet_step 1k
cquiet_step quiet_step 0 53p

xrow0 pd0 rst clr cds rcl sh en strobe sel quiet_step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
cpd0 pd0 0 40f
ipd0 pd0 0 dc 0 ac 1
* holds the integrator's DC point while rst is low, open above a few Hz
* ngspice joins a top-level node named xrow0.vo to the pixel's inner vo
lhold xrow0.vo pd0 1e9

* the column's other pixels on col and colbit only: copied onto the bias lines, one pixel's
* noise currents would add as 1022 coherent copies
xrest rst clr cds rcl sh en strobe quiet_step vref vim vclamp vbp vcp vcn vbn col colbit vpix 0 column_rest
+ copies=0 bus=1022

* a second readout stage alone gives the coupling k and the follower gain g
xgain gain_vo vclamp gain_cds gain_rcl gain_sh gain_sel col_gain vsf vpix 0 cds_sf
xgain_load col_gain gain_colbit vbl vbias 0 colload
cgain_col col_gain 0 2p
xgain_rest rst clr cds rcl sh en strobe quiet_step vref vim vclamp vbp vcp vcn vbn col_gain gain_colbit vpix 0
+ column_rest copies=0 bus=1023
vgain_vo gain_vo 0 pwl(0 0.5 2u 0.5 2.1u 0.7)
vgain_sh gain_sh 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
vgain_cds gain_cds 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vgain_sel gain_sel 0 pwl(0 0 4u 0 4.002u {vdd})
vgain_rcl gain_rcl 0 pwl(0 0 6.2u 0 6.202u {vdd} 6.7u {vdd} 6.702u 0)

.control
tran 10n 8.5u
meas tran gate_before find v(xgain.sf_gate) at=1.9u
meas tran gate_after find v(xgain.sf_gate) at=2.9u
meas tran gate_signal find v(xgain.sf_gate) at=6.1u
meas tran gate_reference find v(xgain.sf_gate) at=8.4u
meas tran col_signal find v(col_gain) at=6.1u
meas tran col_reference find v(col_gain) at=8.4u
let coupling = (gate_after - gate_before) / 0.2
let follower = (col_signal - col_reference) / (gate_signal - gate_reference)
let supply = v(vpix)[0]
* vectors stay with their plot, so results are kept in variables
set high = "$&supply"
set coupling = "$&coupling"
set follower = "$&follower"

* integrate phase
alter vrst dc = 0
alter vcds dc = 0
alter vsh dc = $high
noise v(xrow0.vo) ipd0 dec 20 25k 1g
set integrate = "$&onoise_total"

* readout with the row's clamp closed
alter vrst dc = $high
alter vsh dc = 0
alter vsel dc = $high
alter vrcl dc = $high
noise v(col) ipd0 dec 20 10 10g
set readout = "$&onoise_total"
noise v(xrow0.xcore.xreadout.sf_gate) ipd0 dec 20 10 10g
set clamp = "$&onoise_total"

* sample and hold closed during the clamp
alter vsel dc = 0
alter vrcl dc = 0
alter vsh dc = $high
alter vcds dc = $high
noise v(xrow0.xcore.xreadout.hold) ipd0 dec 20 10 10g
set hold = "$&onoise_total"

let gain = $follower * $coupling
let total = sqrt(2 * ($readout^2 + ($follower * $clamp)^2) + gain^2 * ($hold^2 + 2 * $integrate^2))
let out_noise_mv = 1e3 * total
let integrate_mv = 1e3 * $integrate
let readout_mv = 1e3 * $readout
let clamp_mv = 1e3 * $clamp
let hold_mv = 1e3 * $hold
echo "coupling_k = $coupling"
echo "follower_g = $follower"
echo "integrate_mv = $&integrate_mv"
echo "readout_mv = $&readout_mv"
echo "clamp_ktc_mv = $&clamp_mv"
echo "hold_ktc_mv = $&hold_mv"
echo "out_noise_mv = $&out_noise_mv"
.endc

.end
