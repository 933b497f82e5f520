* integrate: the drawn pixel resets, then integrates a photocurrent; swing at vo over 10 us

.include build/xschem/bias.spice
.include build/xschem/colload.spice
.include bench/common/column.inc

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
* 2 nA on 50 fF ramps vo at 40 mV/us
.param iph=2n

vpix vpix 0 {vdd}
vsf vsf 0 {vdd}
vdrv vdrv 0 {vdd}

* row lines from 1 kohm sources with 2 ns edges; rst falls at 5 us, sh stays high
vrst rst_s 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
rrst rst_s rst 1k
crst rst 0 100f
vclr clr_s 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
rclr clr_s clr 1k
cclr clr 0 100f
vcds cds_s 0 pwl(0 {vdd} 5.5u {vdd} 5.502u 0)
rcds cds_s cds 1k
ccds cds 0 100f
vsh sh_s 0 {vdd}
rsh sh_s sh 1k
csh sh 0 100f
vlow low_s 0 0
rlow low_s low 1k
clow low 0 100f
rstep low_s step 1k
cstep step 0 1p

xpixel pd rst clr cds low sh low low low step vref vim vclamp vbp vcp vcn vbn col colbit vsf vpix 0 pixel
ipd pd 0 {iph}
cpd pd 0 40f

.tran 20n 15.5u
.save v(xpixel.vo) v(rst)

.control
run
meas tran vo_reset find v(xpixel.vo) at=4.9u
meas tran vo_start find v(xpixel.vo) at=5.5u
meas tran vo_end find v(xpixel.vo) at=15.5u
let swing_v = vo_end - vo_start
echo "reset_v = $&vo_reset"
echo "swing_v = $&swing_v"
.endc

.end
