# okestarpixel datasheet

okestarpixel is a global-shutter pixel for star-tracker image sensors on SKY130. A capacitive transimpedance amplifier (CTIA) integrates the photodiode current on a 50 fF capacitor, which gives a high conversion gain for dim stars. At mid-exposure an in-pixel comparator checks the integrator output against a threshold and a flip-flop stores the result b. Pixels with b = 1 then have a fixed charge removed through a second 50 fF capacitor from a ramp on the column's step line, and every pixel keeps integrating to the end of the exposure. Nothing is read between the two halves, and the full well is extended by at least 1.5 times. The readout double-samples the held value through a source follower onto the column bus, and the bit is read on its own column line.

The photocurrent is rebuilt off-chip as

    I_ph = (C_int*V_o + b*C_sub*dV_step) / T_int

where V_o is the double-sampled value divided by the readout gain, which is the change of that value between a dark and a dim frame at the same corner over the change of vo's rise, and C_sub/C_int is taken per corner from the subtraction network's block run.

The pixel contains only nfet_01v8, pfet_01v8 and cap_mim_m3_1 devices of the SKY130 PDK and is drawn as a 50 um square cell. Each column needs one bias block and one column load in its periphery, and one sequencer serves the array.

## Block diagram

```
 pd: I_ph || 40 fF
  |
  vi --+------[ C_int ]------+-- vo --[ cds_sf: hold, C_cds, clamp, follower, sel ]-- col --[ colload ]
       +------[ tswitch ]----+                  (vclamp, cds, rcl, sh)
       +--[ ota ]----------->+                  (vbp, vcp, vcn)
       +--[ C_sub ]-- bottom plate --[ b_n: vss | b: step ]

  vo --[ comp (en, vref, vbn) ]-- d --[ dff (strobe, clr) ]-- b, b_n, colbit (with sel)

  bias, one a column: ib_ota ib_cmp ib_col vthr -> vbp vcp vcn vbn vbl vim vref vclamp
  sequencer, one an array: clk rst_n, register port -> rst clr cds rcl sh en strobe step ramp sel
```

| Block | Source | Function |
|---|---|---|
| ota | `xschem/ota.sch` | single-ended cascode common-source amplifier, 150 nA |
| tswitch | `xschem/tswitch.sch` | three-nfet T reset switch held at vim, the vi-side nfet in its own deep n-well |
| subnet | `xschem/subnet.sch` | C_int, C_sub and the bottom-plate switches to vss and to step |
| comp | `xschem/comp.sch` | five-transistor comparator, always biased, with a gated output |
| dff | `xschem/dff.sch` | master-slave flip-flop with asynchronous clear and the bit driver |
| cds_sf | `xschem/cds_sf.sch` | sample-and-hold, clamp capacitor, clamp switches, follower and row select |
| pixel | `spice/pixel.spice`, `layout/pixel.tcl` | the six blocks above, drawn in Magic |
| bias | `xschem/bias.sch` | masters, vim replica with buffer, vref buffer, vclamp |
| colload | `xschem/colload.sch` | follower current sink and bit-line pull-up |
| sequencer | `rtl/sequencer.sv` | frame timing registers and line generation |

## Pins

### Pixel

| Pin | Direction | Kind | Description |
|---|---|---|---|
| pd | inout | analog | photodiode node (vi); the photodiode is placed outside the cell's devices, in the window |
| rst | in | row line | integrator reset, high in reset |
| clr | in | row line | asynchronous clear of the flip-flop |
| cds | in | row line | clamp of the follower gate after the reset release |
| rcl | in | row line | readout clamp, the reference sample of the double sampling |
| sh | in | row line | sample-and-hold of vo, low after T_int |
| en | in | row line | opens the comparator's output |
| strobe | in | row line | the flip-flop captures on its rising edge |
| sel | in | row line | row select for col and colbit |
| step | in | column line | subtraction ramp (dV_step) |
| vref | in | column line | threshold, from the bias block's buffer |
| vim | in | column line | reset level of vi |
| vclamp | in | column line | clamp level of the follower gate |
| vbp, vcp, vcn | in | column line | ota source and cascode biases |
| vbn | in | column line | comparator bias |
| col | out | column line | follower output, loaded by colload |
| colbit | out | column line | bit output, pulled low when b and sel are high |
| vsf | in | supply | follower drain, tied to vdd in an array |
| vdd, vss | supply | supply | 1.8 V and ground |

### Bias (one a column)

| Pin | Direction | Description |
|---|---|---|
| ib_ota | in | 150 nA reference for the ota lines |
| ib_cmp | in | 100 nA reference for vbn and the buffers |
| ib_col | in | 1 uA reference for the column load |
| vthr | in | 1.24 V threshold reference, high impedance |
| vbp, vcp, vcn, vbn, vbl, vim, vref, vclamp | out | column lines |
| vdd, vss | supply | |

### Column load (one a column)

| Pin | Direction | Description |
|---|---|---|
| col | inout | column bus, 4 uA sink |
| colbit | inout | bit line with its pull-ups |
| vbl | in | sink bias from the bias block |
| vdd, vss | supply | |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 1.71 | 1.80 | 1.89 | V |
| temperature | -20 | 27 | 70 | C |
| ib_ota | | 150 | | nA |
| ib_cmp | | 100 | | nA |
| ib_col | | 1 | | uA |
| vthr | | 1.24 | | V |
| dV_step, ramp amplitude on step | | 0.70 | | V |
| step driver output impedance | | | 1 | kohm |
| photocurrent at the bench's scale (T_int = 20 us) | 0.05 | | 15 | nA |
| T_int in a product | 1 | | 100 | ms |

The characteristics were judged with these sources: vthr from 1.24 V through 100 Mohm with 1 pF to ground; 100 Mohm and 1 pF across each reference current input; each switched row line driven by a sky130_fd_sc_hd buffer on the pixels' supply (the noise and stability benches hold the row lines at ideal levels). In the ripple bench the bias block, the column load, the buffers and the column's other pixels sit on supplies that carry the same ripple.

The characterisation runs at a scaled frame (10 MHz clock, T_int = 20 us) with photocurrents scaled to match. In a product T_int is 1 to 100 ms from a 1 to 10 MHz clock, with the same charge per frame.

## Frame

| Phase | Lines | Timing at reset values |
|---|---|---|
| reset | rst, clr, cds and sh high, step low | the flip-flop is cleared and vo = vi = vim, the follower gate at vclamp |
| integrate | rst and clr fall at t = 0, cds falls 0.5 us later | the clamp stores the reset level with its kT/C, injection and offset |
| compare | en rises 1 us before T_int/2, strobe rises at T_int/2 | b = 1 when vo is above vref |
| subtract | step ramps by dV_step from T_int/2 + 0.2 us to 0.9 T_int | only pixels with b = 1 take the ramp on C_sub |
| end | sh falls at T_int, then rst rises and step falls | C_hold keeps the value and the integrator waits in reset |
| readout | sel high, col and colbit sampled, rcl pulse, col sampled again | b stays until the next clr |

The global shutter resets, clamps, compares and subtracts every pixel at the same instant, and the rows are then read one after another. The last row of a 1024-row array waits about 57 ms for its readout. The first frame after power-up is not valid, because the bias lines are still settling.

## Register map

The sequencer (`rtl/sequencer.sv`) holds the frame's timings in ten registers, counted in clock cycles from the release of rst unless stated. They are written through a synchronous port (write, a 4-bit address and 20-bit data, sampled on the rising edge of clk). A write takes effect at the start of the next frame, so a frame never mixes two settings. rst_n restores the reset values, which play the frame above at 10 MHz.

| Address | Name | Width | Reset value | Meaning |
|---|---|---|---|---|
| 0 | frame | 20 | 360 | frame period |
| 1 | integrate | 20 | 200 | T_int, from the release of rst to the fall of sh |
| 2 | compare | 20 | 100 | rise of strobe |
| 3 | lead | 8 | 10 | en lead, the rise of en ahead of strobe |
| 4 | ramp_start | 20 | 102 | rise of step and ramp |
| 5 | ramp_end | 20 | 204 | fall of ramp |
| 6 | settle | 8 | 30 | from the rise of sel to the rise of rcl |
| 7 | clamp | 8 | 5 | length of rcl |
| 8 | reference | 8 | 10 | from the fall of rcl to the fall of sel |
| 9 | gap | 8 | 2 | from the fall of sel to the next row's sel |

The ramp line tells the column's step driver when it may rise. The driver must rise at dV_step/t_ramp while step and ramp are both high, stop at dV_step, hold while step stays high and fall with step. The legal settings, the interface timing and the verification are given in `doc/sequencer.md`. The sequencer closes timing at a 10 ns clock in the PDK's sky130hd library at its slow and fast corners with a 5 % derate (0.75 ns of setup slack and 0.17 ns of hold slack, no routing violation, 469 flip-flops and 25179 um2 of cells, `signoff sim` of the seqflow bench at commit 6a5ac16).

## Electrical characteristics

The figures come from the `.ci/run` of commit 55c3a70 in a fresh clone, at tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.71 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 70 C, resistors and capacitors low). Typ is the tt figure and Min and Max span the three corners. The last column says which netlist the bench simulated: the pixel extracted from its layout (with bias, colload and the drivers as schematics), the schematics alone, or the Python model with its parameters from block runs at the same corner. The table is written by `scripts/datasheet.py` from that run's `values.csv`.

<!-- characteristics: written by scripts/datasheet.py, do not edit by hand -->
| Parameter | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|
| Single-exposure linear swing at vo, within 1 % of a fitted line | 1.02 | 1.02 | 1.02 | V | >= 0.75 | extracted, ss_cold |
| Full-well extension | 1.53 | 1.63 | 1.64 | x | >= 1.5 | extracted, tt, ss_cold, ff_hot |
| Step at the threshold, mean +- 3 sigma of 30 samples | -1.4 | -0.697 | -0.463 | % | -1.5 to 1.5 | extracted, tt, ss_cold, ff_hot |
| Supply rejection, 50 mVpp at 10 kHz on every supply | 43.6 | 44.4 | 44.4 | dB | >= 40 | extracted, tt, ss_cold, ff_hot |
| Compare shift at vo | 0.082 | 0.225 | 0.342 | mV | <= 1 | extracted, tt, ss_cold, ff_hot |
| Output noise (rms, estimate) | 0.394 | 0.46 | 0.512 | mV | <= 1 | extracted, tt, ss_cold, ff_hot |
| Pixel power on vdd | 0.308 | 0.308 | 0.308 | uW | <= 0.6 | extracted, tt |
| Rebuild error at one bright frame, 1.3 times the single-exposure full well, against the line through a dark and a dim frame, column dark, % of 0.75 V | 0.0912 | 0.468 | 1.03 | % | <= 2 | extracted, tt, ss_cold, ff_hot |
| Forced pair against the subtraction term, % of 0.75 V | 0.282 | 0.349 | 0.653 | % | -2 to 2 | extracted, tt, ss_cold, ff_hot |
| Later row against the first, % of 0.75 V | 0.0124 | 0.074 | 0.074 | % | <= 0.5 | extracted, tt, ss_cold, ff_hot |
| Hold drift over 50 ms at 70 C | 0.833 | 0.861 | 1.33 | mV | <= 10 | extracted, tt, ss_cold, ff_hot |
| Held level over 57 ms at 70 C | 1.06 | 1.06 | 1.5 | mV | <= 7.5 | extracted, tt, ss_cold, ff_hot |
| Smallest phase margin of every loop | 61.3 | 66.5 | 67.2 | deg | >= 60 | schematic, extracted column, tt, ss_cold, ff_hot |
| vref kick of 1024 comparators, scaled schematic comparators without the pixels' wiring | 0.0013 | 0.0081 | 0.0428 | mV | <= 20 | schematic, tt, ss_cold, ff_hot |
| Comparator offset, sigma of 30 samples | 3.89 | 3.89 | 3.97 | mV | <= 10 | schematic, tt, ss_cold, ff_hot |
| vref buffer time constant | 0.128 | 0.15 | 0.176 | us | <= 0.2 | schematic, extracted column, tt, ss_cold, ff_hot |
| vim buffer phase margin on 1024 drawn pixels | 67.2 | 69.2 | 71.8 | deg | >= 60 | schematic, extracted column, tt, ss_cold, ff_hot |
| Model against the transistors at vo, before the readout, % of 0.75 V | 0.384 | 0.384 | 0.7 | % | <= 1 | model, tt, ss_cold, ff_hot |
| Dynamic range with subtraction | 64.7 | 65.5 | 66.2 | dB | >= 62 | model, tt, ss_cold, ff_hot |
<!-- end of characteristics -->

## Curves

The rebuilt transfer is linear up to the threshold, where subtracted pixels drop by the subtraction term and continue on the same line once it is added back.

![transfer](model_transfer.png)

![rebuilt error](model_error.png)

The drawn pixel, 50 um square, with the photodiode window at its top right corner:

![pixel layout](pixel_layout.png)

## Array requirements

One bias block and one column load serve each column of up to 1024 pixels, and the characteristics above were judged with that load on every shared line. The benches put on each line the other pixels of the column, one extracted pixel with 1023 times its current. vref, vim, vclamp, col and colbit also carry 2 pF of wire; vbp, vcp, vcn and vbn carry the pixels alone. The step line carries 53 pF (2 pF of wire and 1024 C_sub), and each row line 1 pF. vsf is tied to vdd in the array. At the register reset values the readout works on this load. The selected pixel pulls col below its reference level during rcl, so the reference sample, 1 us after rcl, starts from the same level after every row whatever its signal, and the column load sinks 4 uA so that the remaining approach is short. The bit line is read 3 us after sel, by which time its pull-ups have restored it after a b = 1 row.

| Line | Load it was judged with |
|---|---|
| vref | 2 pF, 1024 comparator inputs enabling at once, dark and bright |
| vim | 2 pF and the photocurrent of every saturated pixel |
| vclamp | 2 pF and 1024 clamp switches |
| vbp, vcp, vcn, vbn | 1024 pixels' gates and couplings |
| step | 53 pF through 1 kohm |
| col | 2 pF and 1023 unselected pixels' wiring and junctions (about 18 pF), read after rows at every level |
| colbit | 2 pF and 1023 unselected pixels' wiring and junctions (about 12 pF), read right after a b = 1 row |

The bias block draws about 115 uA from its own supply at tt, most of it in the buffers and in the vbp and vcp masters, which are built from 128 and 16 copies of the ota's own devices so that those lines follow vdd against the column's coupling. A column that is bright at the reset edge kicks vcp and vcn for tens of microseconds, so the first frame after such an edge should not be read at the bench's short timing.

The supply rejection depends on how vthr and the reference currents are driven: vclamp = 0.6 vim + 0.565 vthr enters the double sample at the clamp and at rcl. With a stiffer vthr source and reference currents from sources of higher resistance than those of the operating conditions, the rejection falls below 40 dB at ss_cold and ff_hot; no bench of the project judges that case.

## Fold-back

The clamp stores the reset level a short time after the reset is released (0.5 us at the reset values and 10 MHz). A pixel that integrates the whole swing S within that time, brighter than C_int*S/0.5 us (about 100 nA), is clamped near saturation, and its double-sampled value falls back towards zero. The onset therefore lies T_int/(1.5*t_clamp) above the extended full well, which is 1300 times for T_int = 1 ms with t_clamp = 0.5 us. At the bench's scale the rebuilt transfer rises monotonically up to three times the extended full well at every corner (row fold_back_monotonic).

## Unmet rows

Every row of the specification was met at the three corners in that run, and every planted fault was caught. The threshold step is taken in % of the tt swing of 1.149 V at every corner; against ss_cold's own swing of 1.017 V its bound at that corner, -16.1 mV, is -1.58 %, outside 1.5 %. The drawn pixel is 50 um square against the 30 um pitch aimed at, so a 1024 by 1024 array would be 51 mm on a side. Three attempts to shrink it are recorded in `doc/design_notes.md`, and the item stays in `signoff/pending`.
