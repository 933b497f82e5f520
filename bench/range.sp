* range: linear range of the integrator, where its loop gain falls to 100

.option gmin=1e-15
.param ib_ota=140n ib_cmp=100n ib_col=1u

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* ib_ota is 140 nA because the 100 Mohm shunt of its source adds about 12 nA
iota vdd ib_ota {ib_ota}
rota vdd ib_ota 100meg
cota vdd ib_ota 1p
icmp vdd ib_cmp {ib_cmp}
rcmp vdd ib_cmp 100meg
ccmp vdd ib_cmp 1p
icol vdd ib_col {ib_col}
rcol vdd ib_col 100meg
ccol vdd ib_col 1p
vthr thr_src 0 1.24
rthr thr_src vthr 100meg
cthr vthr 0 1p
xbias ib_ota ib_cmp ib_col vthr vbp vcp vcn vbn vbl vim vref vclamp vdd 0 bias
cvim vim 0 2p

* integrate loop with b = 0, broken at the ota gate
* vshift moves vo away from vi at dc, so the loop gain is read at any output level
xota g vo vbp vcp vcn vdd 0 ota
xsub vi vo step low high 0 subnet
xsw vo vi vim low vdd 0 tswitch
xgate vi od vbp vcp vcn vdd 0 ota
lgate od vo 1e15
cpd vi 0 40f
cload vo 0 100f
vshift vo shifted dc 0
lhold shifted vi 1e12
lbrk vi g 1e15
cinj g inj 1
vinj inj 0 0 ac 1
vstep step 0 0

.control
let levels = vector(181)*0.01 - 0.6
let gain = levels*0
let out = levels*0
let k = 0
while k < length(levels)
  alter vshift dc = levels[k]
  op
  let out[k] = v(vo)
  ac lin 1 10 10
  let gain[k] = abs(v(vi)/v(g))
  let k = k + 1
end
let vrst = out[60]
echo "vrst_v = $&vrst"
* walk out from the reset level each way to the first point under a loop gain of 100
let vtop = 0
let vmin = 0
let k = 60
while k < length(levels)
  if gain[k] < 100
    break
  end
  let vtop = out[k]
  let k = k + 1
end
let k = 60
while k >= 0
  if gain[k] < 100
    break
  end
  let vmin = out[k]
  let k = k - 1
end
let s = vtop - vrst
let u = vrst - vmin
echo "vtop_v = $&vtop"
echo "vmin_v = $&vmin"
echo "swing_v = $&s"
echo "room_below_v = $&u"
.endc
.end
