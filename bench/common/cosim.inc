* sequencer co-simulated in Icarus, its lines on *_a nodes

* the clock's edges are breakpoints, so no digital event lands on a rejected time step
vclock clock_in 0 pulse(0 {vdd} 0 2n 2n 48n 100n)
vreset_n reset_n_in 0 pwl(0 0 150n 0 152n {vdd})

* a single threshold keeps the bridge from passing an unknown state, which Verilog reads as an extra clock edge
aclock_bridge [clock_in reset_n_in] [clock_d reset_n_d] clock_bridge
.model clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

asequencer [clock_d reset_n_d] [ramp_d rst_d clr_d cds_d sh_d en_d strobe_d step_d rcl_d sel1_d sel0_d] sequence
aline_bridge [ramp_d rst_d clr_d cds_d sh_d en_d strobe_d step_d rcl_d sel1_d sel0_d]
+ [ramp_a rst_q clr_q cds_q sh_q en_a strobe_a step_a rcl_a sel1_a sel0_a] line_bridge

* power-on reset
* The bridge holds every line low until Icarus first runs, while the sequencer's
* reset drives rst, clr, cds and sh high, so a pulse through OR gates gives the
* operating point the reset state. Otherwise every integrator of the column starts
* at a rail and their cascode gates pull the bias lines for tens of microseconds.
vpower_on power_on 0 pwl(0 {vdd} 300n {vdd} 302n 0)
xpower_on_rst rst_q power_on 0 0 vdrv vdrv rst_a sky130_fd_sc_hd__or2_1
xpower_on_clr clr_q power_on 0 0 vdrv vdrv clr_a sky130_fd_sc_hd__or2_1
xpower_on_cds cds_q power_on 0 0 vdrv vdrv cds_a sky130_fd_sc_hd__or2_1
xpower_on_sh sh_q power_on 0 0 vdrv vdrv sh_a sky130_fd_sc_hd__or2_1
.model line_bridge dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

