v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vi}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vo}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=step}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=b}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=b_n}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
T {integration and subtraction capacitors} -200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -230 0 0 {name=C1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} -150 -260 0 0 {name=l1 lab=vi}
C {lab_pin.sym} -150 -200 0 0 {name=l2 lab=vo}
T {c_int, 50 fF, bottom plate on the driven vo} -120 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -230 0 0 {name=C2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 -260 0 0 {name=l3 lab=vi}
C {lab_pin.sym} 150 -200 0 0 {name=l4 lab=bp}
T {c_sub, same geometry as c_int for ratio 1} 180 -240 0 0 0.2 0.2 {}
T {bottom-plate switches} -200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 0 0 0 {name=M1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -130 -30 0 0 {name=l5 lab=bp}
C {lab_pin.sym} -170 0 0 0 {name=l6 lab=b_n}
C {lab_pin.sym} -130 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -130 0 0 0 {name=l8 lab=vss}
T {minimum size, the plate is driven either way} -100 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=M2 W=1 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=l9 lab=step}
C {lab_pin.sym} 130 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 170 30 0 0 {name=l11 lab=bp}
C {lab_pin.sym} 170 0 0 0 {name=l12 lab=vss}
T {w=1 keeps the plate on the step line near its 0.7 V top at ss_cold, where vgs is only 1 V} 200 10 0 0 0.2 0.2 {}
