* stab: loop gain of the integrator and of every bias loop with the column's load

.include spice/pixel.spice
.include build/loops/bias_loops.spice
.include bench/common/column_ac.inc
.option gmin=1e-15
.param ib_ota=140n ib_cmp=100n ib_col=1u

vdd vdd 0 {vdd}
vddo vdd_ota 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* ib_ota is 140 nA because the 100 Mohm shunt of its source adds about 12 nA
vthr thr_src 0 1.24

* bias blocks with their columns: integrating and dark, in reset with the clamps on, integrating and bright
* the pixel loops below take their bias from the first
xint thr_src vbp vcp vcn vbn_int vbn_brk_int vbl_int vbl_brk_int vim_int vim_brk_int
+ vt_int vt_brk_int kn_int kn_brk_int vref_int vref_brk_int vclamp_int vdd low low high loaded_bias shift=0
xrst thr_src vbp_rst vcp_rst vcn_rst vbn_rst vbn_brk_rst vbl_rst vbl_brk_rst vim_rst vim_brk_rst
+ vt_rst vt_brk_rst kn_rst kn_brk_rst vref_rst vref_brk_rst vclamp_rst vdd high high low loaded_bias shift=0
xbright thr_src vbp_bright vcp_bright vcn_bright vbn_bright vbn_brk_bright vbl_bright vbl_brk_bright vim_bright vim_brk_bright
+ vt_bright vt_brk_bright kn_bright kn_brk_bright vref_bright vref_brk_bright vclamp_bright vdd low low high loaded_bias shift=0.9

* loop probes, a voltage in series and a current into the driven side
vx_vbn_int vbn_brk_int vbn_int dc 0 ac 0
ix_vbn_int 0 vbn_int dc 0 ac 0
vx_vbl_int vbl_brk_int vbl_int dc 0 ac 0
ix_vbl_int 0 vbl_int dc 0 ac 0
vx_vim_int vim_brk_int vim_int dc 0 ac 0
ix_vim_int 0 vim_int dc 0 ac 0
vx_vt_int vt_brk_int vt_int dc 0 ac 0
ix_vt_int 0 vt_int dc 0 ac 0
vx_kn_int kn_brk_int kn_int dc 0 ac 0
ix_kn_int 0 kn_int dc 0 ac 0
vx_vref_int vref_brk_int vref_int dc 0 ac 0
ix_vref_int 0 vref_int dc 0 ac 0
vx_vbn_rst vbn_brk_rst vbn_rst dc 0 ac 0
ix_vbn_rst 0 vbn_rst dc 0 ac 0
vx_vbl_rst vbl_brk_rst vbl_rst dc 0 ac 0
ix_vbl_rst 0 vbl_rst dc 0 ac 0
vx_vim_rst vim_brk_rst vim_rst dc 0 ac 0
ix_vim_rst 0 vim_rst dc 0 ac 0
vx_vt_rst vt_brk_rst vt_rst dc 0 ac 0
ix_vt_rst 0 vt_rst dc 0 ac 0
vx_kn_rst kn_brk_rst kn_rst dc 0 ac 0
ix_kn_rst 0 kn_rst dc 0 ac 0
vx_vref_rst vref_brk_rst vref_rst dc 0 ac 0
ix_vref_rst 0 vref_rst dc 0 ac 0
vx_vbn_bright vbn_brk_bright vbn_bright dc 0 ac 0
ix_vbn_bright 0 vbn_bright dc 0 ac 0
vx_vbl_bright vbl_brk_bright vbl_bright dc 0 ac 0
ix_vbl_bright 0 vbl_bright dc 0 ac 0
vx_vim_bright vim_brk_bright vim_bright dc 0 ac 0
ix_vim_bright 0 vim_bright dc 0 ac 0
vx_vt_bright vt_brk_bright vt_bright dc 0 ac 0
ix_vt_bright 0 vt_bright dc 0 ac 0
vx_kn_bright kn_brk_bright kn_bright dc 0 ac 0
ix_kn_bright 0 kn_bright dc 0 ac 0
vx_vref_bright vref_brk_bright vref_bright dc 0 ac 0
ix_vref_bright 0 vref_bright dc 0 ac 0

* step line driver
vstep step_src 0 0
rstep step_src step 1k
cstep step 0 5p

* pixel in the integrate loop with b = 0
xota0 g0 vo0 vbp vcp vcn vdd_ota 0 ota
xsub0 vi0 vo0 step low high 0 subnet
xsw0 vo0 vi0 vim_int low vdd 0 tswitch
cpd0 vi0 0 40f
cload0 vo0 0 100f
lhold0 vo0 vi0 1e9
lbrk0 vi0 g0 1e15
cinj0 g0 inj0 1
vinj0 inj0 0 0 ac 1

* pixel in the integrate loop with b = 1
xota1 g1 vo1 vbp vcp vcn vdd 0 ota
xsub1 vi1 vo1 step high low 0 subnet
xsw1 vo1 vi1 vim_int low vdd 0 tswitch
cpd1 vi1 0 40f
cload1 vo1 0 100f
lhold1 vo1 vi1 1e9
lbrk1 vi1 g1 1e15
cinj1 g1 inj1 1
vinj1 inj1 0 0 ac 1

* pixel in the reset loop
xota2 g2 vo2 vbp vcp vcn vdd 0 ota
xsub2 vi2 vo2 step low high 0 subnet
xsw2 vo2 vi2 vim_int high vdd 0 tswitch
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

.control
op
let vo_op = v(vo0)
let vi_op = v(vi0)
let vo_rst = v(vo2)
let i_ota_na = -1e9*i(vddo)
let i_bias_ua = -1e6*i(vdd)/3
echo "vo_op_v = $&vo_op"
echo "vi_op_v = $&vi_op"
echo "vo_rst_v = $&vo_rst"
echo "i_ota_na = $&i_ota_na"
echo "i_bias_ua = $&i_bias_ua"
foreach line vim_int vref_int vclamp_int vbp vcp vcn vbn_int vbl_int vt_int
  let level = v($line)
  echo "{$line}_v = $&level"
end
foreach case int rst bright
  let level = v(x{$case}.xpix.vo)
  echo "column_vo_{$case}_v = $&level"
end

* integrator loops, broken at the ota gate
ac dec 40 1 10g
let t_int_b0 = -v(vi0)/v(g0)
let t_int_b1 = -v(vi1)/v(g1)
let t_rst = -v(vi2)/v(g2)
let a0_int_db = db(t_int_b0[0])
echo "a0_int_db = $&a0_int_db"
* each margin is folded into (-180, 180] because cph can start a turn off
set pm_min = 180
foreach name int_b0 int_b1 rst
  let mag = db(t_$name)
  let phase = 180 + 180/pi*cph(t_$name)
  meas ac ugf_$name when mag=0 fall=1
  meas ac pmraw_$name find phase when mag=0 fall=1
  let pm = pmraw_$name - 360*floor((pmraw_$name + 180)/360)
  echo "pm_{$name}_deg = $&pm"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
end
alter vinj0 acmag=0
alter vinj1 acmag=0
alter vinj2 acmag=0

* bias loops by double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
* the three blocks are excited at once, since they share nothing but vthr and vdd
foreach loop vbn vbl vim vt kn vref
  foreach case int rst bright
    alter vx_{$loop}_{$case} acmag=1
  end
  ac dec 40 1 10g
  set voltage_plot = $curplot
  foreach case int rst bright
    let tv_{$case} = -v({$loop}_{$case})/v({$loop}_brk_{$case})
    alter vx_{$loop}_{$case} acmag=0
    alter ix_{$loop}_{$case} acmag=1
  end
  ac dec 40 1 10g
  foreach case int rst bright
    let ti = (1 + i(vx_{$loop}_{$case}))/(-i(vx_{$loop}_{$case}))
    let tv = {$voltage_plot}.tv_{$case}
    let t_{$loop}_{$case} = (tv*ti - 1)/(tv + ti + 2)
    alter ix_{$loop}_{$case} acmag=0
    set name = {$loop}_{$case}
    let mag = db(t_$name)
    let phase = 180 + 180/pi*cph(t_$name)
    meas ac ugf_$name when mag=0 fall=1
    meas ac pmraw_$name find phase when mag=0 fall=1
    let pm = pmraw_$name - 360*floor((pmraw_$name + 180)/360)
    echo "pm_{$name}_deg = $&pm"
    set pm_$name = "$&pm"
    if pm < $pm_min
      set pm_min = "$&pm"
    end
  end
end
echo "pm_deg = $pm_min"

* smallest margin of the vim buffer
compose vim_margins values $pm_vim_int $pm_vim_rst $pm_vim_bright
let pm_vim_deg = vecmin(vim_margins)
echo "pm_vim_deg = $&pm_vim_deg"

* vref settles on the column's load with the time constant of its slowest crossover
let ugf_slowest = ugf_vref_int
if ugf_vref_rst < ugf_slowest
  let ugf_slowest = ugf_vref_rst
end
if ugf_vref_bright < ugf_slowest
  let ugf_slowest = ugf_vref_bright
end
let tau_vref_us = 1e6/(2*pi*ugf_slowest)
echo "tau_vref_us = $&tau_vref_us"
.endc
.end
