v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -570 0 0 {name=p1 lab=ib_ota}
C {ipin.sym} -700 -540 0 0 {name=p2 lab=ib_cmp}
C {ipin.sym} -700 -510 0 0 {name=p3 lab=ib_col}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=vthr}
C {opin.sym} -700 -450 0 0 {name=p5 lab=vbp}
C {opin.sym} -700 -420 0 0 {name=p6 lab=vcp}
C {opin.sym} -700 -390 0 0 {name=p7 lab=vcn}
C {opin.sym} -700 -360 0 0 {name=p8 lab=vbn}
C {opin.sym} -700 -330 0 0 {name=p9 lab=vbl}
C {opin.sym} -700 -300 0 0 {name=p10 lab=vim}
C {opin.sym} -700 -270 0 0 {name=p11 lab=vref}
C {opin.sym} -700 -240 0 0 {name=p12 lab=vclamp}
C {iopin.sym} -700 -210 0 0 {name=p13 lab=vdd}
C {iopin.sym} -700 -180 0 0 {name=p14 lab=vss}
T {ota current and cascode gates} -40 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MN1 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=bn1}
C {lab_pin.sym} 20 -370 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=ibm}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vss}
T {master for ib_ota = 150 na, l=4 for mirror accuracy} 50 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MN2 W=2 L=4 model=nfet_01v8 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l5 lab=bn2}
C {lab_pin.sym} 20 -210 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 -240 0 0 {name=l7 lab=ibm}
C {lab_pin.sym} 20 -240 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MN3 W=2 L=4 model=nfet_01v8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l9 lab=bn3}
C {lab_pin.sym} 20 -50 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 -80 0 0 {name=l11 lab=ibm}
C {lab_pin.sym} 20 -80 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MP1 W=2 L=4 model=pfet_01v8 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 110 0 0 {name=l14 lab=bp1}
C {lab_pin.sym} -20 80 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 20 80 0 0 {name=l16 lab=vdd}
T {128 copies of the ota current source in parallel} 50 90 0 0 0.2 0.2 {}
T {the column couples about 2.5 pf from ground-referenced nets onto vbp and vcp. 128 copies at 150 na raise the conductance of the vbp master to vdd and 16 that of vcp. mult sets the copies, so the kit divides the mismatch by the square root of mult as for separate devices and every copy keeps the pixel model bin} 50 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MP2 W=4 L=2 model=pfet_01v8 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l17 lab=bp1}
C {lab_pin.sym} 20 270 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} -20 240 0 0 {name=l19 lab=vcp}
C {lab_pin.sym} 20 240 0 0 {name=l20 lab=vdd}
T {cascode sets the same vsd on mp1 as in the ota} 50 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP3 W=0.42 L=5 model=pfet_01v8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l22 lab=cp1}
C {lab_pin.sym} -20 400 0 0 {name=l23 lab=vcp}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=vdd}
T {long device in triode, its vsd is the headroom left to the ota current source} 50 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MP4 W=4 L=2 model=pfet_01v8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l25 lab=cp1}
C {lab_pin.sym} 20 590 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} -20 560 0 0 {name=l27 lab=vcp}
C {lab_pin.sym} 20 560 0 0 {name=l28 lab=vdd}
T {copy of the ota pfet cascode} 50 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP5 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 620 -370 0 0 {name=l30 lab=cn1}
C {lab_pin.sym} 580 -400 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 620 -400 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=MP6 W=4 L=2 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l33 lab=cn1}
C {lab_pin.sym} 620 -210 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 580 -240 0 0 {name=l35 lab=vcp}
C {lab_pin.sym} 620 -240 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=MN4 W=4 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 -110 0 0 {name=l37 lab=vcn}
C {lab_pin.sym} 620 -50 0 0 {name=l38 lab=cn2}
C {lab_pin.sym} 580 -80 0 0 {name=l39 lab=vcn}
C {lab_pin.sym} 620 -80 0 0 {name=l40 lab=vss}
T {copy of the ota nfet cascode} 650 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=MN5 W=0.42 L=10 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 50 0 0 {name=l41 lab=cn2}
C {lab_pin.sym} 620 110 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 580 80 0 0 {name=l43 lab=vcn}
C {lab_pin.sym} 620 80 0 0 {name=l44 lab=vss}
T {long device in triode, its vds is the drain voltage of the ota input} 650 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 240 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 210 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 600 270 0 0 {name=l46 lab=vbp}
T {to vdd so that supply ripple reaches the ota gates and sources alike} 630 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 600 430 0 0 {name=l48 lab=vcp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 560 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 530 0 0 {name=l49 lab=vcn}
C {lab_pin.sym} 600 590 0 0 {name=l50 lab=vss}
T {comparator and column bias} 1160 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MN6 W=1 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l51 lab=ib_cmp}
C {lab_pin.sym} 1220 -370 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1180 -400 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 1220 -400 0 0 {name=l54 lab=vss}
T {master for ib_cmp = 100 na} 1250 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 0 {name=MN7 W=2 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 -210 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 1180 -240 0 0 {name=l57 lab=ib_cmp}
C {lab_pin.sym} 1220 -240 0 0 {name=l58 lab=vss}
T {follower closes the master loop and drives the array line} 1250 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -80 0 0 {name=MN8 W=20 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 1220 -50 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1180 -80 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 1220 -80 0 0 {name=l62 lab=vss}
T {2 ua follower load, keeps the vbn pole above the crossover with 1024 tails} 1250 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=MN9 W=2 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 50 0 0 {name=l63 lab=ib_col}
C {lab_pin.sym} 1220 110 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1180 80 0 0 {name=l65 lab=vbl}
C {lab_pin.sym} 1220 80 0 0 {name=l66 lab=vss}
T {master for ib_col = 1 ua} 1250 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MN10 W=2 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 270 0 0 {name=l68 lab=vbl}
C {lab_pin.sym} 1180 240 0 0 {name=l69 lab=ib_col}
C {lab_pin.sym} 1220 240 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN11 W=2 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l71 lab=vbl}
C {lab_pin.sym} 1220 430 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l73 lab=vbl}
C {lab_pin.sym} 1220 400 0 0 {name=l74 lab=vss}
T {follower load} 1250 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 560 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 530 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 1200 590 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 720 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 690 0 0 {name=l77 lab=vbl}
C {lab_pin.sym} 1200 750 0 0 {name=l78 lab=vss}
T {reset level replica} 1760 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MR4 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1820 -370 0 0 {name=l80 lab=r1}
C {lab_pin.sym} 1780 -400 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 1820 -400 0 0 {name=l82 lab=vdd}
T {replica of the ota in its reset state, same sizes and bias} 1850 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -240 0 0 {name=MR3 W=4 L=2 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 0 {name=l83 lab=r1}
C {lab_pin.sym} 1820 -210 0 0 {name=l84 lab=vr}
C {lab_pin.sym} 1780 -240 0 0 {name=l85 lab=vcp}
C {lab_pin.sym} 1820 -240 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -80 0 0 {name=MR2 W=4 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1820 -110 0 0 {name=l87 lab=vr}
C {lab_pin.sym} 1820 -50 0 0 {name=l88 lab=r2}
C {lab_pin.sym} 1780 -80 0 0 {name=l89 lab=vcn}
C {lab_pin.sym} 1820 -80 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=MR1 W=4 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1820 50 0 0 {name=l91 lab=r2}
C {lab_pin.sym} 1820 110 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1780 80 0 0 {name=l93 lab=vr}
C {lab_pin.sym} 1820 80 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 240 0 0 {name=C6 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 210 0 0 {name=l95 lab=vr}
C {lab_pin.sym} 1800 270 0 0 {name=l96 lab=vss}
T {dominant pole of the replica loop} 1830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MV1 W=8 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1820 430 0 0 {name=l98 lab=vt1}
C {lab_pin.sym} 1780 400 0 0 {name=l99 lab=vbp}
C {lab_pin.sym} 1820 400 0 0 {name=l100 lab=vdd}
T {tail of the vim amplifier} 1850 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 560 0 0 {name=MV2 W=4 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l101 lab=vt1}
C {lab_pin.sym} 1820 590 0 0 {name=l102 lab=va}
C {lab_pin.sym} 1780 560 0 0 {name=l103 lab=vim}
C {lab_pin.sym} 1820 560 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=MV3 W=4 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l105 lab=vt1}
C {lab_pin.sym} 1820 750 0 0 {name=l106 lab=vo1}
C {lab_pin.sym} 1780 720 0 0 {name=l107 lab=vr}
C {lab_pin.sym} 1820 720 0 0 {name=l108 lab=vdd}
T {pfet pair because v_rst sits near 0.5 v} 1850 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=MV4 W=2 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l109 lab=va}
C {lab_pin.sym} 2420 -370 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2380 -400 0 0 {name=l111 lab=va}
C {lab_pin.sym} 2420 -400 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -240 0 0 {name=MV5 W=2 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 0 {name=l113 lab=vo1}
C {lab_pin.sym} 2420 -210 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 2380 -240 0 0 {name=l115 lab=va}
C {lab_pin.sym} 2420 -240 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -80 0 0 {name=MV6 W=52 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2420 -110 0 0 {name=l117 lab=vim}
C {lab_pin.sym} 2420 -50 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2380 -80 0 0 {name=l119 lab=vo1}
C {lab_pin.sym} 2420 -80 0 0 {name=l120 lab=vss}
T {same density as mv4 to keep the systematic offset low} 2450 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 80 0 0 {name=MV7 W=104 L=4 model=pfet_01v8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2420 50 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2420 110 0 0 {name=l122 lab=vim}
C {lab_pin.sym} 2380 80 0 0 {name=l123 lab=vbp}
C {lab_pin.sym} 2420 80 0 0 {name=l124 lab=vdd}
T {about 4 ua, keeps the output pole above the crossover with the drawn column's wiring on vim and sources 2 ua of photocurrent} 2450 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 240 0 0 {name=C7 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 210 0 0 {name=l125 lab=vo1}
C {lab_pin.sym} 2400 270 0 0 {name=l126 lab=vim}
T {miller capacitor, 32 by 32 for the margin with the drawn column} 2430 230 0 0 0.2 0.2 {}
T {threshold buffer and divider} 2960 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -400 0 0 {name=MT1 W=1 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 0 {name=l127 lab=tt}
C {lab_pin.sym} 3020 -370 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 2980 -400 0 0 {name=l129 lab=vbn}
C {lab_pin.sym} 3020 -400 0 0 {name=l130 lab=vss}
T {tail, four copies of the vbn sink} 3050 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -240 0 0 {name=MT2 W=1 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3020 -270 0 0 {name=l131 lab=tt}
C {lab_pin.sym} 3020 -210 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 2980 -240 0 0 {name=l133 lab=vbn}
C {lab_pin.sym} 3020 -240 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -80 0 0 {name=MT3 W=1 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3020 -110 0 0 {name=l135 lab=tt}
C {lab_pin.sym} 3020 -50 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 2980 -80 0 0 {name=l137 lab=vbn}
C {lab_pin.sym} 3020 -80 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 80 0 0 {name=MT4 W=1 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3020 50 0 0 {name=l139 lab=tt}
C {lab_pin.sym} 3020 110 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 2980 80 0 0 {name=l141 lab=vbn}
C {lab_pin.sym} 3020 80 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 240 0 0 {name=MT5 W=4 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3020 210 0 0 {name=l143 lab=f1}
C {lab_pin.sym} 3020 270 0 0 {name=l144 lab=tt}
C {lab_pin.sym} 2980 240 0 0 {name=l145 lab=vt}
C {lab_pin.sym} 3020 240 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MT6 W=4 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l147 lab=f2}
C {lab_pin.sym} 3020 430 0 0 {name=l148 lab=tt}
C {lab_pin.sym} 2980 400 0 0 {name=l149 lab=vthr}
C {lab_pin.sym} 3020 400 0 0 {name=l150 lab=vss}
T {nfet pair folded into pfet sources so that vthr can go up to 1.7 v} 3050 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 560 0 0 {name=MT7 W=8 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3020 530 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 3020 590 0 0 {name=l152 lab=f1}
C {lab_pin.sym} 2980 560 0 0 {name=l153 lab=vbp}
C {lab_pin.sym} 3020 560 0 0 {name=l154 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 720 0 0 {name=MT8 W=8 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3020 690 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 3020 750 0 0 {name=l156 lab=f2}
C {lab_pin.sym} 2980 720 0 0 {name=l157 lab=vbp}
C {lab_pin.sym} 3020 720 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -400 0 0 {name=MT9 W=8 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 0 {name=l159 lab=f1}
C {lab_pin.sym} 3620 -370 0 0 {name=l160 lab=c1}
C {lab_pin.sym} 3580 -400 0 0 {name=l161 lab=vcp}
C {lab_pin.sym} 3620 -400 0 0 {name=l162 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -240 0 0 {name=MT10 W=8 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3620 -270 0 0 {name=l163 lab=f2}
C {lab_pin.sym} 3620 -210 0 0 {name=l164 lab=to1}
C {lab_pin.sym} 3580 -240 0 0 {name=l165 lab=vcp}
C {lab_pin.sym} 3620 -240 0 0 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -80 0 0 {name=MT11 W=2 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3620 -110 0 0 {name=l167 lab=c1}
C {lab_pin.sym} 3620 -50 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 3580 -80 0 0 {name=l169 lab=c1}
C {lab_pin.sym} 3620 -80 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 80 0 0 {name=MT12 W=2 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3620 50 0 0 {name=l171 lab=to1}
C {lab_pin.sym} 3620 110 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 3580 80 0 0 {name=l173 lab=c1}
C {lab_pin.sym} 3620 80 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 240 0 0 {name=MT13 W=40 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3620 210 0 0 {name=l175 lab=vt}
C {lab_pin.sym} 3620 270 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 3580 240 0 0 {name=l177 lab=to1}
C {lab_pin.sym} 3620 240 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 400 0 0 {name=MT14 W=104 L=4 model=pfet_01v8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3620 370 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 3620 430 0 0 {name=l180 lab=vt}
C {lab_pin.sym} 3580 400 0 0 {name=l181 lab=vbp}
C {lab_pin.sym} 3620 400 0 0 {name=l182 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 560 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 530 0 0 {name=l183 lab=to1}
C {lab_pin.sym} 3600 590 0 0 {name=l184 lab=vt}
T {miller capacitor, 30 by 30 for the phase margin at ff_hot} 3630 550 0 0 0.2 0.2 {}
T {about 8 uA in the output stage, so the long divider resistors on vt cost no margin at the low resistor corner} 3630 410 0 0 0.2 0.2 {}
T {clamp level buffer} 4160 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 4200 -400 0 0 {name=R1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 -430 0 0 {name=l185 lab=vt}
C {lab_pin.sym} 4200 -370 0 0 {name=l186 lab=midpoint}
C {lab_pin.sym} 4180 -400 0 0 {name=l187 lab=vss}
T {equal halves put (vim + vthr) / 2 on the midpoint} 4230 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4200 -240 0 0 {name=R2 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 -270 0 0 {name=l188 lab=midpoint}
C {lab_pin.sym} 4200 -210 0 0 {name=l189 lab=vim}
C {lab_pin.sym} 4180 -240 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 -80 0 0 {name=R3 W=0.35 L=1599.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 -110 0 0 {name=l191 lab=vim}
C {lab_pin.sym} 4200 -50 0 0 {name=l192 lab=kp}
C {lab_pin.sym} 4180 -80 0 0 {name=l193 lab=vss}
T {ra, rb and rc weigh vim, vthr and vss by about 0.20, 0.19 and 0.61, rc trimmed for the amplifier offset} 4230 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4200 80 0 0 {name=R4 W=0.35 L=1699.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 50 0 0 {name=l194 lab=vt}
C {lab_pin.sym} 4200 110 0 0 {name=l195 lab=kp}
C {lab_pin.sym} 4180 80 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 240 0 0 {name=R5 W=0.35 L=525.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 210 0 0 {name=l197 lab=kp}
C {lab_pin.sym} 4200 270 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 4180 240 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 400 0 0 {name=R6 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 370 0 0 {name=l200 lab=vclamp}
C {lab_pin.sym} 4200 430 0 0 {name=l201 lab=kf}
C {lab_pin.sym} 4180 400 0 0 {name=l202 lab=vss}
T {gain of 3 gives vclamp = 0.6 vim + 0.565 vthr} 4230 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4200 560 0 0 {name=R7 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 530 0 0 {name=l203 lab=kf}
C {lab_pin.sym} 4200 590 0 0 {name=l204 lab=kn}
C {lab_pin.sym} 4180 560 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4200 720 0 0 {name=R8 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 690 0 0 {name=l206 lab=kn}
C {lab_pin.sym} 4200 750 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 4180 720 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -400 0 0 {name=MK1 W=2 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 4820 -430 0 0 {name=l209 lab=kb}
C {lab_pin.sym} 4820 -370 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 4780 -400 0 0 {name=l211 lab=vbl}
C {lab_pin.sym} 4820 -400 0 0 {name=l212 lab=vss}
T {copy of the column sink, 1 ua} 4850 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -240 0 0 {name=MK2 W=4 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 4820 -270 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 4820 -210 0 0 {name=l214 lab=kb}
C {lab_pin.sym} 4780 -240 0 0 {name=l215 lab=kb}
C {lab_pin.sym} 4820 -240 0 0 {name=l216 lab=vdd}
T {local master keeps the clamp kicks off vbp} 4850 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -80 0 0 {name=MK3 W=64 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 4820 -110 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 4820 -50 0 0 {name=l218 lab=ks}
C {lab_pin.sym} 4780 -80 0 0 {name=l219 lab=kb}
C {lab_pin.sym} 4820 -80 0 0 {name=l220 lab=vdd}
T {about 10 ua, sets the loop near 2.5 mhz} 4850 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 80 0 0 {name=MK4 W=16 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 4820 50 0 0 {name=l221 lab=ks}
C {lab_pin.sym} 4820 110 0 0 {name=l222 lab=ka}
C {lab_pin.sym} 4780 80 0 0 {name=l223 lab=kn}
C {lab_pin.sym} 4820 80 0 0 {name=l224 lab=vdd}
T {w=16 keeps the pair in weak inversion for low noise} 4850 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 240 0 0 {name=MK5 W=16 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 4820 210 0 0 {name=l225 lab=ks}
C {lab_pin.sym} 4820 270 0 0 {name=l226 lab=ko}
C {lab_pin.sym} 4780 240 0 0 {name=l227 lab=kp}
C {lab_pin.sym} 4820 240 0 0 {name=l228 lab=vdd}
T {pfet pair, kp sits near 0.35 v to leave the tail saturated at ss} 4850 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=MK6 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 4820 370 0 0 {name=l229 lab=ka}
C {lab_pin.sym} 4820 430 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 4780 400 0 0 {name=l231 lab=ka}
C {lab_pin.sym} 4820 400 0 0 {name=l232 lab=vss}
T {l=4 keeps the mirror gm and its noise low} 4850 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 560 0 0 {name=MK7 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 4820 530 0 0 {name=l233 lab=ko}
C {lab_pin.sym} 4820 590 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 4780 560 0 0 {name=l235 lab=ka}
C {lab_pin.sym} 4820 560 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -400 0 0 {name=MK8 W=160 L=2 model=nfet_01v8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 5420 -430 0 0 {name=l237 lab=vclamp}
C {lab_pin.sym} 5420 -370 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 5380 -400 0 0 {name=l239 lab=ko}
C {lab_pin.sym} 5420 -400 0 0 {name=l240 lab=vss}
T {sinks the charge of 64 clamped gates within the clamp pulse} 5450 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -240 0 0 {name=MK9 W=320 L=1 model=pfet_01v8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 5420 -270 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 5420 -210 0 0 {name=l242 lab=vclamp}
C {lab_pin.sym} 5380 -240 0 0 {name=l243 lab=kc}
C {lab_pin.sym} 5420 -240 0 0 {name=l244 lab=vdd}
T {about 50 ua, keeps the output pole above the crossover with 1024 clamps on} 5450 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 -80 0 0 {name=R10 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 -110 0 0 {name=l245 lab=kb}
C {lab_pin.sym} 5400 -50 0 0 {name=l246 lab=kc}
C {lab_pin.sym} 5380 -80 0 0 {name=l247 lab=vss}
T {with the two kc capacitors, keeps the noise of vbl and mk1 off mk9} 5430 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 80 0 0 {name=C9 model=cap_mim_m3_1 W=56 L=56 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 50 0 0 {name=l248 lab=ko}
C {lab_pin.sym} 5400 110 0 0 {name=l249 lab=kz}
T {miller capacitor, 56 by 56 for the margin with 1024 clamps on} 5430 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 240 0 0 {name=R9 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 210 0 0 {name=l250 lab=kz}
C {lab_pin.sym} 5400 270 0 0 {name=l251 lab=vclamp}
C {lab_pin.sym} 5380 240 0 0 {name=l252 lab=vss}
T {zero resistor, l=30 holds the margin at 1.71 V and 70 C with the clamps on} 5430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 400 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 370 0 0 {name=l253 lab=vclamp}
C {lab_pin.sym} 5400 430 0 0 {name=l254 lab=vss}
T {holds the first part of the clamp charge} 5430 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 560 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 530 0 0 {name=l255 lab=vclamp}
C {lab_pin.sym} 5400 590 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 -400 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 -430 0 0 {name=l257 lab=vclamp}
C {lab_pin.sym} 6000 -370 0 0 {name=l258 lab=kn}
T {c at 1 to 2 against r6 to r8 keeps the divider flat and filters its noise} 6030 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 -240 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 -270 0 0 {name=l259 lab=kn}
C {lab_pin.sym} 6000 -210 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 -80 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 -110 0 0 {name=l261 lab=kn}
C {lab_pin.sym} 6000 -50 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 80 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 50 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 6000 110 0 0 {name=l264 lab=kc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 240 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 210 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 6000 270 0 0 {name=l266 lab=kc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 400 0 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 370 0 0 {name=l267 lab=kp}
C {lab_pin.sym} 6000 430 0 0 {name=l268 lab=vss}
T {filters the noise of vim, vthr and r3 to r5 above about 45 khz} 6030 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 560 0 0 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 530 0 0 {name=l269 lab=kp}
C {lab_pin.sym} 6000 590 0 0 {name=l270 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6600 -400 0 0 {name=C19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 6600 -430 0 0 {name=l271 lab=kp}
C {lab_pin.sym} 6600 -370 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6600 -240 0 0 {name=C20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 6600 -270 0 0 {name=l273 lab=kp}
C {lab_pin.sym} 6600 -210 0 0 {name=l274 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6600 -80 0 0 {name=C21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 6600 -110 0 0 {name=l275 lab=kp}
C {lab_pin.sym} 6600 -50 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6600 80 0 0 {name=C22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 6600 50 0 0 {name=l277 lab=kp}
C {lab_pin.sym} 6600 110 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=R11 W=0.35 L=1200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 690 0 0 {name=l279 lab=ib_ota}
C {lab_pin.sym} 0 750 0 0 {name=l280 lab=ibm}
C {lab_pin.sym} -20 720 0 0 {name=l281 lab=vss}
T {lifts ib_ota by about 0.2 v above the mirror gate, so that ib_ota can bias the cascodes} 30 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MN12 W=128 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l282 lab=vbp}
C {lab_pin.sym} 20 910 0 0 {name=l283 lab=bn2}
C {lab_pin.sym} -20 880 0 0 {name=l284 lab=ib_ota}
C {lab_pin.sym} 20 880 0 0 {name=l285 lab=vss}
T {one cascode for the 128 units. l=0.5 keeps its gate-drain capacitance small, because that carries the ripple of vbp into ib_ota and the units multiply it} 50 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MN13 W=16 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l286 lab=vcp}
C {lab_pin.sym} 20 1070 0 0 {name=l287 lab=bn3}
C {lab_pin.sym} -20 1040 0 0 {name=l288 lab=ib_ota}
C {lab_pin.sym} 20 1040 0 0 {name=l289 lab=vss}
T {same for the 16 vcp units} 50 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN14 W=4 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l290 lab=ibm}
C {lab_pin.sym} 20 1230 0 0 {name=l291 lab=bn1}
C {lab_pin.sym} -20 1200 0 0 {name=l292 lab=ib_ota}
C {lab_pin.sym} 20 1200 0 0 {name=l293 lab=vss}
T {gives mn1 the same low vds as mn2 and mn3} 50 1210 0 0 0.2 0.2 {}
T {reference buffer} 7160 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -400 0 0 {name=MF3 W=24 L=2 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 7220 -430 0 0 {name=lf1 lab=vdd}
C {lab_pin.sym} 7180 -400 0 0 {name=lf2 lab=fm}
C {lab_pin.sym} 7220 -370 0 0 {name=lf3 lab=fm}
C {lab_pin.sym} 7220 -400 0 0 {name=lf4 lab=vdd}
T {l=2 for the loop gain, the mirror pole sits near 30 mhz at tt} 7250 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -240 0 0 {name=MF4 W=24 L=2 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 7220 -270 0 0 {name=lf5 lab=vdd}
C {lab_pin.sym} 7180 -240 0 0 {name=lf6 lab=fm}
C {lab_pin.sym} 7220 -210 0 0 {name=lf7 lab=vref}
C {lab_pin.sym} 7220 -240 0 0 {name=lf8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7200 -80 0 0 {name=MF1 W=40 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 7220 -110 0 0 {name=lf9 lab=fm}
C {lab_pin.sym} 7180 -80 0 0 {name=lf10 lab=midpoint}
C {lab_pin.sym} 7220 -50 0 0 {name=lf11 lab=ft}
C {lab_pin.sym} 7220 -80 0 0 {name=lf12 lab=vss}
T {wide pair near weak inversion: about 6 ua a side gives gm near 150 us and 0.15 us on the drawn column at tt} 7250 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 80 0 0 {name=MF2 W=40 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 7220 50 0 0 {name=lf13 lab=vref}
C {lab_pin.sym} 7180 80 0 0 {name=lf14 lab=vref}
C {lab_pin.sym} 7220 110 0 0 {name=lf15 lab=ft}
C {lab_pin.sym} 7220 80 0 0 {name=lf16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7200 240 0 0 {name=MF5 W=120 L=2 model=nfet_01v8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 7220 210 0 0 {name=lf17 lab=ft}
C {lab_pin.sym} 7180 240 0 0 {name=lf18 lab=vbn}
C {lab_pin.sym} 7220 270 0 0 {name=lf19 lab=vss}
C {lab_pin.sym} 7220 240 0 0 {name=lf20 lab=vss}
T {120 vbn units, about 12 ua, two fingers of the old w=60 to stay in its bin} 7250 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7200 400 0 0 {name=CF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 7200 370 0 0 {name=lf21 lab=vref}
C {lab_pin.sym} 7200 430 0 0 {name=lf22 lab=vss}
T {about 2 pf, the drawn column's 14 pf of wiring now keeps the output the dominant pole} 7230 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 720 0 0 {name=C23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 690 0 0 {name=l294 lab=vclamp}
C {lab_pin.sym} 5400 750 0 0 {name=l295 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 880 0 0 {name=C24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 850 0 0 {name=l296 lab=vclamp}
C {lab_pin.sym} 5400 910 0 0 {name=l297 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 1040 0 0 {name=C25 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 1010 0 0 {name=l298 lab=vclamp}
C {lab_pin.sym} 5400 1070 0 0 {name=l299 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 1200 0 0 {name=C26 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 1170 0 0 {name=l300 lab=vclamp}
C {lab_pin.sym} 5400 1230 0 0 {name=l301 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 1360 0 0 {name=C27 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 1330 0 0 {name=l302 lab=vclamp}
C {lab_pin.sym} 5400 1390 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 1520 0 0 {name=C28 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 1490 0 0 {name=l304 lab=vclamp}
C {lab_pin.sym} 5400 1550 0 0 {name=l305 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 1680 0 0 {name=C29 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 1650 0 0 {name=l306 lab=vclamp}
C {lab_pin.sym} 5400 1710 0 0 {name=l307 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 1840 0 0 {name=C30 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 1810 0 0 {name=l308 lab=vclamp}
C {lab_pin.sym} 5400 1870 0 0 {name=l309 lab=vss}
T {eight more hold vclamp against the column's clamp kicks, which every pixel samples at the end of cds and rcl} 5430 710 0 0 0.2 0.2 {}
