v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=col}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=colbit}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=vbl}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vss}
T {follower sink} -300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=M1 W=8 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l1 lab=col}
C {lab_pin.sym} -280 -270 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -320 -300 0 0 {name=l3 lab=vbl}
C {lab_pin.sym} -280 -300 0 0 {name=l4 lab=vss}
T {four times the w=2 l=1 bias master, 4 ua, so that the column's 20 pf settles within the 1 us reference settle} -250 -290 0 0 0.2 0.2 {}
T {bit line pull-up} 100 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M2 W=0.42 L=3 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 120 -270 0 0 {name=l6 lab=colbit}
C {lab_pin.sym} 80 -300 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 -300 0 0 {name=l8 lab=vdd}
T {l=3 finishes the rise to vdd. a stronger pfet ties the bit line to the periphery's supply, whose ripple then reaches the column's readout} 150 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=M3 W=0.42 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 520 -270 0 0 {name=l10 lab=colbit}
C {lab_pin.sym} 480 -300 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 -300 0 0 {name=l12 lab=vss}
T {a follower, so it brings the bit line above 1.2 v within the 3 us signal settle after a b = 1 row at ss_cold on the column's 14 pf, and lets go near vdd - vt} 550 -290 0 0 0.2 0.2 {}
