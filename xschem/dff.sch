v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -500 0 0 {name=p1 lab=d}
C {ipin.sym} -700 -470 0 0 {name=p2 lab=strobe}
C {ipin.sym} -700 -440 0 0 {name=p3 lab=clr}
C {ipin.sym} -700 -410 0 0 {name=p4 lab=sel}
C {opin.sym} -700 -380 0 0 {name=p5 lab=b}
C {opin.sym} -700 -350 0 0 {name=p6 lab=b_n}
C {iopin.sym} -700 -320 0 0 {name=p7 lab=colbit}
C {iopin.sym} -700 -290 0 0 {name=p8 lab=vdd}
C {iopin.sym} -700 -260 0 0 {name=p9 lab=vss}
T {strobe phases} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -350 -450 0 0 {name=M1P W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -330 -480 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -370 -450 0 0 {name=l2 lab=strobe}
C {lab_pin.sym} -330 -420 0 0 {name=l3 lab=strobe_n}
C {lab_pin.sym} -330 -450 0 0 {name=l4 lab=vdd}
T {every pfet has l=0.35, because a minimum-length pfet leaks about 1 na at ff_hot} -300 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 -300 0 0 {name=M1N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -330 -330 0 0 {name=l5 lab=strobe_n}
C {lab_pin.sym} -370 -300 0 0 {name=l6 lab=strobe}
C {lab_pin.sym} -330 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -330 -300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -450 0 0 {name=M2P W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -80 -480 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -120 -450 0 0 {name=l10 lab=strobe_n}
C {lab_pin.sym} -80 -420 0 0 {name=l11 lab=strobe_p}
C {lab_pin.sym} -80 -450 0 0 {name=l12 lab=vdd}
T {local phases so that both gates of every pass pair switch together} -50 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -300 0 0 {name=M2N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -80 -330 0 0 {name=l13 lab=strobe_p}
C {lab_pin.sym} -120 -300 0 0 {name=l14 lab=strobe_n}
C {lab_pin.sym} -80 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -80 -300 0 0 {name=l16 lab=vss}
T {master, open while strobe is low} -400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 -50 0 0 {name=M3N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -330 -80 0 0 {name=l17 lab=d}
C {lab_pin.sym} -370 -50 0 0 {name=l18 lab=strobe_n}
C {lab_pin.sym} -330 -20 0 0 {name=l19 lab=m1}
C {lab_pin.sym} -330 -50 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -150 -50 0 0 {name=M3P W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -130 -80 0 0 {name=l21 lab=d}
C {lab_pin.sym} -170 -50 0 0 {name=l22 lab=strobe_p}
C {lab_pin.sym} -130 -20 0 0 {name=l23 lab=m1}
C {lab_pin.sym} -130 -50 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -350 100 0 0 {name=M4A W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -330 70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -370 100 0 0 {name=l26 lab=m1}
C {lab_pin.sym} -330 130 0 0 {name=l27 lab=m_series}
C {lab_pin.sym} -330 100 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -350 250 0 0 {name=M4B W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -330 220 0 0 {name=l29 lab=m_series}
C {lab_pin.sym} -370 250 0 0 {name=l30 lab=clr}
C {lab_pin.sym} -330 280 0 0 {name=l31 lab=m2}
C {lab_pin.sym} -330 250 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -350 400 0 0 {name=M4C W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -330 370 0 0 {name=l33 lab=m2}
C {lab_pin.sym} -370 400 0 0 {name=l34 lab=m1}
C {lab_pin.sym} -330 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -330 400 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 400 0 0 {name=M4D W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -130 370 0 0 {name=l37 lab=m2}
C {lab_pin.sym} -170 400 0 0 {name=l38 lab=clr}
C {lab_pin.sym} -130 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -130 400 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M5P W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l42 lab=m2}
C {lab_pin.sym} 20 130 0 0 {name=l43 lab=m3}
C {lab_pin.sym} 20 100 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M5N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l45 lab=m3}
C {lab_pin.sym} -20 250 0 0 {name=l46 lab=m2}
C {lab_pin.sym} 20 280 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=M6N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 320 -80 0 0 {name=l49 lab=m3}
C {lab_pin.sym} 280 -50 0 0 {name=l50 lab=strobe_p}
C {lab_pin.sym} 320 -20 0 0 {name=l51 lab=m1}
C {lab_pin.sym} 320 -50 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -50 0 0 {name=M6P W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l53 lab=m3}
C {lab_pin.sym} 480 -50 0 0 {name=l54 lab=strobe_n}
C {lab_pin.sym} 520 -20 0 0 {name=l55 lab=m1}
C {lab_pin.sym} 520 -50 0 0 {name=l56 lab=vdd}
T {slave, open while strobe is high} 800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -50 0 0 {name=M7N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 870 -80 0 0 {name=l57 lab=m2}
C {lab_pin.sym} 830 -50 0 0 {name=l58 lab=strobe_p}
C {lab_pin.sym} 870 -20 0 0 {name=l59 lab=s1}
C {lab_pin.sym} 870 -50 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -50 0 0 {name=M7P W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1070 -80 0 0 {name=l61 lab=m2}
C {lab_pin.sym} 1030 -50 0 0 {name=l62 lab=strobe_n}
C {lab_pin.sym} 1070 -20 0 0 {name=l63 lab=s1}
C {lab_pin.sym} 1070 -50 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 850 100 0 0 {name=M8A W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 870 70 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 830 100 0 0 {name=l66 lab=s1}
C {lab_pin.sym} 870 130 0 0 {name=l67 lab=s_series}
C {lab_pin.sym} 870 100 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 850 250 0 0 {name=M8B W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 870 220 0 0 {name=l69 lab=s_series}
C {lab_pin.sym} 830 250 0 0 {name=l70 lab=clr}
C {lab_pin.sym} 870 280 0 0 {name=l71 lab=b}
C {lab_pin.sym} 870 250 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 850 400 0 0 {name=M8C W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 870 370 0 0 {name=l73 lab=b}
C {lab_pin.sym} 830 400 0 0 {name=l74 lab=s1}
C {lab_pin.sym} 870 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 870 400 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 400 0 0 {name=M8D W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1070 370 0 0 {name=l77 lab=b}
C {lab_pin.sym} 1030 400 0 0 {name=l78 lab=clr}
C {lab_pin.sym} 1070 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1070 400 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M9P W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1180 100 0 0 {name=l82 lab=b}
C {lab_pin.sym} 1220 130 0 0 {name=l83 lab=b_n}
C {lab_pin.sym} 1220 100 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M9N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l85 lab=b_n}
C {lab_pin.sym} 1180 250 0 0 {name=l86 lab=b}
C {lab_pin.sym} 1220 280 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -50 0 0 {name=M10N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1520 -80 0 0 {name=l89 lab=b_n}
C {lab_pin.sym} 1480 -50 0 0 {name=l90 lab=strobe_n}
C {lab_pin.sym} 1520 -20 0 0 {name=l91 lab=s1}
C {lab_pin.sym} 1520 -50 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -50 0 0 {name=M10P W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1720 -80 0 0 {name=l93 lab=b_n}
C {lab_pin.sym} 1680 -50 0 0 {name=l94 lab=strobe_p}
C {lab_pin.sym} 1720 -20 0 0 {name=l95 lab=s1}
C {lab_pin.sym} 1720 -50 0 0 {name=l96 lab=vdd}
T {clr forces b low through the nor whatever the phase} 850 560 0 0 0.2 0.2 {}
T {bit driver} 1500 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 330 0 0 {name=M11 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1570 300 0 0 {name=l97 lab=colbit}
C {lab_pin.sym} 1530 330 0 0 {name=l98 lab=sel}
C {lab_pin.sym} 1570 360 0 0 {name=l99 lab=bit_mid}
C {lab_pin.sym} 1570 330 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 480 0 0 {name=M12 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1570 450 0 0 {name=l101 lab=bit_mid}
C {lab_pin.sym} 1530 480 0 0 {name=l102 lab=b}
C {lab_pin.sym} 1570 510 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1570 480 0 0 {name=l104 lab=vss}
T {minimum size sinks the 1 ua column pull-up with a few mv drop} 1600 490 0 0 0.2 0.2 {}
