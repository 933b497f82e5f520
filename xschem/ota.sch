v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -570 0 0 {name=p1 lab=vi}
C {opin.sym} -700 -540 0 0 {name=p2 lab=vo}
C {ipin.sym} -700 -510 0 0 {name=p3 lab=vbp}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=vcp}
C {ipin.sym} -700 -450 0 0 {name=p5 lab=vcn}
C {iopin.sym} -700 -420 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -390 0 0 {name=p7 lab=vss}
T {cascode common-source amplifier} -300 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -360 0 0 {name=M4 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -180 -390 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -180 -330 0 0 {name=l2 lab=ps}
C {lab_pin.sym} -220 -360 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} -180 -360 0 0 {name=l4 lab=vdd}
T {long l keeps the current noise and mismatch low, weak inversion keeps vsd small} -150 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=M3 W=4 L=2 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l5 lab=ps}
C {lab_pin.sym} -180 -170 0 0 {name=l6 lab=vo}
C {lab_pin.sym} -220 -200 0 0 {name=l7 lab=vcp}
C {lab_pin.sym} -180 -200 0 0 {name=l8 lab=vdd}
T {l=2 for ro, so that a0 stays above 70 dB near the ends of the swing} -150 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -40 0 0 {name=M2 W=4 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -180 -70 0 0 {name=l9 lab=vo}
C {lab_pin.sym} -180 -10 0 0 {name=l10 lab=ns}
C {lab_pin.sym} -220 -40 0 0 {name=l11 lab=vcn}
C {lab_pin.sym} -180 -40 0 0 {name=l12 lab=vss}
T {l=2 for ro, so that a0 stays above 70 dB near the ends of the swing} -150 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 120 0 0 {name=M1 W=4 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -180 90 0 0 {name=l13 lab=ns}
C {lab_pin.sym} -180 150 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -220 120 0 0 {name=l15 lab=vi}
C {lab_pin.sym} -180 120 0 0 {name=l16 lab=vss}
T {8 um2 gate for low 1/f noise and offset, sets v_rst near 0.5 V} -150 130 0 0 0.2 0.2 {}
