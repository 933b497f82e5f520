* leak: drift of a dark integration and of the held sample over 50 ms with no clock, a saturated pixel beside

.include spice/pixel.spice
.include bench/common/column.inc

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
.param isaturate=30n

vpix vpix 0 {vdd}
vsf vsf 0 {vdd}
vdrv vdrv 0 {vdd}

* static control: reset until 1 us, clamp until 1.5 us, sample until 2 us, then nothing moves
vrst_in rst_in 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vclr_in clr_in 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vcds_in cds_in 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0)
vsh_in sh_in 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vlow low 0 0
xbuf_rst rst_in 0 0 vdrv vdrv rst sky130_fd_sc_hd__buf_4
xbuf_clr clr_in 0 0 vdrv vdrv clr sky130_fd_sc_hd__buf_4
xbuf_cds cds_in 0 0 vdrv vdrv cds sky130_fd_sc_hd__buf_4
xbuf_sh sh_in 0 0 vdrv vdrv sh sky130_fd_sc_hd__buf_4
xbuf_low low 0 0 vdrv vdrv quiet sky130_fd_sc_hd__buf_4
crst rst 0 1p
cclr clr 0 1p
ccds cds 0 1p
csh sh 0 1p
cquiet quiet 0 1p
rstep quiet step 1k
cstep step 0 5p

* dark pixel under test and a saturated one on the same vim
xdark pd0 rst clr cds quiet sh quiet quiet quiet step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
cpd0 pd0 0 40f
xbright pd1 rst clr cds quiet sh quiet quiet quiet step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ipd1 pd1 0 {isaturate}
cpd1 pd1 0 40f

.tran 10u 50.01m
.save v(xdark.vo) v(xdark.xcore.xreadout.hold) v(xbright.vo) v(vim)

.control
run
meas tran vo_start find v(xdark.vo) at=2.002u
meas tran vo_end find v(xdark.vo) at=50.002m
meas tran hold_start find v(xdark.xcore.xreadout.hold) at=2.002u
meas tran hold_end find v(xdark.xcore.xreadout.hold) at=50.002m
meas tran vim_end find v(vim) at=50.002m
meas tran bright_vo find v(xbright.vo) at=50.002m
let drift_vo = abs(vo_end - vo_start)
let drift_hold = abs(hold_end - hold_start)
let drift_first = drift_vo
if drift_hold > drift_vo
  let drift_first = drift_hold
end
* vectors stay with their plot, so the first run's results are kept in variables
set drift_first = "$&drift_first"
set drift_vo = "$&drift_vo"
set drift_hold = "$&drift_hold"

option gmin=1e-16
run
meas tran vo_start16 find v(xdark.vo) at=2.002u
meas tran vo_end16 find v(xdark.vo) at=50.002m
meas tran hold_start16 find v(xdark.xcore.xreadout.hold) at=2.002u
meas tran hold_end16 find v(xdark.xcore.xreadout.hold) at=50.002m
let drift_second = abs(vo_end16 - vo_start16)
if abs(hold_end16 - hold_start16) > drift_second
  let drift_second = abs(hold_end16 - hold_start16)
end

let drift_mv = 1e3 * $drift_first
let drift_vo_mv = 1e3 * $drift_vo
let drift_hold_mv = 1e3 * $drift_hold
let drift_gmin16_mv = 1e3 * drift_second
let gmin_change_pct = 100 * abs(drift_second - $drift_first) / $drift_first
echo "drift_mv = $&drift_mv"
echo "drift_vo_mv = $&drift_vo_mv"
echo "drift_hold_mv = $&drift_hold_mv"
echo "drift_gmin16_mv = $&drift_gmin16_mv"
echo "gmin_change_pct = $&gmin_change_pct"
.endc

.end
