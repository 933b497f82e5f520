* model trip: the comparator and latch deciding on a pixel's ramp in the frame's timing, and C_sub/C_int

.include spice/pixel.spice
.include bench/common/column.inc
.include build/lines_frame.inc
.include bench/common/drivers.inc
.include bench/common/ratio.inc
.include points.inc

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
.param dvstep=0.7 tramp=7.8u

* A ramp from vim at the release reaches vref + offset at the strobe, as vo of a pixel
* whose photocurrent ends there. The latch shows the decision on b.
.subckt decider vref vim vbn en strobe clr b vdd offset=0
bvo ramp 0 v = time < {t_release} ? v(vim) : v(vim) + (v(vref) + {offset} - v(vim))*(time - {t_release})/({t_strobe} - {t_release})
rvo ramp vo 10k
cvo vo 0 20f
xcompare vo vref vbn en d vdd 0 comp
xlatch d strobe clr low b b_n colbit vdd 0 dff
vlow low 0 0
rcolbit colbit vdd 10meg
.ends decider

xd0 vref vim vbn en strobe clr b0 vbias decider offset=-0.030
xd1 vref vim vbn en strobe clr b1 vbias decider offset=-0.024
xd2 vref vim vbn en strobe clr b2 vbias decider offset=-0.018
xd3 vref vim vbn en strobe clr b3 vbias decider offset=-0.012
xd4 vref vim vbn en strobe clr b4 vbias decider offset=-0.006
xd5 vref vim vbn en strobe clr b5 vbias decider offset=0.000
xd6 vref vim vbn en strobe clr b6 vbias decider offset=0.006
xd7 vref vim vbn en strobe clr b7 vbias decider offset=0.012
xd8 vref vim vbn en strobe clr b8 vbias decider offset=0.018
xd9 vref vim vbn en strobe clr b9 vbias decider offset=0.024
xd10 vref vim vbn en strobe clr b10 vbias decider offset=0.030
xd11 vref vim vbn en strobe clr b11 vbias decider offset=0.036
xd12 vref vim vbn en strobe clr b12 vbias decider offset=0.042
xd13 vref vim vbn en strobe clr b13 vbias decider offset=0.048
xd14 vref vim vbn en strobe clr b14 vbias decider offset=0.054
xd15 vref vim vbn en strobe clr b15 vbias decider offset=0.060
xd16 vref vim vbn en strobe clr b16 vbias decider offset=0.066
xd17 vref vim vbn en strobe clr b17 vbias decider offset=0.072
xd18 vref vim vbn en strobe clr b18 vbias decider offset=0.078
xd19 vref vim vbn en strobe clr b19 vbias decider offset=0.084
xd20 vref vim vbn en strobe clr b20 vbias decider offset=0.090
xd21 vref vim vbn en strobe clr b21 vbias decider offset=0.096
xd22 vref vim vbn en strobe clr b22 vbias decider offset=0.102
xd23 vref vim vbn en strobe clr b23 vbias decider offset=0.108
xd24 vref vim vbn en strobe clr b24 vbias decider offset=0.114
xd25 vref vim vbn en strobe clr b25 vbias decider offset=0.120
xd26 vref vim vbn en strobe clr b26 vbias decider offset=0.126
xd27 vref vim vbn en strobe clr b27 vbias decider offset=0.132
xd28 vref vim vbn en strobe clr b28 vbias decider offset=0.138
xd29 vref vim vbn en strobe clr b29 vbias decider offset=0.144
xd30 vref vim vbn en strobe clr b30 vbias decider offset=0.150

.tran 100n {t_strobe + 1u}
.save v(vref) v(vbias) v(strobe) v(xratio.vo) v(ratio_step)
.save v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b16) v(b17) v(b18) v(b19) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25) v(b26) v(b27) v(b28) v(b29) v(b30)

.control
run
meas tran ratio_vo_held find v(xratio.vo) at=10.9u
meas tran ratio_vo_stepped find v(xratio.vo) at=13u
meas tran ratio_step_held find v(ratio_step) at=10.9u
meas tran ratio_step_stepped find v(ratio_step) at=13u
let ratio = (ratio_vo_held - ratio_vo_stepped) / (ratio_step_stepped - ratio_step_held)
echo "subnet_ratio = $&ratio"
let half = v(vbias)[0]/2
meas tran vref_v find v(vref) at=5u
meas tran strobe_edge when v(strobe)=$&half rise=1
let read = strobe_edge + 0.4u
let k = 0
while k < 31
  set kk = $&k
  meas tran decided_$kk find v(b$kk) at=$&read
  let k = k + 1
end
.endc
.end
