* power: frame average of the pixel's own supply current, dim and bright frames

.include spice/pixel.spice
.include bench/common/column.inc
.include build/lines_frame.inc
.include bench/common/drivers.inc

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
.param dvstep=0.7 tramp=7.8u
.param idim=1.2n ibright=3.4n

vpix vpix 0 {vdd}
vsf vsf 0 {vdd}

* frame 1 settles from power-up, frame 2 is dim, frame 3 bright
xrow0 pd0 rst clr cds rcl sh en strobe sel0 step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ipd0 pd0 0 pwl(0 {idim} 73u {idim} 73.01u {ibright})
cpd0 pd0 0 40f

.tran 100n 115u
.save v(vpix) i(vpix) i(vsf) i(vbias) i(vdrv) v(rst) v(sh) v(xrow0.xcore.b)

.control
run
meas tran t2 when v(rst)=0.9 fall=2
meas tran t3 when v(rst)=0.9 fall=3
let t4 = t3 + (t3 - t2)
meas tran end_dim when v(sh)=0.9 fall=2
meas tran end_bright when v(sh)=0.9 fall=3
meas tran bit_dim find v(xrow0.xcore.b) at=$&end_dim
meas tran bit_bright find v(xrow0.xcore.b) at=$&end_bright
meas tran idd_dim avg i(vpix) from=$&t2 to=$&t3
meas tran idd_bright avg i(vpix) from=$&t3 to=$&t4
meas tran isf avg i(vsf) from=$&t2 to=$&t4
meas tran ibias avg i(vbias) from=$&t2 to=$&t4
meas tran idrv avg i(vdrv) from=$&t2 to=$&t4
meas tran supply avg v(vpix) from=$&t2 to=$&t4
let worst = idd_dim
if idd_bright < idd_dim
  let worst = idd_bright
end
let pixel_uw = -1e6 * supply * worst
let sf_uw = -1e6 * supply * isf
let bias_column_uw = -1e6 * supply * ibias
let drivers_uw = -1e6 * supply * idrv
echo "pixel_uw = $&pixel_uw"
echo "sf_uw = $&sf_uw"
echo "bias_column_uw = $&bias_column_uw"
echo "drivers_uw = $&drivers_uw"
.endc

.end
