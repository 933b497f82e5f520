* row-line buffers from the sequencer's lines, and the step-line driver

* own supply for the bench drivers
vdrv vdrv 0 dc {vdd} sin({vdd} {ripple} 10k)

* row-line buffers and loads
xbuf_rst rst_a 0 0 vdrv vdrv rst sky130_fd_sc_hd__buf_4
xbuf_clr clr_a 0 0 vdrv vdrv clr sky130_fd_sc_hd__buf_4
xbuf_cds cds_a 0 0 vdrv vdrv cds sky130_fd_sc_hd__buf_4
xbuf_sh sh_a 0 0 vdrv vdrv sh sky130_fd_sc_hd__buf_4
xbuf_en en_a 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_4
xbuf_strobe strobe_a 0 0 vdrv vdrv strobe sky130_fd_sc_hd__buf_4
xbuf_rcl rcl_a 0 0 vdrv vdrv rcl sky130_fd_sc_hd__buf_4
xbuf_sel0 sel0_a 0 0 vdrv vdrv sel0 sky130_fd_sc_hd__buf_4
xbuf_sel1 sel1_a 0 0 vdrv vdrv sel1 sky130_fd_sc_hd__buf_4
xbuf_step step_a 0 0 vdrv vdrv step_go sky130_fd_sc_hd__buf_4
xbuf_ramp ramp_a 0 0 vdrv vdrv ramp_go sky130_fd_sc_hd__buf_4
crst rst 0 1p
cclr clr 0 1p
ccds cds 0 1p
csh sh 0 1p
cen en 0 1p
cstrobe strobe 0 1p
crcl rcl 0 1p
csel0 sel0 0 1p
csel1 sel1 0 1p
cstep_go step_go 0 10f
cramp_go ramp_go 0 10f

* step line: rises at dvstep/tramp while step_go and ramp_go are high, stops at dvstep, holds while step_go
* stays high and falls with it; 1 kohm output, 53 pF of line and 1024 C_sub
* the generator is smooth at both ends because a hard limit let the time step collapse in some runs
bramp 0 ramp i = 0.5*(1 + tanh((v(step_go) - {vdd/2})/0.05)) * 0.5*(1 + tanh((v(ramp_go) - {vdd/2})/0.05))
+ * {1n*dvstep/tramp} * tanh(({dvstep} - v(ramp))/5m)
+ - 0.5*(1 - tanh((v(step_go) - {vdd/2})/0.05)) * v(ramp)*1n/20n
cramp ramp 0 1n
rramp_leak ramp 0 1g
estep step_drive 0 ramp 0 1
rstep step_drive step 1k
cstep step 0 53p
