* model leak: drift of the held sample and of the integration node at 70 C, dark and bright, with no clock

.include spice/pixel.spice
.include bench/common/column.inc
.include points.inc

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
.param ibright=5n

* The drift is taken at the top of the temperature range with the corner's process and supply,
* because below it the leakage is under gmin*V and the operating point fails at -20 C.
.temp 70

* gmin puts gmin*V into every floating node, which must stay well under the fA leakage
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

* row b samples at 16 us and is parked in reset while it holds, as in a frame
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

xa_dark a_pd0 a_rst clr a_cds quiet a_sh quiet quiet quiet step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ca_pd0 a_pd0 0 40f
xa_bright a_pd1 a_rst clr a_cds quiet a_sh quiet quiet quiet step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ia_pd1 a_pd1 0 pwl(0 0 1u 0 1.01u {ibright} {tbright} {ibright} {tbright + 10n} 0)
ca_pd1 a_pd1 0 40f
xb_dark b_pd0 b_rst clr b_cds quiet b_sh quiet quiet quiet step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
cb_pd0 b_pd0 0 40f
xb_bright b_pd1 b_rst clr b_cds quiet b_sh quiet quiet quiet step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ib_pd1 b_pd1 0 pwl(0 0 1u 0 1.01u {ibright} {tbright} {ibright} {tbright + 10n} 0)
cb_pd1 b_pd1 0 40f

.tran 2u 5.02m
.save v(xa_dark.vo) v(xa_bright.vo) v(xb_dark.vo) v(xb_bright.vo)
+ v(xb_dark.xcore.xreadout.sf_gate) v(xb_bright.xcore.xreadout.sf_gate)

.control
option gmin=1e-17
run
meas tran sample_dark find v(xb_dark.vo) at=15.9u
meas tran sample_bright find v(xb_bright.vo) at=15.9u
meas tran gate_dark_start find v(xb_dark.xcore.xreadout.sf_gate) at=1.01m
meas tran gate_bright_start find v(xb_bright.xcore.xreadout.sf_gate) at=1.01m
meas tran gate_dark_end find v(xb_dark.xcore.xreadout.sf_gate) at=5.01m
meas tran gate_bright_end find v(xb_bright.xcore.xreadout.sf_gate) at=5.01m
meas tran vo_dark_start find v(xa_dark.vo) at=1.01m
meas tran vo_bright_start find v(xa_bright.vo) at=1.01m
meas tran vo_dark_end find v(xa_dark.vo) at=5.01m
meas tran vo_bright_end find v(xa_bright.vo) at=5.01m
echo "hold_seconds = 4e-3"
.endc
.end
