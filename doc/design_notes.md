# Design notes

Each failure met while the pixel was built, with its cause and its fix. Figures are from the schematic.

## Benches and co-simulation

- Frames ran short in co-simulation. The strobe came 8.8 us after release instead of 10 us. The clock's adc_bridge had separate low and high thresholds, so every edge passed through the unknown state and Verilog counted 0 to x and x to 1 as two rising edges. The bridge now has one threshold at vdd/2.
- Time reversal in the Icarus shim. A clock made inside the Verilog wrapper, or by an XSPICE d_osc, ran 4 times faster, but ngspice rejected time steps after digital events and the shim reported "time reversal" errors, which void a run. The clock is an analog pulse whose edges are breakpoints. A 10 ns edge instead of 2 ns stalled the solver at 22 us, so the edges stay at 2 ns.
- Co-simulation made every bench slow. The frame bench took 2.5 minutes for five frames, most of it spent at clock edges. Only the frame bench co-simulates now. The other benches play the same frame from the sequencer's edges recorded in Icarus (`bench/sequencer_record.sv`, `scripts/record_lines.py`), which is 5 to 7 times faster.
- Forcing the comparator disturbed bias. Pulling vref through 1 kohm against the bias output moved the clamp level by about 4 mV between forced and free frames. The rows' vref line is now switched from bias to the bench source, so bias only ever sees its own line.
- C_sub/C_int read 1.1 % low. The ratio came from integrating the held vi source's current with `meas integ`. After a breakpoint ngspice takes a backward Euler step, so the trapezoid sum of the saved points is not the simulator's charge, and at a 100 ns step the error was 1.1 %. That alone failed the rebuild at the trip point, and the extension read 0.69. vi now floats on 1 pF and the ratio of its two moves (same 0.7 V on either capacitor) is used, which conserves charge exactly.
- The supply-ripple bench read another row. With two rows every frame has two rcl pulses, so the k-th pulse was not frame k's. The measure now counts 2k - 1.
- The time step collapsed in one mismatch sample. The step-line generator was a behavioural current with a hard limit at dv_step and a hard switch on step_go, and one sample of the threshold-step bench stalled at 134 us. Both ends of the generator are now smooth (tanh).
- The readout gain was taken against the wrong vo. The gain came from vo at the end of integration, but the in-pixel CDS only sees what vo gained after the clamp opened 0.5 us after release. A dim frame gains 7.5 mV more than a dark one in that time, so the gain read 1.6 % low and the threshold step read about 1.1 % too negative. The gain now comes from vo at sh fall minus vo at cds fall.
- The swing bench judged the comparator, not the integrator. With the comparator enabled, its en edge draws about 1.5 fC from vo and kicks it by 12 mV, which recovers in 1.5 us. The 1 % fit broke there and read 0.748 V at ss_cold. The kick is a transient that the loop removes before the end of integration (the kick bench reads it at T_int), so the swing bench leaves en low and judges the ramp from 1 us after release, with windows under 0.1 V not judged. ss_cold then reads 1.016 V.
- Results vanished between analyses. nutmeg vectors belong to their plot, so values computed after the transient were gone after `.noise` or a second run. They are kept in variables.

## Blocks

- Clamp switches too weak at ss_cold. An nfet clamp (cds, and rcl in series with sel) was about 9 Mohm at 1.0 V with vdd at 1.71 V, and the double-sampled gain fell to 0.01. A single pfet clamp driven by an in-pixel AOI21 replaced it, and the shared pfet also makes both clamps inject alike.
- Readout compressed at the top at ss_cold. The follower (W=2) and its select switch (W=1) left saturation. The follower is W=4 L=0.5, the select W=2, and C_att was raised so that k = 0.61.
- pfet threshold near 1 V. A vthr buffer with an nfet pair and a pfet mirror could not reach 1.7 V. It is a folded nfet pair with pfet sources. A replica pfet follower for vclamp would have needed its gate near 0 V and was dropped.
- ib_cmp and ib_col masters. The master's drain and gate would be one net, but vbn and ib_cmp (and vbl and ib_col) are separate ports. Each master's gate is driven by an nfet follower.
- The ota ran 10 % over budget. The bench source's 100 Mohm shunt adds about 12 nA, so ib_ota is 140 nA.
- Loop gain leaked through the break inductor. A0 read 10 dB with a 1e9 H break. The breaks are 1e15 H, with the DC hold at 1e9 H, and a copy of the ota loads each feedback node so that breaking at the gate keeps the input capacitance on vi.
- vclamp spread from 0.89 V to 1.17 V over corners. The follower's gate window at ss_cold is about +-20 mV, so vclamp is now a closed loop, vclamp = 0.6 vim + 0.565 vthr. Its first versions settled too slowly (7 mV error after the 64-pixel clamp event), had 48 deg of margin with the clamp switches on and 850 uV rms of noise. More current, a zero resistor, a filtered divider and a longer mirror fixed them (under 0.1 mV, 72 deg or more, 265 uV rms).
- The readout reference depended on the signal. The column sink pulls col down at only 1 uA into 2 pF, so after a bright frame col was still 90 mV above its settled level when the readout clamp let go. The follower's gate then moved 7.5 mV as col settled, and the reference varied by 7 mV with the signal. Two series nfets now discharge col while sel and rcl are both high, so the reference is the same within 0.1 mV in every frame. The threshold step went from -2.4 % to -1.55 % at tt.
- Bias mirrors modulated by the supply. vbp moved 0.28 mVpp for 50 mVpp on vdd because the sink under vbp had its drain following vdd. The sinks under vbp and vcp and the master are cascoded, and vbp now moves 0.024 mVpp. The ib_ota pin sits 0.2 V higher (0.73 V at tt).
- The follower's gate heard its own drain. With ripple on vsf alone the read value moved 0.63 mVpp. The follower's gate floats from the clamp to the signal sample 50 us later, and vsf's ripple over that time reached it through the gate-drain overlap (0.74 % at W=4, measured with a 50 mV step on vsf). The follower is W=1 L=0.5 (0.19 %). W=1 L=0.15 cut the coupling too, but drain-induced barrier lowering then let vsf move col between the two samples.
- The flip-flop fell onto its balance point. In one tt mismatch sample the slave settled at about 0.78 V on b, b_n and its storage node, so the subtraction switch was half on and the step line sank 19 uA. While d fell slowly after en, the master output jumped inside one 39 ns time step and reached the slave's storage node through its pass gate's source and drain, and with steps much longer than the latch's own time constant the simulator never left the balance point (a 2 ns step kept b at 1.8 V). Every pass gate is now a clocked inverter, so the next stage is reached only through gates, and a hold node is always driven from a rail. The comparator also pulls d low directly when en falls (1.4 ns instead of 33 ns).
- The flip-flop's master let go at the strobe edge. At ss_cold one mismatch sample in 30 read b = 0 with d high through the whole strobe. strobe_n falls one local inverter before strobe_p rises, and in that gap the input stack's nfet had turned off while the feedback's nfet was not yet on, so m1 floated, rose, and the master flipped. The feedback device that must hold a node through an edge now takes strobe itself, so it conducts before the input lets go, and the NOR pull-ups are W=1.26 against the next stage's kick. 30 of 30 samples hold at each corner.
- The threshold-step command ran without the kit's compatibility mode. Its own ngspice runs lacked `ngbehavior=hsa`, which the deck benches have, and gave different results in marginal cases. The command now writes `set ngbehavior=hsa` and `set num_threads=1` into its run folder.
- The supply ripple between the two samples. The follower's drain (vsf) moved by 5.5 mV between the signal and the reference samples 3.5 us apart, which alone gave 0.69 mVpp (37 dB). The reference is now sampled 1 us after the readout clamp.

## Open

- Threshold step at ff_hot (fixed). On the schematic the nominal step read -1.31 % at ff_hot (`signoff sim signoff/okestarpixel.toml step --samples 0 --schematic`) against -0.76 % at tt, and 30 samples gave -1.60 % for mean - 3 sigma. The hold switch's charge injection at the fall of sh depended on the held level: the pfet carries a channel only above about 0.8 V and the nfet only below about 1.2 V, so the near-threshold frames (vo near 1.31 V without subtraction and 0.60 V with it) fell on either side of the pfet's knee while the readout gain came from 0.49 V and 1.03 V. The larger hold pfet (W=1.0 L=0.3, for leakage) made it worse. Tried at ff_hot, each a single nominal run: c_hold at about 47 fF, -1.20 %; a hold pfet of W=0.5 L=0.3, -0.92 % but a held level of 28 mV (limit 7.5 mV) from the kit's gate-induced leakage at that size; a weak local sh inverter (pull-up L=8) that lets the pfet turn off slowly, -1.12 %; half-size dummy switches, -1.08 %. c_hold at 47 fF together with the slow pull-up gave -0.95 % and a held level of 2.1 mV, and was kept. The CI run of ff0425f reads -0.96 to -0.47 % at ff_hot on the extracted pixel.
- The readout clamp at ss_cold. Within its 0.5 us window the clamp leaves a gate that was held below vclamp 43 to 75 mV short of vclamp (readout bench), because both clamp devices are near their thresholds at vclamp with vdd at 1.71 V and -20 C. Pixels held below their clamp level occur only just above the trip. The frame bench at ss_cold rebuilds within 0.64 % on the schematic.
- Sweep placement. The extension and frame benches place their photocurrents from estimates of S and of the trip at each supply. A design change that moves S or the trip by more than a few percent needs those estimates renewed, or the dense points miss the trip.
- A bright column at the reset edge. When every integrator of a column falls from near V_top to V_rst at once, the gate-drain overlap of 1024 cascodes pulls vcp from 0.65 V to 0.10 V and vcn from 0.72 V to 0.46 V, and the 150 nA diodes that drive those lines take tens of microseconds to restore them. In a product the readout that follows lasts tens of milliseconds, so the lines recover before the next exposure, but a short bench frame after such an edge is not valid.

## Layout

The first drawn pixel was 62 um square against an aim of 30 um. Every transistor has its own tap ring from the kit's generator, and every connection runs as a metal 1 stub into a metal 2 track of a channel between rows, so the five channels take more height than the five rows. Shared diffusion for the series stacks of the flip-flop and the comparator, abutted taps instead of rings, and a second track layer in the channels are the ways to a smaller pitch.

The first drawn pixel read a compare shift of 2.86 mV at tt on the extracted netlist (`signoff sim signoff/okestarpixel.toml kick --corner tt`), against 0.025 mV on the schematic and a 1 mV limit. Its b_n link rose at x = 29.4 um, beside the ota's input, and the extraction put 84 aF between b_n and vi but only 4 aF between b and vi, so the latch's complementary outputs no longer cancelled on vi (80 aF at 1.8 V on 50 fF is 2.9 mV). The links of b_n and b now rise at x = 18.9 and 20.3 um, both couplings fall below the extraction's printing threshold, and the shift reads 0.060 mV at tt, 0.053 mV at ss_cold and 0.074 mV at ff_hot.

The extraction also adds 2.7 fF between vi and vo in parallel with C_int, so the integrator's swing for a given charge reads 4 % low at tt (0.389 V for 0.403 V on the schematic in `layout/integrate.sp`). The rebuilt signal takes its gain from the same extracted pixel, so this shifts no rebuild, but the vi tracks want vss tracks beside them.

## Column scale

- The bias loops were shown stable on 2 pF only. The stability bench now opens every loop of bias at a gate (a copy of the netlist written by `scripts/break_loops.py`) and closes it with a voltage and a current probe, and each line carries one transistor pixel and 1023 times its current. With 1024 clamps on, the clamp loop read 33 deg at tt. Four times the Miller capacitance (56 by 56 um) and twice the output current (about 50 uA) give 73 deg or more. The same run found the comparator bias follower at 24 deg, because 1024 comparator tails put tens of picofarads on vbn while its follower ran 100 nA. Its load now draws 2 uA and the loop reads 75 deg or more.
- The vref buffer read 54 deg with a bright column, where every comparator's vo transistor is on. Half the tail current (about 6 uA) and 4 pF on the output gave 65 deg or more and a time constant of 0.11 to 0.15 us on the schematic column. The drawn column's wiring later brought the tail back to 12 uA (vim and vref buffers on the drawn column, below).
- The column in the transient benches. One dark pixel runs the same frame behind sense sources, and current-controlled sources draw 1021 times its current from vref, vim, vclamp and the bias lines. In co-simulation the bridge held every row line low until Icarus first ran, so the operating point had every integrator of the column at a rail. A power-on pulse through kit OR gates now gives the operating point the reset state that the sequencer's own reset drives.
- The subtraction ratio came from the schematic's subnet. It now comes from a pixel of its own in each bench that rebuilds, which integrates to about 1.3 V, latches b = 1, stops and sees 0.7 V on its step line, so the ratio covers the drawn capacitors and their wiring. On the first drawn pixel it read 1.016 at tt, against 0.999 on the schematic.
- The first drawn pixel read a threshold step of 3.1 % at tt. The extraction put 2.33 fF between b and the follower gate, so b latching at mid-exposure kicked the gate by 22 mV in every subtracted pixel.

- The comparator dumped its pair's charge on the shared vref. With en low it held x low and let the pair's sources float, so the vref transistor sat fully inverted in triode. Enabling moved about 8.5 fC onto vref per bright neighbour at tt, and a column of them lifted vref by hundreds of mV at the strobe (443 mV at tt with the new vref buffer, which cannot sink that charge within 1 us). A first fix kept a 15 nA keep-alive in the tail and added 100 nA on en. Dark neighbours then drew 1.05 fC each, because the mirror forced equal currents and pulled the vref transistor into triode, where the tail's 50 mV step moved its whole channel. Moving vref to the diode side kept that transistor saturated and cut the charge to 0.58 fC, still 60 mV of kick over a column before the buffer. The comparator now runs its pair at about 21 nA through the whole frame and en only opens the output gate, so enabling moves no pair charge at all. The array bench reads 0.004 to 0.044 mV at the three corners.
- The always-on pair loads vo. Above vref the vo transistor is fully on, and its gate adds about 20 fF to the integrator output for the rest of the ramp. The ota then needs more output current at the bench's fast ramp, and with a W=3 L=1 pair the compare shift read 1.24 mV at ff_hot. A pair of W=1.5 L=1 reads 0.68 mV there, and its offset sigma is about 3.4 mV at tt.
- The kick bench forced a decision of 1 with vref at 0.45 V for the whole frame, below the reset level. With a live pair that put the vo transistor fully on at reset release and moved the reset injection by 0.5 mV, which no pixel sees because vref always lies above vim. The forced level for a decision of 1 is now 0.7 V, between the reset level and vo at the strobe.
- The comparator's step decisions slowed to about 1 us with a 16 nA pair and a gain stage on x. The gain stage is gone (x drives the starved output gate directly) and the pair runs at 21 nA, which decides a 20 mV step within 0.65 us at the three corners.
- The first vref buffer (8 uA, pair W=20 L=1) reached a time constant of 0.22 us on the column at ff_hot. It now runs 12 uA with a W=40 L=2 pair.
- The fwe bench read each point's bit from the latch inside the pixel, which the extracted netlist names differently inside a nested instance. Each point is now read on a column of its own after the exposure, and its bit shows on its own colbit.
- The bright frame at ff_hot ended at 1.59 V, close to V_top, and rebuilt 2.4 % wrong. Its photocurrent assumed 50 fF and the swing of the old 1 % definition, while ff_hot has low capacitors. The frame bench now places it from an estimate of C_int*S for each supply.

## Hold and clamp leakage

The figures below come from the schematic, from `signoff sim signoff/okestarpixel.toml BENCH --corner CORNER` on the commit that adds this section, except where a note names an earlier size.

- The minimum-length pfets of the hold gate (m4) and of the clamp (m11) leaked a bright sample through their channels, because their gates sit only 0.1 to 0.2 V above a sample near V_top. At ff and 70 C a W=0.42 L=0.15 pfet passes 42 pA with its source at 1.75 V, and the follower gate of a bright pixel fell by 197 mV in 50 ms in the leak bench. The hold pfet is now W=1.0 L=0.3 and the clamp pfet W=0.84 L=0.25, which leave about 1 fA and 4 fA.
- A dark sample draws gate-induced drain leakage from the hold pfet, whose gate is at vdd while the sample is at 0.47 V (ff, 70 C). The kit gives 27 fA at W=0.42 L=0.15, 14 fA at L=0.5 and 1.7 fA at W=1.0 L=0.3. The kit's value swings between 0 and 100 fA across neighbouring sizes, so this term rests on the model bins and may differ on silicon. With L=0.5 on both pfets that current alone would give a held level of about 14 mV at ff_hot (an estimate, not a run).
- The drain junctions of the nfet and pfet on a floating node cancel when their leakage is equal. At 70 C the kit gives 71 fA for a W=0.42 nfet drain against 66 fA for a W=0.42 pfet drain, rising by 106 and 66 fA per um of width. The pairs are W=0.73 with W=1.0 on the hold node and W=0.63 with W=0.84 on the follower gate. Before this a dark gate rose by 55 mV in 50 ms at ff_hot, mostly through the clamp pfet's junction.
- A clamp pfet longer than the minimum is close to its threshold at vclamp (about 1.0 V) with vdd at 1.71 V and -20 C. With W=0.5 L=0.35 the readout bench left the gate at 0.54 V instead of 1.0 V after a bright frame. An nfet (m16) now clamps in parallel and pulls a gate that was kicked below vclamp up to about 0.86 V, where the pfet takes over. The readout bench at ss_cold still leaves the gate 43 to 75 mV below vclamp at the end of its 0.5 us clamp window (col reference spread 5.8 mV, and its c_cds estimate reads 8.8 fF instead of about 150 fF, so its ktc_sf_mv of 0.51 is not valid there). The sequencer holds cds high for 5 us or more after the hold node rejoins vo, and the frame bench was run at tt only, so a frame at ss_cold with a pixel held below reset is still to be checked.
- Supply rejection fell when the switches grew. With W=1.68 on both switch pfets it read 33.6 dB at ss_cold, because their overlap and drain junctions couple vdd into the hold node and the gate. Enlarging c_hold to about 115 fF to dilute that coupling also lowered it, from 41.4 to 39.9 dB at ss_cold, because the ota's loop gain at 10 kHz falls with its load. c_hold is now about 25 fF, and c_cds and c_att are about 162 and 118 fF, which dilute the coupling at the gate without loading vo much more. The ripple bench then reads 41.9, 45.3 and 53.1 dB at tt, ss_cold and ff_hot.
- With k near 0.62 a sample at vdd - 0.2 V put the gate at 1.62 V with vdd at 1.71 V and 70 C, and the held level read 9.1 mV at ss_cold through the clamp pfet. c_att of about 118 fF sets k near 0.57, which keeps the gate at least 0.13 V below vdd, and the held level reads 2.6 mV there.
- The leak bench judges the held level at gmin = 1e-17 and checks it at 1e-18. At 1e-16 the gmin term between a sample near V_top and a dark one is about 0.25 fA, or 0.2 mV over 57 ms, which is more than 10 % of a figure of 2 mV.

## Redrawn layout

The pixel was redrawn for the comparator that keeps its pair biased and for the hold and clamp switches of the readout. The figures below come from `signoff run signoff/pixel.toml`, `signoff extract signoff/pixel.toml` and the `signoff sim` runs named in `doc/layout.md`, on the extracted pixel.

- The old floorplan overflowed. With the new devices and capacitors, one tap ring a device and five rows needed 64 um. The devices now have no rings, each row shares one tap strip in local interconnect, and the tracks stand at 0.48 um.
- Minimum-length devices cannot share a contact. Two gates of 0.15 um on a shared contact left their poly contact heads 0.11 um apart (0.21 um needed). Only pairs whose heads keep their spacing share one, about 0.35 um of gate length or more on both.
- Metal 1 feeds through the rows deadlocked the channel router. A feed and a row line's stub from the other side often met within a via's width, in both orders, so no track order existed. Nets that span channels now rise on metal 3 links, which land on the tracks from above and constrain nothing.
- A metal 2 jumper over the first row reached the deep n-well switch, whose diffusion sits 1.6 um higher, and its via landed on that switch's gate stub: LVS found rst shorted to mid. Devices in their own deep n-well are left out of the jumpers.
- The hold wire crossed C_hold's own bottom-plate strip and put hold on vss, so LVS counted three capacitors for five. The wire now enters C_hold's plate from below.
- The vss sheet under vi's run crossed the rst link and shorted rst to vss. Links are now kept out of the lanes over the ota's input and the run.
- The linear swing read 0.723 V at ss_cold (limit 0.75 V) against 1.016 V on the schematic. The comparator's pair stays biased, so its node x toggles whenever vo crosses vref, and the comparator's x and a ran in tracks above the ota's input device, 13 and 19 aF from vi. That stepped vo by 1.2 mV at the crossing and broke the 1 % window. The comparator's pfets moved away from the ota's input and the links keep out of its lanes, and the swing reads 1.015 V.
- Kept off the ota's input, the links ran out of lanes. The links that a blocked zone hems in now choose first, and the lanes stand 0.65 um apart.
- strobe, the row line next to the readout row, coupled 0.14 fF into sf_gate and 0.09 fF into hold, through C_cds's bottom plate and the follower gate's via stack. C_cds stands 2.5 um above the row lines and a vss guard track lies between the row lines and the readout row, which leaves 45 and 55 aF.
- A metal 3 shield under the sf_gate and hold spines was left floating when the rows moved, and the extraction put 0.79 fF from it to sf_gate and 0.73 fF to hold. A bar now joins it to C_att's bottom plate, and the extraction lists no unnamed net.
- The column's wide bottom plates came 0.33 um from the next pixel's column-line drops, under the 0.4 um that Magic's deck asks beside wide metal 3 (met3.3d), which only a 2 x 2 array shows. The column moved 0.1 um in.
- The pitch is 50 um against the 30 um aim. The first drawn floorplan with the new devices needed 64 um. Rows without rings joined by metal 1 feeds could not be routed. Rows joined by metal 3 links need 50 um: the channels take about 31 um of the height (64 tracks), and the right 20 um hold the capacitor column, C_att and C_cds, which keep 1.34 um of metal 3 clearance and must not cover the row lines, and the window. Channels that run over the short devices of the ota's rows, rows that mix nfets and pfets so that a gate's input and output share a channel, and C_att over the transistors are the ways to a smaller pitch.

## Supply rejection in a loaded column

- With the column on its lines (one transistor pixel behind sense sources and 1023 times its current), the ripple bench read 12.6, 13.7 and 11.2 dB at tt, ss_cold and ff_hot on the extracted pixel, against 41.9 to 53 dB with the pixel alone. Copying the column's current onto one line at a time found vbp alone at 15 dB and vcp with vcn at 27 dB, with vim, vclamp, vref and vbn each above 48 dB. Each pixel coupled about 7 fF from ground-referenced nets (vclamp beside vbp, vcn beside vcp) onto those lines, so 1024 pixels pull them away from vdd at 10 kHz against diode masters of about 3 uS. The ota's source current then follows the ripple, its input's gate voltage moves, and the charge on vi moves the read value.
- First attempt: the vbp master at ten times its current (single wide devices) read 22.8 dB at tt, but the ota current rose from 150 to 295 nA, because the wide master falls in another model bin than the pixel's W=2 source. Rejected.
- Second attempt: every master at 50 times its current, split into fingers. vbp alone then read 41 dB and vcp with vcn 27.5 dB, 25.9 dB together, and the ota current still doubled. The kit bins by total width, so fingers do not keep the bin. Rejected.
- Third attempt, kept: the column lines are reordered in the layout so that vbp and vcp lie between vdd, each other and vsf. Their coupling to ground-referenced nets falls to about 2.3 and 2.7 fF a pixel, and the bench reads 23.0 dB at tt. The row stays unmet (signoff/pending). A master built from repeated unit devices, or a vdd-referenced buffer on vbp and vcp, is what the remaining 17 dB needs.
- Fourth attempt, kept in part: the masters of vbp and vcp are built from units of their own devices at 150 nA each, every unit a separate instance of exactly the size it copies (MP1 W=2 L=4 and MP2 W=4 L=2 as in the ota, MN2 as MN1; MP3, MP4 and MN3 for vcp), so the model bin and the level of each line stay those of the pixel. In a small-signal copy of the ripple bench at 10 kHz (extracted pixel, rows held in reset, kept outside the project), the units first stopped helping above 16 on vbp, at about 3 mV of vbp against vdd per volt of ripple. Each unit then had its own W=4 L=2 cascode with its gate on ib_ota, and the cascodes' gate-drain capacitance carried the vdd ripple of vbp into ib_ota, which the units multiply. With the gates on an ideal quiet node in that copy the floor fell to 0.7 mV/V. One short cascode for all units (MN12 and MN13 at L=0.5, 1 um of width a unit) removes most of the path. With 48 vbp units and 8 vcp units `signoff sim signoff/okestarpixel.toml psrr --corner tt` read 41.6 dB and `--corner ff_hot` 38.3 dB.
- Units on vcn as well (8 of MP5, MP6, MN4 and MN5, with 64 on vbp and 8 on vcp) lowered the vcn ripple in the small-signal copy from 85 to 16 mV/V at tt, but the bench read 40.4 dB at tt, 44.6 dB at ss_cold and 37.2 dB at ff_hot (37.6 dB with four more 30 by 30 um capacitors on vclamp), against 42.4 dB and 38.9 dB at tt and ff_hot without them. The vcn units were dropped. With the vcn master left alone, ff_hot read 37.6, 38.9, 39.5 and 39.8 dB for 64 vbp units with 1, 64 with 8, 96 with 8 and 128 with 16 vcp units.
- In that copy the vo ripple of the integrating pixel cannot fall below about 5 mV/V at tt and 6 mV/V at ff_hot, because the drawn pixel couples 0.24 fF from vdd onto pd. With the units in place the rest of the read ripple at ff_hot was traced in the waveforms to the two clamp samples of the readout. Each pixel samples vclamp while the column's clamps kick it, at the end of cds (about 12 mV from 1023 releasing clamps) and at the end of rcl (about 2 mV through rcl). With 96 vbp, 8 vcp and 8 vcn units, a diagnostic copy of the bench with 100 pF of ideal capacitance on vclamp read 41.4 dB at ff_hot, against 38.4 dB without it and 45.9 dB with the pixel alone.
- Fifth attempt, kept: kit capacitors on vclamp. Four more 30 by 30 um read 40.1 dB at ff_hot and eight 40.9 dB (96 vbp and 8 vcp units), and eight or twelve read 41.2 dB with 128 and 16 units. The zero resistor R9 at L=38 instead of 30 kept the ripple figures (41.1, 43.0 and 51.2 dB at ff_hot, tt and ss_cold) and gave the vclamp loop 69.0 deg with the clamps on at ff_hot, but the same loop with the clamps off fell to 64.9 deg at tt, so R9 stays at L=30.
- The block as kept has 128 units on vbp and 16 on vcp, with MN12 at W=128 L=0.5 and MN13 at W=16 L=0.5, and eight more 30 by 30 um capacitors on vclamp (C23 to C30, about 14 pF). The units add about 21 uA a column (106.5 uA for the whole block at tt in the stability bench, against 85.3 uA before), and the capacitors about 7200 um2 of MIM. The ota current in the stability bench is 149.5 nA at tt (150.6 nA before). The ripple bench on the extracted pixel reads 43.0 dB at tt, 50.6 dB at ss_cold and 41.2 dB at ff_hot, and the stability bench's smallest margin 69.4, 65.8 and 64.8 deg (`signoff sim signoff/okestarpixel.toml BENCH --corner CORNER` at commit 7ea537e). The capacitors took 1.3 deg from the vclamp loop with the clamps on at ff_hot (64.8 against 66.1 deg), which is now the bench's smallest margin there. Note that the same ripple deck with a longer save list moved the figure at ff_hot by 0.7 dB, so steps smaller than that between the attempts above are not resolved.
- The stability bench carries three copies of the block and now needs true gmin stepping for each of its operating points at tt. It took 8.2 minutes at tt against 19 s before on the shared machine.

## Threshold step at ss_cold under mismatch

- In 2 of 30 mismatch samples at ss_cold (samples 14 and 25 of the threshold-step run in CI), the read reference sat at 0.02 to 0.17 V instead of 0.28 V and rose from frame to frame, and the step read -11 and -14 %. This was first put down to the clamp pfet (W=0.84 L=0.25), whose source-gate voltage is only vclamp, about 1.05 V, with vdd at 1.71 V and -20 C.
- Clamp devices four times wider (pfet W=3.36, nfet W=2.52) met the row on the schematic (-0.99 to -0.28 %) but needed 52.6 um of rows against the 50 um pitch. At a 53 um pitch two metal 3 links of the readout came within 0.09 um of each other, and the clamp devices twice as wide kept the same fault at 51 um. Once the links were spaced, the drawn pixel at 53 um passed DRC and LVS, but sample 15 then failed in the same way (-12.3 %).
- The waveforms of that sample showed vclamp itself starting near 0 V and rising over 150 us, with the follower's gate following it exactly. ngspice had failed the operating point in exactly the failing samples (and in no other run of CI) and fallen back to its 10 us transient stand-in, which leaves vthr, fed through 100 Mohm and 1 pF, at 0.13 V instead of 1.24 V. The frames then ran while the bias block was still starting up.
- Every run now lets a failed operating point's transient stand-in run for 2 ms (`optran` in the `[spice]` init of `signoff/okestarpixel.toml` and in the threshold-step command's own start-up file). With the drawn 50 um pixel and its narrow clamp, the 30 samples at ss_cold read -0.84 to +0.10 % (3 sigma), samples 14 and 25 among them. The wider clamp and the larger pitch were dropped.

## Model

The figures below come from `signoff sim signoff/okestarpixel.toml model` runs of the model bench on the extracted pixel, unless a line says otherwise.

- The first model took the comparator's trip from a slow ramp up and down on the leaf comparator (vref + 1 mV at tt) and gave b = 1 to a frame whose latch held 0, so the match read 93 %. The comparator is enabled only 1 us before the strobe and needs tens of millivolts of lead to set the latch in that time. Comparator and flip-flop leaves on pixel-like ramps in the frame's timing set the latch at 30 to 36 mV of lead at all three corners, but frames around that trip showed the drawn pixel flipping only at 1.06 to 1.08 times the predicted photocurrent at tt, while the schematic pixel flipped within 3 % of it. The extracted comparator needs 60 to 70 mV of lead (decide run, at all three corners). The trip now comes from drawn pixels in the frame's sequence. Note that `doc/budget.md` counts 2 mV of own trip offset above vref, which was measured with vo held still before each enable. With the drawn pixel's lead, 66 mV of the 131 mV of room above vref at ss_cold remain, and after the 3-sigma offset (12 mV) and the kick budget (20 mV) the spare is 34 mV against the 50 mV of the budget (54 mV with the measured kick). At tt, 1.71 V and 70 C it would be 14 mV (34 mV). These are estimates from the figures above, and the decide run was not made at the crossings.
- vo read at the clamp and sample edges was up to 6 mV off. The clamp switch kicks vo by about 10 mV and the sample switch by about 6 mV as they open, and the loop takes about a microsecond to recover. vo is read 100 ns before each edge.
- The release level depends on the photocurrent. The settled ramp of a 4 nA pixel starts at the reset level, that of a 0.4 nA pixel 15 mV above it, because vo lags its settled charge by about 0.21 us of slope. The level that sets the bit came out 11 mV low for the decide pixels. Two gain pixels now give the level at no slope and the lag.
- The clamp opens 0.5 us after the release, before vo has settled. At tt the clamp catches vo 2.5 mV under the settled ramp plus 22 ns of slope. The same two pixels give both terms. The 40 pA frame still reads 1.4 to 2.2 mV above the model (listed miss).
- C_int from the capacitor alone would be 5.7 % low. The extracted pixel has 2.85 fF of wiring between pd and vo beside the 50 fF capacitor. C_int comes from the gain run, which also shows a voltage coefficient of -0.7 to -1.0 %/V.
- The gain pixel shared its deck and bias lines with the ratio pixel. Its ramp carried a 0.3 mV bump after the ratio pixel's strobe and bent during the ratio pixel's step, and C_int read about 0.3 % above what the frames showed. The ratio pixel moved to the trip deck.
- The leak run's operating point failed at ss_cold with gmin at 1e-17, and its held samples started near 0 V. The leak run is made at 70 C at every corner.
- A step switch too narrow for the bottom plate to settle is not a fault that any run shows. With vdd at 1.71 V and -20 C, a W=0.42 L=16 step switch still brings C_sub's plate within 1 uV of the step line both 1 us after the ratio run's 1 us ramp and 2 us after the frame's 7.8 us ramp (a separate run with the kit's ss models). The model's fault wires the b_n switch to the step line instead (`tests/faults/subtract_switch_on_step.patch`), which reads 93 % at tt.

## Sequencer

- The first ramp line fell with sh, at the end of integration. The step line's level and times were unchanged, but the kick bench read 0.215 mV at tt instead of 0.217 mV (`signoff sim signoff/okestarpixel.toml kick --corner tt`). The only difference was the ramp line's edge at the instant at which the bench samples vo, and with ramp falling with step the bench read 0.217 mV again. The reset value of ramp_end is now T_int + 4 cycles, so ramp falls with step and every bench plays exactly the frame that it played before the ramp line.
- The first registered sequencer missed setup by 4.6 ns at the slow corner of the flow at 10 ns. Each line was computed from the frame counter's next value, so the counter's incrementer, the wrap compare, the release compare, the time since release and the readout counters were chained within one cycle, and the kit's half-adder cells made the incrementer alone a ripple of 20 cells (5.8 ns at ss_100C_1v60). The counters now run one cycle ahead of the lines, every event compares a registered counter with a registered derived time, the derived times are pipelined over three cycles, and the adders are left to ABC. The seqflow run of commit 6a5ac16 closes setup with 0.75 ns to spare (`doc/sequencer.md`).

## Full-well extension at ff_hot after the bias masters

Failure: the `.ci/run` of e97cad8 read full_well_extension 1.294 at ff_hot (limit 1.5), against 1.529 before.
Runs: `signoff sim signoff/okestarpixel.toml fwe --corner ff_hot` (extracted pixel, schematic bias) at 5deb7c2 and 7d37b3e read 1.529, at e97cad8 1.294, so the bias masters built from unit copies (7bada48, f1afbc1) moved it. The rebuilt point at 4.16 nA went from -0.996 % to -1.21 % of 0.75 V, so the range end fell to 3.52 nA, and the subtraction ratio read by the ratio pixel fell from 0.9976 to 0.9956. The static bias did not move (vbp, vcp, vcn 0.909, 0.811, 0.674 V against 0.910, 0.811, 0.675 V).
Cause: the bench read vo at the 0.9 V crossing of sh, in the middle of the kick that the sample switch gives the integrator output. A copy of the fwe deck at ff_hot with the bias lines and three outputs saved shows that kick as -5.4 mV at vo = 0.89 V, -3.2 mV at 1.30 V and -2.7 mV at 1.57 V, settling within about 10 ns. Because it depends on the level, the line through the two lowest points was tilted, and the points just after the trip (vo near 0.67 V) read low against those just before it (1.35 V), which looks like a subtraction about 2.5 mV larger than C_sub/C_int times the step. The rebuilt transfer therefore fell away from the line. The kick was the same in both bias versions. The old masters let vbp and vcn wander by 2 to 6 mV during the exposure and took the ratio pixel's reading up to 0.9976, which by chance hid most of the error. With the new masters the lines hold to 0.2 mV. The same copy with reltol = 1e-4 or with the lowest plain point on the driven step line moved no point by more than 0.1 mV, so neither the tolerance nor coupling from the step caused it.
Fix: the fwe bench reads vo 20 ns ahead of the sample edge. At ff_hot the extension reads 1.529 again, and the point at 4.16 nA lies at -0.54 % (bench change only, circuit unchanged). tt reads 1.635 (1.587 before) and ss_cold 1.639 (unchanged). The sample switch's kick stays in the readout path, where the frame rows judge the held samples.

## Load time of the bias masters

Failure: the `.ci/run` of 7622708 took 45.6 minutes on 8 cores, over the 30 minutes aimed at. The stab deck at tt spent 53 s of its 4 minutes before the first operating point, and the same deck loaded in 2.7 s with the 426 separate unit devices of the vbp and vcp masters taken out. The deck then holds about a fifth of its devices and loads twenty times faster, so the load cost of kit devices under the mismatch-capable models grows faster than their count. Why ngspice scales so was not traced.
Fix: the masters keep their 128 and 16 copies, written as one device each with mult=128 or mult=16 (the kit's symbol writes the same number to m). m copies the current exactly, in the pixel's own model bin, and the kit's models divide the mismatch by the square root of mult, so the masters' spread is that of 128 and 16 separate devices. A single W=256 device with nf=128 is not an equivalent: at tt it gave 87.5 times the current of W=2 instead of 128. With mult, `signoff sim signoff/okestarpixel.toml stab --corner tt` read the same operating point, 69.40 deg and 0.1242 us to every printed digit in 27 s, `psrr --corner ff_hot` read 41.25 dB as before in 37 s, and `fwe --corner ff_hot` 1.529.
The `.ci/run` of 678058c in a fresh clone then took 17.4 minutes on 8 cores, against 45.6 minutes for 7622708, and ended SIGNOFF PASS with every row met. Only the threshold step moved by more than the last digits, because the masters now take one mismatch draw each (-1.02 to -0.45 % at ff_hot against -0.98 to -0.44 %).

## vo read at the switch edges in the frame and step benches

Failure: the same kick that tilted the fwe line (above) sat in the frame and threshold-step benches. They read vo at the 0.9 V crossing of cds and of sh to refer the column's double-sampled value to vo, so the readout gain came from a vo that the opening switches had just pushed by a level-dependent few mV.
Fix: both benches read vo 100 ns before each edge, as the model bench does. The clamp and the sample move together, so the window keeps its length. `signoff sim signoff/okestarpixel.toml frame` (extracted pixel) at tt read a rebuild error of 0.48 % (0.19 % before) and a forced-pair gap of 0.39 % (0.68 %). At ff_hot it read 1.07 % (1.28 %) and 0.67 % (0.45 %). The readout gain now refers to the vo that the pixel integrated.
The `.ci/run` of 800bc4a read the threshold step over 30 samples as -0.53 to -0.01 %, -0.80 to +0.32 % and -0.72 to -0.21 % at tt, ss_cold and ff_hot (-0.80 to -0.24, -0.97 to +0.08 and -1.02 to -0.45 % at 678058c), and the rebuild error as 0.48, 0.09 and 1.07 %.

## vim and vref buffers on the drawn column

Failure: the stability bench hung copies of the schematic `pixel_core` on the bias lines, so each line carried the devices' junctions but none of the drawn pixel's wiring. The extraction gives every pixel about 20 fF of wiring on vim (5.1 fF to vbn, 5.1 fF to vref, 2.8 fF to the reset switch's middle node, 2.3 fF to vo, 1.9 fF to vdd, 1.0 fF to vss) and 12 to 19 fF on each other bias line, so a column adds about 21 pF to vim. The transient benches already copy the extracted pixel's current onto the lines.
Bench: the column in `bench/common/column_ac.inc` is now the pixel that signoff extracts. Its vo is no port, so the DC hold reaches it by its flattened name (`xpix.vo`), which the schematic pixel also has, and the bench prints the column's vo (0.460 V dark and in reset, 1.360 V bright at ff_hot, with vim at 0.460 V). The row vim_margin judges the vim loop alone.
Cause: the output pole of the vim buffer, the gm of MV6 (61 uS at ff_hot) over about 25 pF, fell to about 390 kHz, next to the loop's crossover at 350 kHz.
Fix: MV6 and MV7 are twice as wide (W=52, and W=104 in two fingers, so each finger stays in the bin of the old W=52), which doubles the output current to about 4 uA and raises the pole, and C7 is 32 by 32 um instead of 22 by 22 um, which lowers the crossover to about 225 kHz. In a copy of the stability bench at ff_hot (kept outside the project), MV6 and MV7 twice as wide alone read 47.8 deg and three times as wide 51.7 deg, because the gate capacitance of MV6 grows with them and weakens the pole splitting. C7 at 35 by 35 um alone read 62.5 deg at half the crossover.

The vim loop's least margin of a dark, a reset and a bright column, from `signoff sim signoff/okestarpixel.toml stab` and, at the crossings, `signoff sim bench/crossings/crossings.toml stab` without `--schematic` (extracted pixel, schematic bias and leaves):

| Corner | Before, at 58fddbc (deg) | After, at 6d41adc (deg) | Least loop after (deg) |
|---|---|---|---|
| tt | 43.6 | 69.0 | 66.5, vclamp with the clamps on |
| ss_cold | 46.8 | 71.7 | 71.7, vim |
| ff_hot | 41.3 | 66.9 | 61.3, vclamp with the clamps on |
| ff, 1.71 V, 70 C | 41.5 | 67.1 | 61.5, vclamp with the clamps on |
| tt, 1.71 V, 70 C | 43.4 | 68.9 | 65.7, vclamp with the clamps on |
| ss, 1.89 V, -20 C | 44.9 | 70.3 | 70.3, vim |

At 6d41adc the ripple bench reads 42.9, 50.5 and 41.2 dB at tt, ss_cold and ff_hot, and the leak bench at ff_hot a held level of 1.50 mV and a drift of 0.83 mV (1.50 and 1.05 mV with the old buffer, where both integrating pixels drifted about 0.2 mV more), both on the extracted pixel. The frame bench at the three corners, fwe, noise and kick at ff_hot and swing at ss_cold, run on the circuit of 6d41adc, read their rows within the last printed digit of the figures in `doc/results.md`, and the later row within 0.007 %. The bias block draws 108.5 uA at tt in the stability bench (106.5 uA before). In a supply-ramp run of the bias block with the drawn column in reset (outside the project), vim settles within 1 mV of its operating point 149 us after the ramp starts at ff_hot, as before.

Failure: the same column puts about 14 pF of wiring on vref, and the vref buffer's time constant read 0.28, 0.23 and 0.33 us at tt, ss_cold and ff_hot against the 0.2 us of its row.
Cause: the buffer's crossover is the gm of its pair (63 uS at ff_hot, about 3 uA a side) over the line's capacitance, which the wiring took from about 9 to about 21 pF, so the crossover fell to 480 kHz at ff_hot.
Fix: MF5 takes 120 vbn units (W=120 in two fingers of the old W=60), about 12 uA, which doubles the pair's gm, and CF1 is 30 by 30 um (about 2 pF) instead of 45 by 45 um, because the wiring now keeps the output the dominant pole. The pair stays W=40 L=2. In copies of the stability bench at ff_hot (kept outside the project), twice the tail with CF1 at 45 by 45 um read 0.190 us and with no CF1 0.164 us. A pair of W=80 or W=120 at twice the tail read 0.197 and 0.209 us at 69.6 and 67.2 deg, because the gate of MF1 hangs on the divider's midpoint (about 180 kohm), which does not hold it at the crossover. A capacitor of 30 by 30 um on the midpoint gave the margin back (83 deg) but read 0.205 us.

The vref buffer's time constant and the least margins, before and after, from the same runs as the vim table (extracted pixel, schematic bias and leaves):

| Corner | Time constant at 6d41adc (us) | At 1cfa313 (us) | vref loop at 6d41adc (deg) | At 1cfa313 (deg) | Least loop at 1cfa313 (deg) |
|---|---|---|---|---|---|
| tt | 0.277 | 0.150 | 79.2 | 70.2 | 66.5, vclamp with the clamps on |
| ss_cold | 0.226 | 0.128 | 75.5 | 67.2 | 67.2, vref |
| ff_hot | 0.334 | 0.176 | 82.5 | 73.3 | 61.3, vclamp with the clamps on |
| ff, 1.71 V, 70 C | 0.340 | 0.178 | 82.6 | 73.4 | 61.5, vclamp with the clamps on |
| tt, 1.71 V, 70 C | 0.313 | 0.167 | 80.5 | 71.4 | 65.7, vclamp with the clamps on |
| ss, 1.89 V, -20 C | 0.222 | 0.126 | 75.4 | 67.2 | 67.2, vref |

The vim loop reads 69.2, 71.8 and 67.2 deg at tt, ss_cold and ff_hot at 1cfa313. The other six crossings, in `doc/crossings.md`, read 0.185 us or less. At 1cfa313 the ripple bench reads 42.9, 50.4 and 41.2 dB at tt, ss_cold and ff_hot, the leak bench at ff_hot a held level of 1.50 mV and a drift of 0.83 mV (extracted pixel), the array bench a vref kick of 0.008, 0.001 and 0.043 mV with every decision right (0.009, 0.002 and 0.073 mV at 8ebd43d), and comp_dff at ff_hot an offset sigma of 3.97 mV over 30 samples (schematic). The frame bench at the three corners (extracted pixel) reads a rebuild error of 0.48, 0.09 and 1.07 % and a forced-pair gap of 0.39, 0.39 and 0.67 %, within 0.001 % of its figures at 6d41adc. Fwe, noise, kick, swing, power, range, readout and the model were not rerun. The bias block draws 115.3 uA at tt in the stability bench (108.5 uA before).

## The column's load on col and colbit

Failure: every bench put 2 pF on the column bus and the bit line, and the column's other pixels drove their own col and colbit into 10 Mohm dummies. The drawn pixel puts 17.4 fF of wiring on col and 12.0 fF on colbit besides its junctions, about 18 and 12 pF for a column. With the column's dummy pixel copied 1022 times onto col and colbit as well (`bench/common/column_rest.inc`), the circuit of c09b5ae (extracted pixel) read:

| Bench | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| frame, rebuild error (%) | 2.23 | did not finish in 30 minutes | | 2 |
| frame, forced-pair gap (%) | -2.21 | | | 2 |
| frame, dim row read after the bright subtracted row | b = 1 (colbit at 0.33 V) | | | b = 0 |
| psrr (dB) | 27.95 | 27.98 | 27.75 | 40 |

A copy of the threshold-step deck at ss_cold with the old sizes put back in its netlist read +114 mV at vo for the pair at the trip (+9.9 % of 1.149 V). A readout deck outside the project (the frame's sequencer lines, seven levels, step line quiet) read the reference at ss_cold 0.263 V after a dark row and 0.414 V after a 0.92 V rise, a rebuilt error of -36 % of full scale at that level.
Cause: the reference is sampled 1 us after rcl. The pixel's discharge pair (L=4, about 6 uA) pulled the column's 20 pF down by only about 0.15 V during the 0.5 us clamp, so after a bright row col stayed above its reference level and only the 1 uA sink pulled it down, at 0.05 V/us. Both samples also sat on a settling tail of 0.7 to 1.1 us that the supply ripple moved. The bit line's 1 uA pull-up raised colbit by about 0.25 V in the 3 us after a b = 1 row.
Fix, in three steps, each run on the extracted pixel:
- The discharge nfet is L=0.5, so col falls below its reference level within the clamp from any held level and the reference starts from the same level after every row, and colload sinks 4 uA (four times the bias master), which shortens both tails. In the readout deck the reference then stayed within 0.4 mV over the levels at ss_cold, and the ripple bench read 44.5 dB there.
- The bit line needs a pull-up that restores it within the signal settle without tying it to the periphery's supply. A pfet of L=1 restored colbit to 1.55 V at ss_cold but read 38.5 dB at tt in the ripple bench (42.9 dB with L=10), and a diode-connected pfet stopped at 0.61 V. An nfet follower (W=0.42 L=1) beside a pfet of L=3 reaches 1.24 V at ss_cold, lets go near vdd - Vt, and reads 42.9 dB.
- With both, the frame bench read 1.31, 0.45 and 2.43 % at tt, ss_cold and ff_hot. b = 1 rows read their reference 3 to 4 mV lower at col than b = 0 rows, so the bright frame rebuilt high. col and colbit were neighbours on metal 4 with 5.1 fF a pixel, 5.3 pF for the column, and the reference's last approach depended on whether the row's bit held colbit low or left it floating near vdd. With colbit held at vdd by a bench source, the readout deck read the reference flat and the errors of the 2 pF column. A reference sampled 2 us after rcl (a 2 us signal settle, same slot) halved the difference, and an 8 uA sink cut it further but moved the step at the trip from -9.8 to -11.6 mV at vo at ss_cold. The column lines were reordered instead: col lies between vss and vdd and colbit between vsf and step (`doc/layout.md`), which leaves no coupling between them in the extraction.

The frame bench takes about 22 minutes with five drawn pixels on a loaded machine, and `.option klu` in the frame and ripple decks cuts its run time by a third with the ripple figure unchanged to the last digit (42.4365 dB at ff_hot both ways, before the column lines were reordered).

With the reordered lines, `signoff sim signoff/okestarpixel.toml BENCH --corner C` on the extracted pixel (schematic bias and colload) reads:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| frame, rebuild error (%) | 0.47 | 0.09 | 1.03 |
| frame, forced-pair gap (%) | 0.35 | 0.28 | 0.65 |
| frame, later row (%) | 0.074 | 0.012 | 0.054 |
| psrr (dB) | 44.4 | 43.6 | 43.8 |
| step at the trip, 30 samples, mean +- 3 sigma (% of 1.149 V) | -0.92 to -0.47 | -1.40 to -0.46 | -0.97 to -0.50 |
| noise (mV rms) | 0.46 | 0.39 | 0.51 |
| stab, least margin (deg), vim loop (deg), vref time constant (us) | 66.5, 69.2, 0.150 | 67.2, 71.8, 0.128 | 61.3, 67.2, 0.176 |

Every bit of the frame bench is right, the dim row read after the bright subtracted row among them. At ff_hot the extension reads 1.529, the compare shift 0.342 mV and the held level 1.50 mV, at ss_cold the swing 1.017 V, and at tt the pixel power 0.308 uW. The step bench now places its forced pair at each corner's trip photocurrent (2.236, 2.391 and 2.049 nA, where the drawn pixel decides about 65 mV above vref), so its b = 0 frame ends near vo = 1.36 V, where the readout's gain is larger than at the dark and dim frames that give it. That expansion, not the column, sets most of the step. A copy of the step deck at ss_cold with the old sizes put back and 2 pF on col read -11.1 mV at vo for the nominal pair, and the mended circuit with the column reads -10.2 mV.

## Supply rejection and the reference sources

The ripple row holds with the benches' sources: vthr through 100 Mohm with 1 pF, and 100 Mohm with 1 pF on each reference current input. With a stiffer vthr and reference currents of higher source resistance, the rejection falls below 40 dB at ss_cold and ff_hot. No bench of the project runs that case, so no figure of it is given here.
Cause: vclamp = 0.6 vim + 0.565 vthr enters the double sample at the clamp and at rcl. How vthr and the references follow the supply therefore moves the rejection.
Fix: none in the circuit yet. The datasheet names the sources the characteristics were judged with, and says that the rejection falls below 40 dB with the stiffer ones.
