v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -570 0 0 {name=p1 lab=vo}
C {iopin.sym} -700 -540 0 0 {name=p2 lab=vi}
C {ipin.sym} -700 -510 0 0 {name=p3 lab=vim}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=rst}
C {iopin.sym} -700 -450 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -420 0 0 {name=p6 lab=vss}
T {reset switch} -300 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -360 0 0 {name=M1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -180 -390 0 0 {name=l1 lab=vo}
C {lab_pin.sym} -180 -330 0 0 {name=l2 lab=mid}
C {lab_pin.sym} -220 -360 0 0 {name=l3 lab=rst}
C {lab_pin.sym} -180 -360 0 0 {name=l4 lab=vss}
T {minimum size, its leakage is sunk by vim through m3} -150 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=M2 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -180 -170 0 0 {name=l6 lab=vi}
C {lab_pin.sym} -220 -200 0 0 {name=l7 lab=rst}
C {lab_pin.sym} -180 -200 0 0 {name=l8 lab=vim}
T {deep n-well device with its p-well on vim, minimum size for low injection into vi} -150 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -40 0 0 {name=M3 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -180 -70 0 0 {name=l9 lab=mid}
C {lab_pin.sym} -180 -10 0 0 {name=l10 lab=vim}
C {lab_pin.sym} -220 -40 0 0 {name=l11 lab=rst_n}
C {lab_pin.sym} -180 -40 0 0 {name=l12 lab=vss}
T {holds the middle node at vim while rst is low} -150 -30 0 0 0.2 0.2 {}
T {rst inverter} 300 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -360 0 0 {name=M4 W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 -390 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 420 -330 0 0 {name=l14 lab=rst_n}
C {lab_pin.sym} 380 -360 0 0 {name=l15 lab=rst}
C {lab_pin.sym} 420 -360 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M5 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=rst_n}
C {lab_pin.sym} 420 -170 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l19 lab=rst}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=vss}
