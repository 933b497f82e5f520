v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=vo}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=vclamp}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=cds}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=rcl}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=sh}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=sel}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=col}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=vsf}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=vss}
T {sample and hold} -300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=M1 W=0.42 L=8 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -280 -270 0 0 {name=l2 lab=sh_n}
C {lab_pin.sym} -320 -300 0 0 {name=l3 lab=sh}
C {lab_pin.sym} -280 -300 0 0 {name=l4 lab=vdd}
T {weak pull-up, l=8. sh_n rises slowly, so the hold pfet turns off after the nfet and its channel charge returns to vo, which keeps the injection from depending on the held level} -250 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -180 0 0 {name=M2 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -280 -210 0 0 {name=l5 lab=sh_n}
C {lab_pin.sym} -280 -150 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -320 -180 0 0 {name=l7 lab=sh}
C {lab_pin.sym} -280 -180 0 0 {name=l8 lab=vss}
T {minimum inverter} -250 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=M3 W=0.73 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l9 lab=hold}
C {lab_pin.sym} 120 -270 0 0 {name=l10 lab=vo}
C {lab_pin.sym} 80 -300 0 0 {name=l11 lab=sh}
C {lab_pin.sym} 120 -300 0 0 {name=l12 lab=vss}
T {w=0.73 gives the same drain junction leakage at 70 c as m4, so a held sample sees the two cancel} 150 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -180 0 0 {name=M4 W=1.0 L=0.3 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 120 -210 0 0 {name=l13 lab=vo}
C {lab_pin.sym} 120 -150 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 80 -180 0 0 {name=l15 lab=sh_n}
C {lab_pin.sym} 120 -180 0 0 {name=l16 lab=vdd}
T {l=0.3 stops the subthreshold leak of a sample near v_top, which at l=0.15 was 38 pa at ff_hot. at w=1 l=0.3 the kit's gidl into a dark sample is 2 fa at ff_hot, against 14 fa at w=0.42 l=0.5} 150 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -240 0 0 {name=C1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -270 0 0 {name=l17 lab=hold}
C {lab_pin.sym} 500 -210 0 0 {name=l18 lab=vss}
T {c_hold, about 47 fF, halves the injection step against 25 fF. the integrator also drives c_cds in series with c_att, and a heavier load lowers its loop gain at the ripple frequency} 530 -250 0 0 0.2 0.2 {}
T {cds coupling and attenuation} -300 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 60 0 0 {name=C2 model=cap_mim_m3_1 W=9.0 L=9.0 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 30 0 0 {name=l19 lab=sf_gate}
C {lab_pin.sym} -300 90 0 0 {name=l20 lab=hold}
T {c_cds, about 160 ff, with the bottom plate on the driven hold node. the large gate capacitance dilutes vdd coupling and leakage of the clamp} -270 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 60 0 0 {name=C3 model=cap_mim_m3_1 W=7.68 L=7.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 30 0 0 {name=l21 lab=sf_gate}
C {lab_pin.sym} 100 90 0 0 {name=l22 lab=vss}
T {c_att, about 118 ff, sets k near 0.57 with the gate parasitics. a bright gate then stays 0.13 v or more below vdd at 1.71 v, where the clamp pfet leaks} 130 50 0 0 0.2 0.2 {}
T {gate clamp} -300 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=M5 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l23 lab=clamp_n}
C {lab_pin.sym} -280 330 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -320 300 0 0 {name=l25 lab=cds}
C {lab_pin.sym} -280 300 0 0 {name=l26 lab=vss}
T {minimum aoi21, clamp_n = not (cds or (rcl and sel))} -250 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M6 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l27 lab=clamp_n}
C {lab_pin.sym} 120 330 0 0 {name=l28 lab=and_mid}
C {lab_pin.sym} 80 300 0 0 {name=l29 lab=rcl}
C {lab_pin.sym} 120 300 0 0 {name=l30 lab=vss}
T {minimum, rcl pulses of unselected rows stop at this series pair} 150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M7 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l31 lab=and_mid}
C {lab_pin.sym} 520 330 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l33 lab=sel}
C {lab_pin.sym} 520 300 0 0 {name=l34 lab=vss}
T {minimum} 550 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 420 0 0 {name=M8 W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -280 390 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -280 450 0 0 {name=l36 lab=or_mid}
C {lab_pin.sym} -320 420 0 0 {name=l37 lab=cds}
C {lab_pin.sym} -280 420 0 0 {name=l38 lab=vdd}
T {minimum} -250 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 420 0 0 {name=M9 W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 120 390 0 0 {name=l39 lab=or_mid}
C {lab_pin.sym} 120 450 0 0 {name=l40 lab=clamp_n}
C {lab_pin.sym} 80 420 0 0 {name=l41 lab=rcl}
C {lab_pin.sym} 120 420 0 0 {name=l42 lab=vdd}
T {minimum} 150 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 420 0 0 {name=M10 W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 520 390 0 0 {name=l43 lab=or_mid}
C {lab_pin.sym} 520 450 0 0 {name=l44 lab=clamp_n}
C {lab_pin.sym} 480 420 0 0 {name=l45 lab=sel}
C {lab_pin.sym} 520 420 0 0 {name=l46 lab=vdd}
T {minimum} 550 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M11 W=0.84 L=0.25 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l47 lab=vclamp}
C {lab_pin.sym} 920 330 0 0 {name=l48 lab=sf_gate}
C {lab_pin.sym} 880 300 0 0 {name=l49 lab=clamp_n}
C {lab_pin.sym} 920 300 0 0 {name=l50 lab=vdd}
T {one pfet serves both clamps so their injections match. l=0.25 keeps a gate near vdd from leaking to vclamp at ff_hot, w=0.84 keeps it on at 1 v with vdd 1.71 v at -20 c} 950 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 420 0 0 {name=M16 W=0.63 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 920 390 0 0 {name=l67 lab=sf_gate}
C {lab_pin.sym} 920 450 0 0 {name=l68 lab=vclamp}
C {lab_pin.sym} 880 420 0 0 {name=l69 lab=clamp}
C {lab_pin.sym} 920 420 0 0 {name=l70 lab=vss}
T {pulls a gate kicked below vclamp up to the nfet's limit, where the pfet is weakest. w=0.63 matches the drain junction leakage of m11 at 70 c} 950 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M17 W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 330 0 0 {name=l72 lab=clamp}
C {lab_pin.sym} 1280 300 0 0 {name=l73 lab=clamp_n}
C {lab_pin.sym} 1320 300 0 0 {name=l74 lab=vdd}
T {minimum inverter, clamp for m16} 1350 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 420 0 0 {name=M18 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1320 390 0 0 {name=l75 lab=clamp}
C {lab_pin.sym} 1320 450 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1280 420 0 0 {name=l77 lab=clamp_n}
C {lab_pin.sym} 1320 420 0 0 {name=l78 lab=vss}
T {follower and row select} -300 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 660 0 0 {name=M12 W=1 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -280 630 0 0 {name=l51 lab=vsf}
C {lab_pin.sym} -280 690 0 0 {name=l52 lab=sf_source}
C {lab_pin.sym} -320 660 0 0 {name=l53 lab=sf_gate}
C {lab_pin.sym} -280 660 0 0 {name=l54 lab=vss}
T {w=1 cuts the gate-drain overlap to about 0.25 ff, the path from vsf ripple to the floating gate. l=0.5 because at l=0.15 dibl lets vsf move col between the two samples. a 0.86 v gate leaves col near 0.12 v at ss_cold} -250 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 660 0 0 {name=M13 W=2 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 120 630 0 0 {name=l55 lab=sf_source}
C {lab_pin.sym} 120 690 0 0 {name=l56 lab=col}
C {lab_pin.sym} 80 660 0 0 {name=l57 lab=sel}
C {lab_pin.sym} 120 660 0 0 {name=l58 lab=vss}
T {w=2 keeps the drop near 10 mv for a 1.6 v gate at ss} 150 670 0 0 0.2 0.2 {}
T {col discharge during rcl} 500 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 660 0 0 {name=M14 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l59 lab=col}
C {lab_pin.sym} 520 690 0 0 {name=l60 lab=discharge}
C {lab_pin.sym} 480 660 0 0 {name=l61 lab=sel}
C {lab_pin.sym} 520 660 0 0 {name=l62 lab=vss}
T {minimum, on col so that its leakage in unselected rows never reaches the floating sf_source} 550 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=M15 W=0.42 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l63 lab=discharge}
C {lab_pin.sym} 920 690 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 880 660 0 0 {name=l65 lab=rcl}
C {lab_pin.sym} 920 660 0 0 {name=l66 lab=vss}
T {l=0.5 pulls the column's 20 pf below its reference within the 0.5 us clamp from any held level, so the reference settles from the same level in every frame} 950 670 0 0 0.2 0.2 {}
