* step_ratio: the drawn pixel's C_sub/C_int with mismatch off, for the rebuild

.include spice/pixel.spice
.include bench/common/column.inc
.include bench/common/ratio.inc

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0

.tran 20n 14u
.save v(xratio.vo) v(ratio_step)

.control
run
meas tran ratio_vo_held find v(xratio.vo) at=10.9u
meas tran ratio_vo_stepped find v(xratio.vo) at=13u
meas tran ratio_step_held find v(ratio_step) at=10.9u
meas tran ratio_step_stepped find v(ratio_step) at=13u
let ratio = (ratio_vo_held - ratio_vo_stepped) / (ratio_step_stepped - ratio_step_held)
echo "subnet_ratio = $&ratio"
.endc

.end
