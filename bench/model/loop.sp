* model loop: loop gain of the integrate loop over the output range, for the model's gain error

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

* integrate loop with b = 0, broken at the ota gate, as in the range bench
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
let levels = vector(91)*0.02 - 0.6
let k = 0
while k < length(levels)
  alter vshift dc = levels[k]
  op
  let out = v(vo)
  echo "loop_vo_$&k = $&out"
  ac lin 1 10 10
  let gain = abs(v(vi)/v(g))
  echo "loop_gain_$&k = $&gain"
  let k = k + 1
end
.endc
.end
