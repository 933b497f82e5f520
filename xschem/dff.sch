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
T {every pfet has l=0.35, because a minimum-length pfet leaks about 1 nA at ff_hot} -300 -440 0 0 0.2 0.2 {}
T {the nor pull-ups are w=1.26 so that m2 and b hold against the kick of the next stage at ss_cold} -300 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 -300 0 0 {name=M1N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -330 -330 0 0 {name=l5 lab=strobe_n}
C {lab_pin.sym} -370 -300 0 0 {name=l6 lab=strobe}
C {lab_pin.sym} -330 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -330 -300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=M2P W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -450 0 0 {name=l10 lab=strobe_n}
C {lab_pin.sym} 20 -420 0 0 {name=l11 lab=strobe_p}
C {lab_pin.sym} 20 -450 0 0 {name=l12 lab=vdd}
T {local phases so that both gates of every clocked pair switch together. the feedback device that must hold a node through an edge takes strobe itself, so it is on before the input device lets go} 50 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l13 lab=strobe_p}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=strobe_n}
C {lab_pin.sym} 20 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l16 lab=vss}
T {master, open while strobe is low} -400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -350 0 0 0 {name=M3PA W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -330 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -370 0 0 0 {name=l18 lab=strobe_p}
C {lab_pin.sym} -330 30 0 0 {name=l19 lab=m_up}
C {lab_pin.sym} -330 0 0 0 {name=l20 lab=vdd}
T {d drives gates only, so a slow d cannot reach m1 while the master holds} -300 10 0 0 0.2 0.2 {}
T {in the master the clock devices sit at the rails, so a strobe edge cannot kick m1 while both stacks are off. in the slave's input they sit at s1, so s1 falling cannot pull m2 down through the data gates} -300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -350 150 0 0 {name=M3PB W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -330 120 0 0 {name=l21 lab=m_up}
C {lab_pin.sym} -370 150 0 0 {name=l22 lab=d}
C {lab_pin.sym} -330 180 0 0 {name=l23 lab=m1}
C {lab_pin.sym} -330 150 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -350 300 0 0 {name=M3NB W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -330 270 0 0 {name=l25 lab=m1}
C {lab_pin.sym} -370 300 0 0 {name=l26 lab=d}
C {lab_pin.sym} -330 330 0 0 {name=l27 lab=m_down}
C {lab_pin.sym} -330 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -350 450 0 0 {name=M3NA W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -330 420 0 0 {name=l29 lab=m_down}
C {lab_pin.sym} -370 450 0 0 {name=l30 lab=strobe_n}
C {lab_pin.sym} -330 480 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -330 450 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M4A W=1.26 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=m1}
C {lab_pin.sym} 20 30 0 0 {name=l35 lab=m_series}
C {lab_pin.sym} 20 0 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M4B W=1.26 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l37 lab=m_series}
C {lab_pin.sym} -20 150 0 0 {name=l38 lab=clr}
C {lab_pin.sym} 20 180 0 0 {name=l39 lab=m2}
C {lab_pin.sym} 20 150 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4C W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l41 lab=m2}
C {lab_pin.sym} -20 300 0 0 {name=l42 lab=m1}
C {lab_pin.sym} 20 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M4D W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l45 lab=m2}
C {lab_pin.sym} -20 450 0 0 {name=l46 lab=clr}
C {lab_pin.sym} 20 480 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 350 0 0 0 {name=M5PA W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 370 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 330 0 0 0 {name=l50 lab=strobe_n}
C {lab_pin.sym} 370 30 0 0 {name=l51 lab=mf_up}
C {lab_pin.sym} 370 0 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 350 150 0 0 {name=M5PB W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 370 120 0 0 {name=l53 lab=mf_up}
C {lab_pin.sym} 330 150 0 0 {name=l54 lab=m2}
C {lab_pin.sym} 370 180 0 0 {name=l55 lab=m1}
C {lab_pin.sym} 370 150 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 350 300 0 0 {name=M5NB W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 370 270 0 0 {name=l57 lab=m1}
C {lab_pin.sym} 330 300 0 0 {name=l58 lab=m2}
C {lab_pin.sym} 370 330 0 0 {name=l59 lab=mf_down}
C {lab_pin.sym} 370 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 450 0 0 {name=M5NA W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 370 420 0 0 {name=l61 lab=mf_down}
C {lab_pin.sym} 330 450 0 0 {name=l62 lab=strobe}
C {lab_pin.sym} 370 480 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 370 450 0 0 {name=l64 lab=vss}
T {clr forces m2 and b low through the nor gates whatever the phase} -350 560 0 0 0.2 0.2 {}
T {slave, open while strobe is high} 800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=M6PA W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 870 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 830 0 0 0 {name=l66 lab=m2}
C {lab_pin.sym} 870 30 0 0 {name=l67 lab=s_up}
C {lab_pin.sym} 870 0 0 0 {name=l68 lab=vdd}
T {no pass gate between master and slave, so an edge of m2 in hold cannot pull s1 to mid-rail} 900 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 150 0 0 {name=M6PB W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 870 120 0 0 {name=l69 lab=s_up}
C {lab_pin.sym} 830 150 0 0 {name=l70 lab=strobe_n}
C {lab_pin.sym} 870 180 0 0 {name=l71 lab=s1}
C {lab_pin.sym} 870 150 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=M6NB W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 870 270 0 0 {name=l73 lab=s1}
C {lab_pin.sym} 830 300 0 0 {name=l74 lab=strobe_p}
C {lab_pin.sym} 870 330 0 0 {name=l75 lab=s_down}
C {lab_pin.sym} 870 300 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 450 0 0 {name=M6NA W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 870 420 0 0 {name=l77 lab=s_down}
C {lab_pin.sym} 830 450 0 0 {name=l78 lab=m2}
C {lab_pin.sym} 870 480 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 870 450 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=M8A W=1.26 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1230 0 0 0 {name=l82 lab=s1}
C {lab_pin.sym} 1270 30 0 0 {name=l83 lab=s_series}
C {lab_pin.sym} 1270 0 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1250 150 0 0 {name=M8B W=1.26 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1270 120 0 0 {name=l85 lab=s_series}
C {lab_pin.sym} 1230 150 0 0 {name=l86 lab=clr}
C {lab_pin.sym} 1270 180 0 0 {name=l87 lab=b}
C {lab_pin.sym} 1270 150 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=M8C W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1270 270 0 0 {name=l89 lab=b}
C {lab_pin.sym} 1230 300 0 0 {name=l90 lab=s1}
C {lab_pin.sym} 1270 330 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1270 300 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 450 0 0 {name=M8D W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1270 420 0 0 {name=l93 lab=b}
C {lab_pin.sym} 1230 450 0 0 {name=l94 lab=clr}
C {lab_pin.sym} 1270 480 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1270 450 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M9P W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l98 lab=b}
C {lab_pin.sym} 1620 30 0 0 {name=l99 lab=b_n}
C {lab_pin.sym} 1620 0 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=M9N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l101 lab=b_n}
C {lab_pin.sym} 1580 150 0 0 {name=l102 lab=b}
C {lab_pin.sym} 1620 180 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1620 150 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1950 0 0 0 {name=M10PA W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1970 -30 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1930 0 0 0 {name=l106 lab=strobe}
C {lab_pin.sym} 1970 30 0 0 {name=l107 lab=sf_up}
C {lab_pin.sym} 1970 0 0 0 {name=l108 lab=vdd}
T {s1 is driven from a rail in hold, never through a pass gate} 2000 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 150 0 0 {name=M10PB W=0.42 L=0.35 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1970 120 0 0 {name=l109 lab=sf_up}
C {lab_pin.sym} 1930 150 0 0 {name=l110 lab=b}
C {lab_pin.sym} 1970 180 0 0 {name=l111 lab=s1}
C {lab_pin.sym} 1970 150 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1950 300 0 0 {name=M10NB W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1970 270 0 0 {name=l113 lab=s1}
C {lab_pin.sym} 1930 300 0 0 {name=l114 lab=b}
C {lab_pin.sym} 1970 330 0 0 {name=l115 lab=sf_down}
C {lab_pin.sym} 1970 300 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1950 450 0 0 {name=M10NA W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1970 420 0 0 {name=l117 lab=sf_down}
C {lab_pin.sym} 1930 450 0 0 {name=l118 lab=strobe_n}
C {lab_pin.sym} 1970 480 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1970 450 0 0 {name=l120 lab=vss}
T {bit driver} 2300 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 0 0 0 {name=M11 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2370 -30 0 0 {name=l121 lab=colbit}
C {lab_pin.sym} 2330 0 0 0 {name=l122 lab=sel}
C {lab_pin.sym} 2370 30 0 0 {name=l123 lab=bit_mid}
C {lab_pin.sym} 2370 0 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2350 150 0 0 {name=M12 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2370 120 0 0 {name=l125 lab=bit_mid}
C {lab_pin.sym} 2330 150 0 0 {name=l126 lab=b}
C {lab_pin.sym} 2370 180 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2370 150 0 0 {name=l128 lab=vss}
T {minimum size sinks the 1 uA column pull-up with a few mV of drop} 2400 160 0 0 0.2 0.2 {}
