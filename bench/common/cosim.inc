* sequencer co-simulated in Icarus, its lines on *_a nodes

* the clock's edges are breakpoints, so no digital event lands on a rejected time step
vclock clock_in 0 pulse(0 {vdd} 0 2n 2n 48n 100n)
vreset_n reset_n_in 0 pwl(0 0 150n 0 152n {vdd})

* a single threshold keeps the bridge from passing an unknown state, which Verilog reads as an extra clock edge
aclock_bridge [clock_in reset_n_in] [clock_d reset_n_d] clock_bridge
.model clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

asequencer [clock_d reset_n_d] [rst_d clr_d cds_d sh_d en_d strobe_d step_d rcl_d sel1_d sel0_d] sequence
aline_bridge [rst_d clr_d cds_d sh_d en_d strobe_d step_d rcl_d sel1_d sel0_d]
+ [rst_a clr_a cds_a sh_a en_a strobe_a step_a rcl_a sel1_a sel0_a] line_bridge
.model line_bridge dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

