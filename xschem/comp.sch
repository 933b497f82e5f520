v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=vo}
C {ipin.sym} -600 -470 0 0 {name=p2 lab=vref}
C {ipin.sym} -600 -440 0 0 {name=p3 lab=vbn}
C {ipin.sym} -600 -410 0 0 {name=p4 lab=en}
C {opin.sym} -600 -380 0 0 {name=p5 lab=d}
C {iopin.sym} -600 -350 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p7 lab=vss}
T {input pair and mirror} -300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 -450 0 0 {name=M3 W=1 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -230 -480 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -270 -450 0 0 {name=l2 lab=a}
C {lab_pin.sym} -230 -420 0 0 {name=l3 lab=a}
C {lab_pin.sym} -230 -450 0 0 {name=l4 lab=vdd}
T {long and narrow: low gm keeps the mirror share of the offset small} -200 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -450 0 0 {name=M4 W=1 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 270 -480 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 230 -450 0 0 {name=l6 lab=a}
C {lab_pin.sym} 270 -420 0 0 {name=l7 lab=x}
C {lab_pin.sym} 270 -450 0 0 {name=l8 lab=vdd}
T {matched to m3} 300 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -300 0 0 {name=M2 W=1.5 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -230 -330 0 0 {name=l9 lab=a}
C {lab_pin.sym} -270 -300 0 0 {name=l10 lab=vref}
C {lab_pin.sym} -230 -270 0 0 {name=l11 lab=tail}
C {lab_pin.sym} -230 -300 0 0 {name=l12 lab=vss}
T {vref drives the diode side, so m2 stays saturated in weak inversion whatever vo does} -200 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -300 0 0 {name=M1 W=1.5 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 270 -330 0 0 {name=l13 lab=x}
C {lab_pin.sym} 230 -300 0 0 {name=l14 lab=vo}
C {lab_pin.sym} 270 -270 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 270 -300 0 0 {name=l16 lab=vss}
T {offset sigma near 4 mv. Above vref m1 is fully on and loads vo for the rest of the ramp, so its gate is kept small for the compare shift} 300 -290 0 0 0.2 0.2 {}
T {tail} -300 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -30 0 0 {name=M5 W=0.42 L=6 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -230 -60 0 0 {name=l17 lab=tail}
C {lab_pin.sym} -270 -30 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} -230 0 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -230 -30 0 0 {name=l20 lab=vss}
T {about 21 na for the whole frame. en never switches the pair, so a column enabling at once puts no channel charge on vref, and 21 na still decides a 20 mv step within 0.65 us} -200 -20 0 0 0.2 0.2 {}
T {en inverter} 700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -450 0 0 {name=M7 W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 770 -480 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 730 -450 0 0 {name=l22 lab=en}
C {lab_pin.sym} 770 -420 0 0 {name=l23 lab=en_n}
C {lab_pin.sym} 770 -450 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 -300 0 0 {name=M8 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 770 -330 0 0 {name=l25 lab=en_n}
C {lab_pin.sym} 730 -300 0 0 {name=l26 lab=en}
C {lab_pin.sym} 770 -270 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 770 -300 0 0 {name=l28 lab=vss}
T {starved output gate} 400 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 350 0 0 {name=M13 W=0.42 L=0.5 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 470 320 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 430 350 0 0 {name=l30 lab=x}
C {lab_pin.sym} 470 380 0 0 {name=l31 lab=pull}
C {lab_pin.sym} 470 350 0 0 {name=l32 lab=vdd}
T {l=0.5 cuts the off leakage at ff_hot from 2 na to pa} 500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 500 0 0 {name=M9 W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 470 470 0 0 {name=l33 lab=pull}
C {lab_pin.sym} 430 500 0 0 {name=l34 lab=en_n}
C {lab_pin.sym} 470 530 0 0 {name=l35 lab=d}
C {lab_pin.sym} 470 500 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 650 0 0 {name=M14 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 470 620 0 0 {name=l37 lab=d}
C {lab_pin.sym} 430 650 0 0 {name=l38 lab=x}
C {lab_pin.sym} 470 680 0 0 {name=l39 lab=limit}
C {lab_pin.sym} 470 650 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 800 0 0 {name=M15 W=1 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 470 770 0 0 {name=l41 lab=limit}
C {lab_pin.sym} 430 800 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 470 830 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 470 800 0 0 {name=l44 lab=vss}
T {vbn unit caps the through current while x passes mid-rail} 500 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 650 0 0 {name=M18 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 870 620 0 0 {name=l45 lab=d}
C {lab_pin.sym} 830 650 0 0 {name=l46 lab=en_n}
C {lab_pin.sym} 870 680 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 870 650 0 0 {name=l48 lab=vss}
T {holds d low while en is low, and pulls it down within 2 ns of en falling because the starved gate alone needs tens of ns} 900 660 0 0 0.2 0.2 {}
