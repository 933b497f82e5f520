* model gain: conversion gain of the drawn pixel over its range, with the frame's release and clamp

.include spice/pixel.spice
.include bench/common/column.inc
.include points.inc

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
.param igain=4n idim=0.4n

vpix vpix 0 {vdd}
vsf vsf 0 {vdd}
vdrv vdrv 0 {vdd}

* reset released at 2 us and the clamp opened as long after as in a frame, the sample switch closed
vgain_rst gain_rst_in 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vgain_cds gain_cds_in 0 pwl(0 {vdd} {2u + clamp_delay} {vdd} {2.002u + clamp_delay} 0)
xbuf_rst gain_rst_in 0 0 vdrv vdrv gain_rst sky130_fd_sc_hd__buf_4
xbuf_clr gain_rst_in 0 0 vdrv vdrv gain_clr sky130_fd_sc_hd__buf_4
xbuf_cds gain_cds_in 0 0 vdrv vdrv gain_cds sky130_fd_sc_hd__buf_4
xbuf_sh vdrv 0 0 vdrv vdrv gain_sh sky130_fd_sc_hd__buf_4
cgain_rst gain_rst 0 1p
cgain_clr gain_clr 0 1p
cgain_cds gain_cds 0 1p
cgain_sh gain_sh 0 1p
vlow low 0 0
rstep low quiet 1k
cstep quiet 0 5p

xgain gain_pd gain_rst gain_clr gain_cds low gain_sh low low low quiet
+ vref vim vclamp vbp vcp vcn vbn gain_col gain_colbit vsf vpix 0 pixel
igain gain_pd 0 {igain}
cgain_pd gain_pd 0 40f
rgain_col gain_col 0 10meg
rgain_colbit gain_colbit vpix 10meg
vset_igain set_igain 0 {igain*1e9}

* a dim pixel alike, for the part of the clamp's settling that follows the slope of vo
xdim dim_pd gain_rst gain_clr gain_cds low gain_sh low low low quiet
+ vref vim vclamp vbp vcp vcn vbn dim_col dim_colbit vsf vpix 0 pixel
idim dim_pd 0 {idim}
cdim_pd dim_pd 0 40f
rdim_col dim_col 0 10meg
rdim_colbit dim_colbit vpix 10meg
vset_idim set_idim 0 {idim*1e9}

.tran 20n 16.1u
.save v(vref) v(xgain.vo) v(xdim.vo) v(gain_rst) v(gain_cds) v(set_igain) v(set_idim) v(vpix)

.control
run
let half = v(vpix)[0]/2
meas tran reset_level find v(xgain.vo) at=1.9u
meas tran vref_bias find v(vref) at=1.9u
meas tran release when v(gain_rst)=$&half fall=1
meas tran clamp when v(gain_cds)=$&half fall=1
let tclamp = clamp - 100n
echo "tclamp = $&tclamp"
meas tran vo_clamp find v(xgain.vo) at=$&tclamp
meas tran dim_clamp find v(xdim.vo) at=$&tclamp
meas tran igain_na find v(set_igain) at=1u
meas tran idim_na find v(set_idim) at=1u
* samples of the settled ramp every 0.5 us
let k = 0
while k < 25
  set kk = $&k
  let at = 4u + k*0.5u
  echo "gain_t_$kk = $&at"
  meas tran gain_vo_$kk find v(xgain.vo) at=$&at
  meas tran dim_vo_$kk find v(xdim.vo) at=$&at
  let k = k + 1
end
.endc
.end
