* model decide: the drawn pixel's comparator and latch deciding in the frame's timing, each pixel on its own vref

.include spice/pixel.spice
.include bench/common/column.inc
.include build/lines_frame.inc
.include bench/common/drivers.inc
.include points.inc

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
.param dvstep=0.7 tramp=7.8u

vpix vpix 0 {vdd}
vsf vsf 0 {vdd}
vlow low 0 0
vset_decide set_decide 0 {vdecide}

* Every pixel integrates idecide, which brings vo near its trip at the strobe, against a
* vref line of its own that stands offset lower than the last. The latch shows the decision on b.
.subckt decider stepline rst clr cds sh en strobe vim vclamp vbp vcp vcn vbn vsf vpix low offset=0
xpixel pd rst clr cds low sh en strobe low stepline vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ipd pd 0 {idecide}
cpd pd 0 40f
vref_source vref_in 0 {vdecide - offset}
rref vref_in vref 1k
cref vref 0 2p
rcol col 0 10meg
rcolbit colbit vpix 10meg
.ends decider

xd0 step rst clr cds sh en strobe vim vclamp vbp vcp vcn vbn vsf vpix low decider offset=0.00
xd1 step rst clr cds sh en strobe vim vclamp vbp vcp vcn vbn vsf vpix low decider offset=0.01
xd2 step rst clr cds sh en strobe vim vclamp vbp vcp vcn vbn vsf vpix low decider offset=0.02
xd3 step rst clr cds sh en strobe vim vclamp vbp vcp vcn vbn vsf vpix low decider offset=0.03
xd4 step rst clr cds sh en strobe vim vclamp vbp vcp vcn vbn vsf vpix low decider offset=0.04
xd5 step rst clr cds sh en strobe vim vclamp vbp vcp vcn vbn vsf vpix low decider offset=0.05
xd6 step rst clr cds sh en strobe vim vclamp vbp vcp vcn vbn vsf vpix low decider offset=0.06
xd7 step rst clr cds sh en strobe vim vclamp vbp vcp vcn vbn vsf vpix low decider offset=0.07
xd8 step rst clr cds sh en strobe vim vclamp vbp vcp vcn vbn vsf vpix low decider offset=0.08
xd9 step rst clr cds sh en strobe vim vclamp vbp vcp vcn vbn vsf vpix low decider offset=0.09
xd10 step rst clr cds sh en strobe vim vclamp vbp vcp vcn vbn vsf vpix low decider offset=0.10

.tran 100n 16.6u
.save v(strobe) v(vpix) v(set_decide) v(xd0.xpixel.vo) v(xd0.xpixel.xcore.b) v(xd1.xpixel.xcore.b) v(xd2.xpixel.xcore.b) v(xd3.xpixel.xcore.b) v(xd4.xpixel.xcore.b) v(xd5.xpixel.xcore.b) v(xd6.xpixel.xcore.b) v(xd7.xpixel.xcore.b) v(xd8.xpixel.xcore.b) v(xd9.xpixel.xcore.b) v(xd10.xpixel.xcore.b)

.control
run
let half = v(vpix)[0]/2
meas tran tstrobe when v(strobe)=$&half rise=1
let read = tstrobe + 0.4u
meas tran vo_strobe find v(xd0.xpixel.vo) at=$&tstrobe
meas tran vdecide_v find v(set_decide) at=1u
let k = 0
while k < 11
  set kk = $&k
  meas tran decided_$kk find v(xd{$kk}.xpixel.xcore.b) at=$&read
  let k = k + 1
end
.endc
.end
