* fwe: photocurrent sweep with and without subtraction, the comparator deciding

.include spice/pixel.spice
.include bench/common/column.inc
.include build/lines_frame.inc
.include bench/common/drivers.inc
.include bench/common/ratio.inc

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
.param dvstep=0.7 tramp=7.8u
* points are placed in units of the single-exposure full well C_int*S/T_int, with S from the swing bench at the corner's supply
.param swing_est={vdd < 1.75 ? 1.02 : (vdd > 1.85 ? 1.28 : 1.15)}
.param ifull={50f*swing_est/20u}
* the comparator trips near these fractions of the full well at the three supplies (fwe runs on the schematic)
.param trip={vdd < 1.75 ? 0.9 : (vdd > 1.85 ? 0.6 : 0.72)}

vpix vpix 0 {vdd}
vsf vsf 0 {vdd}

* unselected, so the column stays free
vlow low 0 0
vstep_low step_low 0 0
rstep_low step_low quiet_step 1k
cquiet_step quiet_step 0 53p

* each point is read on a column of its own after the exposure, so its bit shows on its own colbit
.subckt point stepline rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low fraction=1
xpixel pd rst clr cds low sh en strobe readbit stepline vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
rcol col 0 10meg
rcolbit colbit vpix 1meg
ccolbit colbit 0 10f
ipd pd 0 {fraction*ifull}
cpd pd 0 40f
vcurrent current 0 {fraction*ifull*1e9}
.ends point

vreadbit readbit_in 0 pwl(0 0 26.2u 0 26.202u {vdd})
xbuf_readbit readbit_in 0 0 vdrv vdrv readbit sky130_fd_sc_hd__buf_4
creadbit readbit 0 1p

* without subtraction: the step line is held low
xb01 quiet_step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=0.3
xb02 quiet_step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=0.6
xb03 quiet_step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=0.85
xb04 quiet_step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=0.92
xb05 quiet_step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=0.96
xb06 quiet_step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.0
xb07 quiet_step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.04
xb08 quiet_step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.08
xb09 quiet_step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.15
xb10 quiet_step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.22
xb11 quiet_step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.3

* with subtraction: dense around the trip and at the expected end near 1.6
xa01 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=0.2
xa02 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=0.45
xa03 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction={trip*0.92}
xa04 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction={trip*0.95}
xa05 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction={trip*0.97}
xa06 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction={trip*0.99}
xa07 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction={trip*1.01}
xa08 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction={trip*1.03}
xa09 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction={trip*1.05}
xa10 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction={trip*1.08}
xa11 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=0.9
xa12 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.1
xa13 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.3
xa14 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.45
xa15 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.5
xa16 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.55
xa17 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.6
xa18 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.65
xa19 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.7
xa20 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.75
xa21 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.8
xa22 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=1.9
xa23 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=2.0
* monotonic up to three times the extended full well
xa24 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=2.5
xa25 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=3.5
xa26 step rst clr cds sh en strobe vref vim vclamp vbp vcp vcn vbn readbit vsf vpix low point fraction=5.5


.tran 100n 26.5u
.save v(step) v(rst) v(sh) v(xratio.vo) v(ratio_step)
+ v(xb01.xpixel.vo) v(xb02.xpixel.vo) v(xb03.xpixel.vo) v(xb04.xpixel.vo) v(xb05.xpixel.vo)
+ v(xb06.xpixel.vo) v(xb07.xpixel.vo) v(xb08.xpixel.vo) v(xb09.xpixel.vo) v(xb10.xpixel.vo) v(xb11.xpixel.vo)
+ v(xa01.xpixel.vo) v(xa02.xpixel.vo) v(xa03.xpixel.vo) v(xa04.xpixel.vo) v(xa05.xpixel.vo)
+ v(xa06.xpixel.vo) v(xa07.xpixel.vo) v(xa08.xpixel.vo) v(xa09.xpixel.vo) v(xa10.xpixel.vo)
+ v(xa11.xpixel.vo) v(xa12.xpixel.vo) v(xa13.xpixel.vo) v(xa14.xpixel.vo) v(xa15.xpixel.vo)
+ v(xa16.xpixel.vo) v(xa17.xpixel.vo) v(xa18.xpixel.vo) v(xa19.xpixel.vo) v(xa20.xpixel.vo)
+ v(xa21.xpixel.vo) v(xa22.xpixel.vo) v(xa23.xpixel.vo) v(xa24.xpixel.vo) v(xa25.xpixel.vo)
+ v(xa26.xpixel.vo)
+ v(vpix) v(xa01.colbit) v(xa02.colbit) v(xa03.colbit) v(xa04.colbit) v(xa05.colbit) v(xa06.colbit) v(xa07.colbit) v(xa08.colbit) v(xa09.colbit) v(xa10.colbit) v(xa11.colbit) v(xa12.colbit) v(xa13.colbit) v(xa14.colbit) v(xa15.colbit) v(xa16.colbit) v(xa17.colbit) v(xa18.colbit) v(xa19.colbit) v(xa20.colbit) v(xa21.colbit) v(xa22.colbit) v(xa23.colbit) v(xa24.colbit) v(xa25.colbit) v(xa26.colbit)
+ v(xb01.current) v(xb02.current) v(xb03.current) v(xb04.current) v(xb05.current) v(xb06.current) v(xb07.current) v(xb08.current) v(xb09.current) v(xb10.current) v(xb11.current)
+ v(xa01.current) v(xa02.current) v(xa03.current) v(xa04.current) v(xa05.current) v(xa06.current) v(xa07.current) v(xa08.current) v(xa09.current) v(xa10.current) v(xa11.current) v(xa12.current) v(xa13.current)
+ v(xa14.current) v(xa15.current) v(xa16.current) v(xa17.current) v(xa18.current) v(xa19.current) v(xa20.current) v(xa21.current) v(xa22.current) v(xa23.current) v(xa24.current) v(xa25.current) v(xa26.current)

.control
run
meas tran ratio_vo_held find v(xratio.vo) at=10.9u
meas tran ratio_vo_stepped find v(xratio.vo) at=13u
meas tran ratio_step_held find v(ratio_step) at=10.9u
meas tran ratio_step_stepped find v(ratio_step) at=13u
let ratio = (ratio_vo_held - ratio_vo_stepped) / (ratio_step_stepped - ratio_step_held)
echo "subnet_ratio = $&ratio"
meas tran trel when v(rst)=0.9 fall=1
meas tran tend when v(sh)=0.9 fall=1
* vo is read 20 ns ahead of the sample edge, whose switch charge kicks the output by a level-dependent few mV
let tvo = tend - 20e-9
meas tran step_start find v(step) at=$&trel
meas tran step_end find v(step) at=$&tend
foreach point b01 b02 b03 b04 b05 b06 b07 b08 b09 b10 b11
  meas tran i_$point find v(x{$point}.current) at=1u
  meas tran vo_$point find v(x{$point}.xpixel.vo) at=$&tvo
end
foreach point a01 a02 a03 a04 a05 a06 a07 a08 a09 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26
  meas tran i_$point find v(x{$point}.current) at=1u
  meas tran vo_$point find v(x{$point}.xpixel.vo) at=$&tvo
  let high_$point = v(vpix) - v(x{$point}.colbit)
  meas tran bit_$point find high_$point at=26.45u
end
.endc

.end
