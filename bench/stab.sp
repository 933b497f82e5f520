* loop gain of the integrator amplifier and of the bias buffers
.option gmin=1e-15

vdd vdd 0 {vdd}
vddo vdd_ota 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* bench bias currents
* ib_ota is set to 140 nA because the 100 Mohm shunt adds about 12 nA, which
* brings the ota to 150 nA.
iota vdd ib_ota 140n
rota vdd ib_ota 100meg
cota vdd ib_ota 1p
icmp vdd ib_cmp 100n
rcmp vdd ib_cmp 100meg
ccmp vdd ib_cmp 1p
icol vdd ib_col 1u
rcol vdd ib_col 100meg
ccol vdd ib_col 1p
vthr thr_src 0 1.24 ac 0
rthr thr_src vthr 100meg
cthr vthr 0 1p

xbias ib_ota ib_cmp ib_col vthr vbp vcp vcn vbn vbl vim vref vclamp vdd 0 bias
cvim vim 0 2p
cvref vref 0 2p

* excitation of the vim buffer through the replica cascode gate
icn 0 vcn 0 ac 0

* step line driver
vstep step_src 0 0
rstep step_src step 1k
cstep step 0 5p

* pixel in the integrate loop with b = 0
xota0 g0 vo0 vbp vcp vcn vdd_ota 0 ota
xsub0 vi0 vo0 step low high 0 subnet
xsw0 vo0 vi0 vim low vdd 0 tswitch
cpd0 vi0 0 40f
cload0 vo0 0 100f
lhold0 vo0 vi0 1e9
lbrk0 vi0 g0 1e15
cinj0 g0 inj0 1
vinj0 inj0 0 0 ac 1

* pixel in the integrate loop with b = 1
xota1 g1 vo1 vbp vcp vcn vdd 0 ota
xsub1 vi1 vo1 step high low 0 subnet
xsw1 vo1 vi1 vim low vdd 0 tswitch
cpd1 vi1 0 40f
cload1 vo1 0 100f
lhold1 vo1 vi1 1e9
lbrk1 vi1 g1 1e15
cinj1 g1 inj1 1
vinj1 inj1 0 0 ac 1

* pixel in the reset loop
xota2 g2 vo2 vbp vcp vcn vdd 0 ota
xsub2 vi2 vo2 step low high 0 subnet
xsw2 vo2 vi2 vim high vdd 0 tswitch
cpd2 vi2 0 40f
cload2 vo2 0 100f
lbrk2 vi2 g2 1e15
cinj2 g2 inj2 1
vinj2 inj2 0 0 ac 1

* gate load left on each feedback node
* The loop is broken at the ota gate, so the gate capacitance would leave the
* feedback node. A second ota on each node puts it back; its output is tied to
* the real output at dc only, where both carry the same current.
xgate0 vi0 od0 vbp vcp vcn vdd 0 ota
lgate0 od0 vo0 1e15
xgate1 vi1 od1 vbp vcp vcn vdd 0 ota
lgate1 od1 vo1 1e15
xgate2 vi2 od2 vbp vcp vcn vdd 0 ota
lgate2 od2 vo2 1e15

* vref buffer with the column's load, 1023 comparators as 31 copies of 33
.include build/comp_x33.spice
vref_supply ref_supply 0 {vdd}
vref_vo_dark ref_vo_dark 0 0.4
vref_vo_bright ref_vo_bright 0 1.4
iref_ota ref_supply ref_ib_ota 140n
rref_ota ref_supply ref_ib_ota 100meg
iref_cmp ref_supply ref_ib_cmp 100n
rref_cmp ref_supply ref_ib_cmp 100meg
iref_col ref_supply ref_ib_col 1u
rref_col ref_supply ref_ib_col 100meg
vref_thr ref_thr_src 0 1.24 ac 1
rref_thr ref_thr_src ref_thr 100meg
cref_thr ref_thr 0 1p
xbias_dark ref_ib_ota ref_ib_cmp ref_ib_col ref_thr ref_vbp_d ref_vcp_d ref_vcn_d ref_vbn_d ref_vbl_d ref_vim_d vref_dark ref_vclamp_d ref_supply 0 bias
xbias_bright ref_ib_ota ref_ib_cmp ref_ib_col ref_thr ref_vbp_b ref_vcp_b ref_vcn_b ref_vbn_b ref_vbl_b ref_vim_b vref_bright ref_vclamp_b ref_supply 0 bias
cref_vim_d ref_vim_d 0 2p
cref_vim_b ref_vim_b 0 2p
cref_wire_d vref_dark 0 2p
cref_wire_b vref_bright 0 2p
xref_lone_d ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp
xref_lone_b ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp
xref_dark1 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark2 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark3 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark4 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark5 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark6 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark7 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark8 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark9 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark10 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark11 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark12 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark13 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark14 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark15 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark16 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark17 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark18 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark19 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark20 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark21 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark22 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark23 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark24 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark25 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark26 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark27 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark28 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark29 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark30 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_dark31 ref_vo_dark vref_dark ref_vbn_d ref_supply ref_d_d ref_supply 0 comp_x33
xref_bright1 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright2 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright3 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright4 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright5 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright6 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright7 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright8 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright9 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright10 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright11 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright12 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright13 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright14 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright15 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright16 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright17 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright18 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright19 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright20 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright21 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright22 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright23 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright24 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright25 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright26 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright27 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright28 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright29 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright30 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33
xref_bright31 ref_vo_bright vref_bright ref_vbn_b ref_supply ref_d_b ref_supply 0 comp_x33

.control
op
let vo_op = v(vo0)
let vi_op = v(vi0)
let vo_rst = v(vo2)
let i_ota = -i(vddo)
let vimv = v(vim)
let vrefv = v(vref)
let vbpv = v(vbp)
let vcpv = v(vcp)
let vcnv = v(vcn)
let vbnv = v(vbn)
let vblv = v(vbl)
let vclampv = v(vclamp)
let vthrbuf = v(xbias.vt)
let i_bias = -i(vdd)
echo "vo_op_v = $&vo_op"
echo "vi_op_v = $&vi_op"
echo "vo_rst_v = $&vo_rst"
let i_ota_na = 1e9 * i_ota
echo "i_ota_na = $&i_ota_na"
echo "vim_v = $&vimv"
echo "vref_v = $&vrefv"
echo "vthr_buf_v = $&vthrbuf"
echo "vbp_v = $&vbpv"
echo "vcp_v = $&vcpv"
echo "vcn_v = $&vcnv"
echo "vbn_v = $&vbnv"
echo "vbl_v = $&vblv"
echo "vclamp_v = $&vclampv"
let i_bias_ua = 1e6 * i_bias
echo "i_bias_ua = $&i_bias_ua"

* pixel loops
* cph can start a turn off, so every margin is folded into (-180, 180]
ac dec 40 1 10g
let t0 = -v(vi0)/v(g0)
let t1 = -v(vi1)/v(g1)
let t2 = -v(vi2)/v(g2)
let db0 = db(t0)
let db1 = db(t1)
let db2 = db(t2)
let ph0 = 180 + 180/pi*cph(t0)
let ph1 = 180 + 180/pi*cph(t1)
let ph2 = 180 + 180/pi*cph(t2)
meas ac a0_int_db find db0 at=1
meas ac ugf_int_b0_hz when db0=0 fall=1
meas ac pm_int_b0_raw find ph0 when db0=0 fall=1
let pm_int_b0_deg = pm_int_b0_raw - 360*floor((pm_int_b0_raw + 180)/360)
echo "pm_int_b0_deg = $&pm_int_b0_deg"
meas ac ugf_int_b1_hz when db1=0 fall=1
meas ac pm_int_b1_raw find ph1 when db1=0 fall=1
let pm_int_b1_deg = pm_int_b1_raw - 360*floor((pm_int_b1_raw + 180)/360)
echo "pm_int_b1_deg = $&pm_int_b1_deg"
meas ac a0_rst_db find db2 at=1
meas ac ugf_rst_hz when db2=0 fall=1
meas ac pm_rst_raw find ph2 when db2=0 fall=1
let pm_rst_deg = pm_rst_raw - 360*floor((pm_rst_raw + 180)/360)
echo "pm_rst_deg = $&pm_rst_deg"

* vim buffer
* The loop cannot be opened inside the bias block. Both buffers are unity-gain
* followers, so the loop gain is taken from the closed loop as T = H / (1 - H).
alter vinj0 acmag=0
alter vinj1 acmag=0
alter vinj2 acmag=0
alter icn acmag=1e-9
ac dec 40 1 10g
let hv = v(vim)/v(xbias.vr)
let tv = hv/(1 - hv)
let dbv = db(tv)
let phv = 180 + 180/pi*cph(tv)
meas ac a0_vim_db find dbv at=10
meas ac ugf_vim_hz when dbv=0 fall=1
meas ac pm_vim_raw find phv when dbv=0 fall=1
let pm_vim_deg = pm_vim_raw - 360*floor((pm_vim_raw + 180)/360)
echo "pm_vim_deg = $&pm_vim_deg"

* vthr buffer
alter icn acmag=0
alter vthr acmag=1
ac dec 40 1 10g
let ht = v(xbias.vt)/v(vthr)
let tt = ht/(1 - ht)
let dbt = db(tt)
let pht = 180 + 180/pi*cph(tt)
meas ac a0_vthr_db find dbt at=10
meas ac ugf_vthr_hz when dbt=0 fall=1
meas ac pm_vthr_raw find pht when dbt=0 fall=1
let pm_vthr_deg = pm_vthr_raw - 360*floor((pm_vthr_raw + 180)/360)
echo "pm_vthr_deg = $&pm_vthr_deg"

let pm_min = ac1.pm_int_b0_deg
if ac1.pm_int_b1_deg < pm_min
  let pm_min = ac1.pm_int_b1_deg
end
if ac1.pm_rst_deg < pm_min
  let pm_min = ac1.pm_rst_deg
end
if ac2.pm_vim_deg < pm_min
  let pm_min = ac2.pm_vim_deg
end
if pm_vthr_deg < pm_min
  let pm_min = pm_vthr_deg
end
set pm_loops = "$&pm_min"

* vref buffer, loop gain from its closed loop as for vim
ac dec 40 1 10g
let hrd = v(vref_dark)/v(xbias_dark.midpoint)
let trd = hrd/(1 - hrd)
let dbrd = db(trd)
let phrd = 180 + 180/pi*cph(trd)
meas ac ugf_vref_dark_hz when dbrd=0 fall=1
meas ac pm_vref_dark_raw find phrd when dbrd=0 fall=1
let pm_vref_dark_deg = pm_vref_dark_raw - 360*floor((pm_vref_dark_raw + 180)/360)
echo "pm_vref_dark_deg = $&pm_vref_dark_deg"
let hrb = v(vref_bright)/v(xbias_bright.midpoint)
let trb = hrb/(1 - hrb)
let dbrb = db(trb)
let phrb = 180 + 180/pi*cph(trb)
meas ac a0_vref_db find dbrb at=10
meas ac ugf_vref_bright_hz when dbrb=0 fall=1
meas ac pm_vref_bright_raw find phrb when dbrb=0 fall=1
let pm_vref_bright_deg = pm_vref_bright_raw - 360*floor((pm_vref_bright_raw + 180)/360)
echo "pm_vref_bright_deg = $&pm_vref_bright_deg"
let tau_vref_us = 1e6/(2*pi*min(ugf_vref_dark_hz, ugf_vref_bright_hz))
echo "tau_vref_us = $&tau_vref_us"
let pm_min = $pm_loops
if pm_vref_dark_deg < pm_min
  let pm_min = pm_vref_dark_deg
end
if pm_vref_bright_deg < pm_min
  let pm_min = pm_vref_bright_deg
end
echo "pm_deg = $&pm_min"
.endc
.end
