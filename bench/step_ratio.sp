* step_ratio: the subtraction network alone with mismatch off, for the rebuild's C_sub/C_int

.include bench/common/ratio.inc

.tran 10n 1u

.control
run
meas tran ratio_before find v(ratio_vi) at=0.15u
meas tran ratio_plate find v(ratio_vi) at=0.55u
meas tran ratio_output find v(ratio_vi) at=0.95u
* the same 0.7 V on either capacitor: the ratio of the two moves of vi is C_sub/C_int
let ratio = (ratio_plate - ratio_before) / (ratio_plate - ratio_output)
echo "subnet_ratio = $&ratio"
.endc

.end
