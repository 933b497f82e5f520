* C_sub/C_int of the drawn pixel, wiring included
* A pixel of its own integrates to about 1.3 V, latches b = 1 against a low vref,
* stops integrating, and then sees 0.7 V on its step line. The fall of vo over the
* rise of the step is C_sub over everything that feeds back from vo to vi.
xratio ratio_pd ratio_rst ratio_clr ratio_cds ratio_low ratio_low ratio_en ratio_strobe ratio_low ratio_step
+ ratio_vref vim vclamp vbp vcp vcn vbn ratio_col ratio_colbit vbias vbias 0 pixel
iratio ratio_pd 0 pwl(0 5n 10u 5n 10.01u 0)
cratio_pd ratio_pd 0 40f
vratio_rst ratio_rst_in 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vratio_cds ratio_cds_in 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0)
vratio_en ratio_en_in 0 pwl(0 0 3u 0 3.002u {vdd} 4.2u {vdd} 4.202u 0)
vratio_strobe ratio_strobe_in 0 pwl(0 0 3.9u 0 3.902u {vdd} 4.1u {vdd} 4.102u 0)
vratio_low ratio_low 0 0
xratio_rst ratio_rst_in 0 0 vbias vbias ratio_rst sky130_fd_sc_hd__buf_4
xratio_clr ratio_rst_in 0 0 vbias vbias ratio_clr sky130_fd_sc_hd__buf_4
xratio_cds ratio_cds_in 0 0 vbias vbias ratio_cds sky130_fd_sc_hd__buf_4
xratio_en ratio_en_in 0 0 vbias vbias ratio_en sky130_fd_sc_hd__buf_4
xratio_strobe ratio_strobe_in 0 0 vbias vbias ratio_strobe sky130_fd_sc_hd__buf_4
vratio_vref ratio_vref_in 0 0.2
rratio_vref ratio_vref_in ratio_vref 1k
vratio_step ratio_step_in 0 pwl(0 0 11u 0 12u 0.7)
rratio_step ratio_step_in ratio_step 1k
cratio_step ratio_step 0 2p
rratio_col ratio_col 0 10meg
rratio_colbit ratio_colbit vbias 10meg
