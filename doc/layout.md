# Pixel layout

The pixel is drawn by one Magic script, `layout/pixel.tcl`, from the kit's own device generators. `make layout` runs it in batch and writes `build/layout/pixel.gds`, together with the LVS netlist `build/layout/pixel.spice` (the `pixel` and `pixel_core` levels of `spice/pixel.spice` above the six leaf netlists). The cell is a square of 50 um pitch, 2500 um2, against 62 um for the first drawn pixel. The pitch misses the 30 um aim, for the reasons given in `doc/design_notes.md`.

![pixel layout](pixel_layout.png)

The plot is written by `make plot` (`scripts/plot_layout.py`, run by `$PYTHON_EXE`).

## Floorplan

Transistors stand in seven rows across the left of the cell, bottom up. The devices have no tap rings of their own. Each row has one tap strip in local interconnect on the side of its sources and drains, and every supply source joins that strip in local interconnect. The strips end on two metal 1 spines at the left edge (vss at x = 0.35 um, vdd at x = 1.0 um), which run the full height so that pixels abut into a column. Gate contacts face one channel and sources and drains the other. Every other connection is a metal 1 stub into a metal 2 track of a channel, at a track pitch of 0.48 um. A net that stays among the sources and drains of one row is joined over the row's diffusion in metal 2, and a net with pieces in several channels rises on a metal 3 link in a lane between x = 8.8 and 21 um. Two devices share a contact only when both gates are long enough for their contact heads to keep their spacing (the kit's generator puts them side by side). Device and capacitor sizes are arguments of each block's procedure in the script, so that a resized leaf needs one edit.

| Row | Type | Devices, left to right | Gate contacts |
|---|---|---|---|
| r1 | nfet | tswitch inverter and series nfets, ota nfets (input at x = 18.7 um), the vi-side tswitch nfet in its deep n-well at x = 31 um | down |
| r2 | pfet | comp pfets, ota pfets, tswitch inverter pfet | up |
| r3 | nfet | subnet switches, dff bit driver, comp nfets | down |
| r4 | pfet | dff master pfets, cds_sf logic pfets, hold pfet, clamp pfet | up |
| r5 | nfet | dff master nfets, cds_sf logic nfets, hold nfet, clamp nfet, follower, select | down |
| r6 | pfet | dff slave pfets, the long pull-up of sh_n | up |
| r7 | nfet | dff slave nfets | down |

C_int, C_sub and their two dummies stand in a column at the right edge, bottom up D1, C_int, C_sub, D2, 1.54 um apart, and no transistor lies nearer than 9 um to C_int or C_sub. Their top plates (vi, the net pd) meet on a metal 4 strap at x = 42.7 um on the column's left. The bottom plates leave on the right, where vo and the subtraction node drop in a via onto their tracks. Both plates of each dummy are tied to vss.

C_att stands left of the dummy D2 and C_cds above it, both with sf_gate on their top plates, which meet on a metal 4 bar. C_hold stands left of C_cds and its top plate meets C_cds's bottom-plate strip (hold). No transistor and no switching wire lies under C_cds, whose bottom plate is hold. C_att and C_hold have vss bottom plates, and the readout devices lie beside them.

The vi-side nfet of tswitch sits in a 5 um deep n-well, tied to vdd, with its own tap ring as the isolated p-well on vim. No other n-well lies within 4.5 um of the deep n-well.

The photodiode window is the square from (41.9, 41.9) to (50, 50) um, 65.6 um2, at the top right corner above the capacitor column. It holds no device and no metal at all.

## Shielding

vi, sf_gate and hold are wired by hand in metal 4 from a via stack on each device terminal, over vss in metal 3:

- vi runs from the ota's input gate past the deep n-well switch to the strap along the first row, over a vss sheet that continues D1's bottom plate. Links and the comparator's pfets keep clear of the ota's input, because the comparator's pair stays biased and its output node x toggles whenever vo crosses vref.
- sf_gate joins the two clamp drains and the follower's gate on one spine and runs to C_att over a vss sheet that continues C_att's bottom plate.
- hold joins the two sample-switch drains on a second spine, 1.06 um from the first, and rises into C_hold from below over a vss sheet that continues C_hold's bottom plate.

The row lines cross under both spines between r4 and r5, where the vss sheets cover them, and a vss guard track lies between the top row line (strobe) and the readout row. C_cds stands 2.5 um above the row lines.

The extraction of this layout (the pixel's netlist in `signoff sim signoff/okestarpixel.toml kick --corner tt`) gives these couplings from switching nets. A switching net that is not listed has no coupling to the node in the extraction.

| Node | Largest couplings from switching nets (aF) |
|---|---|
| sf_gate | sel 72, clamp 67, clr 60, strobe 45, sh 38, rcl 36, cds 36, col 30, clamp_n 29, bp 7, sh_n 6, en 6, m1 1 |
| hold | sh_n 58, strobe 55, col 43, sh 40, clr 27, sel 25, rcl 12, clamp 11, cds 11, clamp_n 10, m1 5 |
| pd (vi) | rst 182, mid 170, en 22, rst_n 13 |

Of the latch's nets only m1 reaches sf_gate and hold (1 and 5 aF), and of the subtraction network only the bottom plate reaches sf_gate (7 aF). en rises and falls within the exposure, so the two edges of its 22 aF on pd move vo by about 0.8 mV each and cancel. rst and mid are the reset switch's own gate and middle node. rst falls before the clamp opens, so its charge is stored with the reset level, and mid is held at vim by the third nfet through integration. The 2.7 fF from pd to the subtraction node and the 2.8 fF from pd to vo are the fringes of C_sub and C_int themselves.

## Ports

Column lines run vertically on metal 4 at a pitch of 0.65 um from x = 0.35 um, and row lines horizontally on metal 2 as tracks of the channels. Each is labelled where it meets the cell's bottom or left edge, and runs the full cell, so that pixels abut into a column and rows join across columns.

| Port | Layer | Position (um) |
|---|---|---|
| vss, col, vdd, vbp, vcp, vsf, colbit, step, vclamp, vref, vim, vbn, vcn | metal 4, vertical | x = 0.35, 1.0, ..., 8.15 in this order |
| rst | metal 2, horizontal | y = 0.32 |
| en | metal 2, horizontal | y = 18.165 |
| sel, cds, rcl, clr, sh, strobe | metal 2, horizontal | y = 29.33, 29.81, 30.29, 30.77, 32.69, 34.13 |
| pd | metal 4 | on the top-plate strap at x = 42.74 |

vbp and vcp lie between vdd and vsf, so the column's own coupling onto them follows the supply. With vbp beside vclamp and vcp beside vcn, each pixel put about 7 fF from ground-referenced nets onto each of them, and the column's 1024 pixels then moved the ota current with the supply ripple (supply rejection 12.6 dB at tt on the extracted pixel in a loaded column, `signoff sim signoff/okestarpixel.toml psrr --corner tt`). In this order it is about 2.3 fF on vbp and 2.7 fF on vcp, and the same run reads 23.0 dB.

col lies between vss and vdd, and colbit between vsf and step. Beside each other they shared 5.1 fF a pixel, so the column's 5.3 pF made the last approach of the reference sample depend on whether the row's bit held colbit low or left it floating near vdd (`doc/design_notes.md`). The supply spines stay at x = 0.35 and 1.0 um and reach the vdd line on a metal 1 jog.

pd is the photodiode's node and stays inside the cell. It is labelled on the strap that joins the capacitors' top plates.

## Checks

| Check | Run | Result |
|---|---|---|
| DRC in KLayout's and Magic's decks, LVS, extraction, the row below at tt, ss_cold and ff_hot, the layout fault | `signoff run signoff/pixel.toml` | SIGNOFF PASS |
| window free of devices and metal | a KLayout region query on `build/layout/pixel.gds` | only the boundary layer inside |
| abutment | Magic's full DRC on a 2 x 2 array of the cell | no error |
| compare shift, extracted pixel | `signoff sim signoff/okestarpixel.toml kick --corner tt` | 0.236 mV (limit 1 mV) |
| threshold step, extracted pixel, nominal | `signoff sim signoff/okestarpixel.toml step --corner tt --samples 0` | step_pct -0.561 %, subnet_ratio_nominal 0.9966 |
| linear swing, extracted pixel | `signoff sim signoff/okestarpixel.toml swing --corner ss_cold` | 1.016 V (limit 0.75 V) |

The row of `signoff/pixel.toml` is the swing of the extracted pixel's integrator for 2 nA over 10 us (`layout/integrate.sp`, 0.4 V on 50 fF). It read 0.383 V at tt, 0.332 V at ss_cold and 0.443 V at ff_hot, against 0.405 V at tt for the schematic (`signoff sim signoff/pixel.toml integrate --corner tt --schematic`). The spread follows the MIM corners, and the 5 % loss at tt is the 2.8 fF of fringe between vi and vo that the extraction adds to C_int.

The simulation runs above take bias, colload and the drivers from their schematics and the pixel from its extraction. The same kick bench on the schematic with estimated wire loads reads 0.152 mV at tt (`signoff sim signoff/okestarpixel.toml kick --corner tt --schematic`). The threshold step was run nominally only, not over its 30 mismatch samples, and the frame, noise and ripple benches were not run on this layout.

Every bench that instantiates `pixel` simulates the extracted netlist, and signoff maps the probes `xrow0.xcore.b` and the like onto its flat names. The stability bench builds the integrator's loops from the leaf schematics, so those figures are the schematic's, and hangs the extracted pixel on the bias lines as the column (`bench/common/column_ac.inc`). The layout matches comp.sch and cds_sf.sch as of commit 6ad54e8 of main (C_hold of 4.85 um and the sh_n pull-up of L = 8 um).
