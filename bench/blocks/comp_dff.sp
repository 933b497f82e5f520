* comp and dff block testbench

.option gmin=1e-15
.param vref=0.87

* supplies
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vsup_a vdd sup_a 0
vsup_b vdd sup_b 0
vsup_c vdd sup_c 0
vsup_d vdd sup_d 0
vsup_e vdd sup_e 0
vsup_ff vdd sup_ff 0
vref ref 0 {vref}

* vbn master
ibn vdd vbn 100n
rbn vdd vbn 100meg
cbn vbn 0 1p
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* row lines
.subckt rowline in out
rbuf in out 1k
cline out 0 1p
.ends

* slow ramp through vref, up then down
vvo_a vo_a 0 pwl 0 {vref-0.02} 2u {vref-0.02} 22u {vref+0.02} 24u {vref+0.02} 44u {vref-0.02}
ven_a en_a_src 0 pulse 0 {vdd} 1u 2n 2n 45u 50u
xen_a en_a_src en_a rowline
xa vo_a ref vbn en_a d_a sup_a 0 comp
cd_a d_a 0 5f

* static sweep over the whole vo range
vvo_d vo_d 0 {vref}
xd vo_d ref vbn vdd d_d sup_d 0 comp

* 20 mV overdrive steps with en held high
vvo_b vo_b 0 pwl 0 {vref-0.02} 5u {vref-0.02} 5.001u {vref+0.02} 10u {vref+0.02} 10.001u {vref-0.02}
xb vo_b ref vbn en_a d_b sup_b 0 comp
cd_b d_b 0 5f

* own trip: an en pulse every 2 us with vo 2 mV higher before each, then 2 mV lower from above
vvo_e vo_e_src 0 pwl 0 {vref-0.008}
+ 2.05u {vref-0.008} 2.052u {vref-0.006}
+ 4.05u {vref-0.006} 4.052u {vref-0.004}
+ 6.05u {vref-0.004} 6.052u {vref-0.002}
+ 8.05u {vref-0.002} 8.052u {vref+0.000}
+ 10.05u {vref+0.000} 10.052u {vref+0.002}
+ 12.05u {vref+0.002} 12.052u {vref+0.004}
+ 14.05u {vref+0.004} 14.052u {vref+0.006}
+ 16.05u {vref+0.006} 16.052u {vref+0.008}
+ 18.05u {vref+0.008} 18.052u {vref+0.010}
+ 20.05u {vref+0.010} 20.052u {vref+0.012}
+ 22.05u {vref+0.012} 22.052u {vref+0.014}
+ 24.05u {vref+0.014} 24.052u {vref+0.016}
+ 26.05u {vref+0.016} 26.052u {vref+0.018}
+ 28.05u {vref+0.018} 28.052u {vref+0.020}
+ 30.05u {vref+0.020} 30.052u {vref+0.022}
+ 32.05u {vref+0.022} 32.052u {vref+0.008}
+ 34.05u {vref+0.008} 34.052u {vref+0.006}
+ 36.05u {vref+0.006} 36.052u {vref+0.004}
+ 38.05u {vref+0.004} 38.052u {vref+0.002}
+ 40.05u {vref+0.002} 40.052u {vref+0.000}
+ 42.05u {vref+0.000} 42.052u {vref-0.002}
+ 44.05u {vref-0.002} 44.052u {vref-0.004}
+ 46.05u {vref-0.004} 46.052u {vref-0.006}
+ 48.05u {vref-0.006} 48.052u {vref-0.008}
+ 50.05u {vref-0.008} 50.052u {vref-0.010}
+ 52.05u {vref-0.010} 52.052u {vref-0.012}
+ 54.05u {vref-0.012} 54.052u {vref-0.014}
+ 56.05u {vref-0.014} 56.052u {vref-0.016}
+ 58.05u {vref-0.016} 58.052u {vref-0.018}
+ 60.05u {vref-0.018} 60.052u {vref-0.020}
+ 62.05u {vref-0.020} 62.052u {vref-0.022}
rvo_e vo_e_src vo_e 10k
ven_e en_e_src 0 pulse 0 {vdd} 0.5u 2n 2n 1.2u 2u
xen_e en_e_src en_e rowline
xe vo_e ref vbn en_e d_e sup_e 0 comp
cd_e d_e 0 5f

* framed comparator into the flip-flop
vvo_c vo_c 0 pwl 0 {vref+0.02} 9.5u {vref+0.02} 9.501u {vref-0.02} 14u {vref-0.02} 14.001u {vref+0.02}
ven_c en_c_src 0 pwl 0 0 2u 0 2.002u {vdd} 3.3u {vdd} 3.302u 0 11u 0 11.002u {vdd} 12.3u {vdd} 12.302u 0
+ 15u 0 15.002u {vdd} 16.3u {vdd} 16.302u 0
vstrobe strobe_src 0 pwl 0 0 3u 0 3.002u {vdd} 3.2u {vdd} 3.202u 0 12u 0 12.002u {vdd} 12.2u {vdd} 12.202u 0
+ 16u 0 16.002u {vdd} 16.2u {vdd} 16.202u 0
vclr clr_src 0 pwl 0 {vdd} 1u {vdd} 1.002u 0 7u 0 7.002u {vdd} 7.5u {vdd} 7.502u 0
vsel sel_src 0 pwl 0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0 9.5u 0 9.502u {vdd} 10.5u {vdd} 10.502u 0
+ 18u 0 18.002u {vdd} 19u {vdd} 19.002u 0
xen_c en_c_src en_c rowline
xstrobe strobe_src strobe rowline
xclr clr_src clr rowline
xsel sel_src sel rowline
xc vo_c ref vbn en_c d_c sup_c 0 comp
xff d_c strobe clr sel b b_n colbit sup_ff 0 dff
cb b 0 10f
cb_n b_n 0 10f

* column bit line with a 1 uA pull-up
ipu pu 0 1u
xpu_diode pu pu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xpu colbit pu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
ccol colbit 0 2p

.tran 10n 64u

.control
run
meas tran vref_v find v(ref) at=1u
meas tran vdd_v find v(vdd) at=1u
let vo_from = vref_v - 0.04
let vo_to = vref_v + 0.04
let vo_top = vdd_v - 0.25
set vref_value = "$&vref_v"
set vo_from = "$&vo_from"
set vo_to = "$&vo_to"
set vo_top = "$&vo_top"

* slow ramp
meas tran t_up when v(d_a)=v(half) rise=1 td=2u
meas tran t_down when v(d_a)=v(half) fall=1
meas tran vo_up find v(vo_a) at=t_up
meas tran vo_down find v(vo_a) at=t_down
let trip_mv = (vo_up - vref_v)*1000
let hyst_mv = (vo_up - vo_down)*1000
echo "trip_mv = $&trip_mv"
echo "hyst_mv = $&hyst_mv"

* buffer current in the ramp
let isup_a = i(vsup_a)
meas tran i_peak max isup_a from=2u to=22u
let ramp_peak_na = i_peak*1e9
echo "ramp_peak_na = $&ramp_peak_na"

* decisions at 20 mV overdrive
meas tran t_rise when v(d_b)=v(half) rise=1 td=5u
meas tran t_fall when v(d_b)=v(half) fall=1 td=10u
let decide_ns = (t_rise - 5.001u)*1e9
let decide_fall_ns = (t_fall - 10.001u)*1e9
echo "decide_ns = $&decide_ns"
echo "decide_fall_ns = $&decide_fall_ns"
meas tran t_en when v(d_c)=v(half) rise=1 td=2u
let decide_en_ns = (t_en - 2.001u)*1e9
echo "decide_en_ns = $&decide_en_ns"

* release of d once en falls
meas tran t_release when v(d_c)=v(half) fall=1 td=3.3u
let release_ns = (t_release - 3.301u)*1e9
echo "release_ns = $&release_ns"

* comparator current
let isup_c = i(vsup_c)
meas tran i_hi avg isup_c from=2.1u to=3.3u
meas tran i_lo avg isup_c from=11.1u to=12.3u
meas tran i_off avg isup_c from=5u to=10u
let comp_avg_na = i_lo*1e9
let comp_high_na = i_hi*1e9
let comp_off_pa = i_off*1e12
* en is high for 1.3 us of a 25 us frame
let comp_avg_nw = ((i_hi + i_lo)/2*1.3/25 + i_off)*vdd_v*1e9
echo "comp_avg_na = $&comp_avg_na"
echo "comp_high_na = $&comp_high_na"
echo "comp_off_pa = $&comp_off_pa"
echo "comp_avg_nw = $&comp_avg_nw"

* flip-flop leakage while holding b = 1
let isup_ff = i(vsup_ff)
meas tran ff_hold avg isup_ff from=25u to=45u
let dff_leak_pa = ff_hold*1e12
echo "dff_leak_pa = $&dff_leak_pa"

* charge drawn from vo
let ivo = -i(vvo_c)
meas tran q_vo integ ivo from=1.9u to=3.5u
meas tran q_peak integ ivo from=1.9u to=3.25u
let kick_fc = q_vo*1e15
let kick_en_fc = q_peak*1e15
echo "kick_fc = $&kick_fc"
echo "kick_en_fc = $&kick_en_fc"

* own trip offset: the overdrive that decides at the strobe 1 us after en, on either side
let step = 0
let own_high_mv = 100
let own_low_mv = 100
while step < 32
  let t_read = 1.5e-6 + 2e-6*step
  meas tran d_read find v(d_e) at=$&t_read
  if step < 16
    if (d_read > vdd_v/2) and (own_high_mv > 99)
      let own_high_mv = -8 + 2*step
    end
  else
    if (d_read < vdd_v/2) and (own_low_mv > 99)
      let own_low_mv = 2*(step - 16) - 8
    end
  end
  let step = step + 1
end
let own_trip_mv = own_high_mv
if own_low_mv > own_trip_mv
  let own_trip_mv = own_low_mv
end
echo "own_high_mv = $&own_high_mv"
echo "own_low_mv = $&own_low_mv"
echo "own_trip_mv = $&own_trip_mv"

* capture, clear and hold
meas tran b_set find v(b) at=4u
meas tran bn_set find v(b_n) at=4u
meas tran colbit_low find v(colbit) at=5.9u
meas tran b_clear find v(b) at=8u
meas tran colbit_high find v(colbit) at=10.4u
meas tran d_glitch max v(d_c) from=11u to=12.5u
meas tran b_zero find v(b) at=13u
meas tran b_again find v(b) at=17u
meas tran b_min min v(b) from=17u to=46u
echo "colbit_low_v = $&colbit_low"
echo "colbit_high_v = $&colbit_high"
let hi = 0.9*vdd_v
let lo = 0.1*vdd_v
let dff_ok = (b_set gt hi) and (bn_set lt lo) and (b_clear lt lo) and (colbit_high gt hi) and (d_glitch lt lo) and (b_zero lt lo) and (b_again gt hi) and (b_min gt hi) and (colbit_low lt 0.1)
echo "dff_ok = $&dff_ok"

* static supply current against vo
dc vvo_d 0.27 $vo_top 10m
let isup_d = i(vsup_d)
meas dc i_max max isup_d
meas dc i_low find isup_d at=0.3
meas dc i_high find isup_d at=1.4
let crowbar_na = (i_max - (i_low + i_high + abs(i_low - i_high))/2)*1e9
let supply_peak_na = i_max*1e9
echo "crowbar_na = $&crowbar_na"
echo "supply_peak_na = $&supply_peak_na"

* static trip point
dc vvo_d $vo_from $vo_to 0.5m
meas dc vo_trip when v(d_d)=v(half)
let offset_mv = (vo_trip - $vref_value)*1000
echo "offset_mv = $&offset_mv"
.endc
.end
