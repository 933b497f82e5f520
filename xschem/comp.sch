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
T {long and narrow: low gm keeps the mirror share of the offset small, and the gate area lets a settle well within 1 us} -200 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -450 0 0 {name=M4 W=1 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 270 -480 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 230 -450 0 0 {name=l6 lab=a}
C {lab_pin.sym} 270 -420 0 0 {name=l7 lab=x}
C {lab_pin.sym} 270 -450 0 0 {name=l8 lab=vdd}
T {matched to m3} 300 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -300 0 0 {name=M1 W=3 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -230 -330 0 0 {name=l9 lab=a}
C {lab_pin.sym} -270 -300 0 0 {name=l10 lab=vo}
C {lab_pin.sym} -230 -270 0 0 {name=l11 lab=source_vo}
C {lab_pin.sym} -230 -300 0 0 {name=l12 lab=vss}
T {vo drives the diode side, so the swing of x stays off vo} -200 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -300 0 0 {name=M2 W=3 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 270 -330 0 0 {name=l13 lab=x}
C {lab_pin.sym} 230 -300 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 270 -270 0 0 {name=l15 lab=source_ref}
C {lab_pin.sym} 270 -300 0 0 {name=l16 lab=vss}
T {w=3 l=1 brings the total offset sigma near 5 mv at modest input capacitance} 300 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -150 0 0 {name=M16 W=1 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -230 -180 0 0 {name=l17 lab=source_vo}
C {lab_pin.sym} -270 -150 0 0 {name=l18 lab=en}
C {lab_pin.sym} -230 -120 0 0 {name=l19 lab=tail}
C {lab_pin.sym} -230 -150 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 -150 0 0 {name=M17 W=1 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 270 -180 0 0 {name=l21 lab=source_ref}
C {lab_pin.sym} 230 -150 0 0 {name=l22 lab=en}
C {lab_pin.sym} 270 -120 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 270 -150 0 0 {name=l24 lab=vss}
T {one switch per side; with a shared tail switch the pair would conduct from a into the clamped x} 300 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M5 W=1 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l25 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=vss}
T {one vbn unit, 100 na} 50 10 0 0 0.2 0.2 {}
T {en inverter and reset of x} 700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -450 0 0 {name=M7 W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 770 -480 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 730 -450 0 0 {name=l30 lab=en}
C {lab_pin.sym} 770 -420 0 0 {name=l31 lab=en_n}
C {lab_pin.sym} 770 -450 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 -300 0 0 {name=M8 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 770 -330 0 0 {name=l33 lab=en_n}
C {lab_pin.sym} 730 -300 0 0 {name=l34 lab=en}
C {lab_pin.sym} 770 -270 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 770 -300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 -150 0 0 {name=M9 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 770 -180 0 0 {name=l37 lab=x}
C {lab_pin.sym} 730 -150 0 0 {name=l38 lab=en_n}
C {lab_pin.sym} 770 -120 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 770 -150 0 0 {name=l40 lab=vss}
T {holds x low while en is low, so d cannot glitch high when the tail starts} 800 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M18 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l65 lab=d}
C {lab_pin.sym} 730 0 0 0 {name=l66 lab=en_n}
C {lab_pin.sym} 770 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 770 0 0 0 {name=l68 lab=vss}
T {pulls d low within 2 ns of en falling, because the starved inverter alone needs tens of ns and the open master would see a mid-level d} 800 10 0 0 0.2 0.2 {}
T {current-limited gain stage} -300 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 250 0 0 {name=M10 W=1 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -230 220 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -270 250 0 0 {name=l42 lab=x}
C {lab_pin.sym} -230 280 0 0 {name=l43 lab=y}
C {lab_pin.sym} -230 250 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -250 400 0 0 {name=M11 W=1 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -230 370 0 0 {name=l45 lab=y}
C {lab_pin.sym} -270 400 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} -230 430 0 0 {name=l47 lab=sink_en}
C {lab_pin.sym} -230 400 0 0 {name=l48 lab=vss}
T {vbn unit; no stage current can exceed 100 na} -200 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 550 0 0 {name=M12 W=1 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -230 520 0 0 {name=l49 lab=sink_en}
C {lab_pin.sym} -270 550 0 0 {name=l50 lab=en}
C {lab_pin.sym} -230 580 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -230 550 0 0 {name=l52 lab=vss}
T {starved output inverter} 400 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 250 0 0 {name=M13 W=0.42 L=0.5 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 470 220 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 430 250 0 0 {name=l54 lab=y}
C {lab_pin.sym} 470 280 0 0 {name=l55 lab=d}
C {lab_pin.sym} 470 250 0 0 {name=l56 lab=vdd}
T {l=0.5 cuts the off leakage at ff_hot from 2 na to pa} 500 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 400 0 0 {name=M14 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 470 370 0 0 {name=l57 lab=d}
C {lab_pin.sym} 430 400 0 0 {name=l58 lab=y}
C {lab_pin.sym} 470 430 0 0 {name=l59 lab=limit}
C {lab_pin.sym} 470 400 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 550 0 0 {name=M15 W=1 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 470 520 0 0 {name=l61 lab=limit}
C {lab_pin.sym} 430 550 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 470 580 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 470 550 0 0 {name=l64 lab=vss}
T {vbn unit caps the through current while y passes mid-rail} 500 560 0 0 0.2 0.2 {}
