# Pixel layout

The pixel is drawn by one Magic script, `layout/pixel.tcl`, from the kit's own device generators. `make layout` runs it in batch and writes `build/layout/pixel.gds`, together with the LVS netlist `build/layout/pixel.spice` (the `pixel` and `pixel_core` levels of `spice/pixel.spice` above the six leaf netlists). The cell is a square of 62 um pitch. The pitch misses the 30 um aim; the cause is in `doc/design_notes.md`.

![pixel layout](pixel_layout.png)

The plot is written by `make plot` (`scripts/plot_layout.py`, run by `$PYTHON_EXE`).

## Floorplan

Transistors sit in five rows across the left 48 um of the cell, each with its own tap ring. The rings of neighbouring devices are joined in local interconnect, so each group of a row has one body contact. Gate contacts face one routing channel and the source and drain contacts the other. Every connection is a metal 1 stub into a metal 2 track of the channel, and metal 3 verticals join the channels.

| Row, bottom up | Devices | Gate contacts |
|---|---|---|
| r1, nfet | comp (pair, tail, enable), subnet switches, tswitch nfets, ota nfets, the tswitch vi-side nfet in its deep n-well | down |
| r2, pfet | comp loads and inverters, tswitch inverter, ota pfets | up |
| r3, nfet | comp output stage, cds_sf nfets | down |
| r4, pfet | cds_sf pfets, dff pfets | up |
| r5, nfet | dff nfets and bit driver | down |

The capacitors stand in a column at the right edge, away from the transistors. The links of b and b_n rise at x = 20.3 and 18.9 um, far from the ota's input, because a b_n link beside it put 84 aF on vi. C_int and C_sub are stacked between two shorted dummies tied to vss, and their top plates (vi, the net pd) meet on a metal 4 strap at their left side. The bottom plates leave on the right side (vo and the subtraction node), so that no switching line crosses the top-plate strap. C_cds, C_hold and C_att sit above them, with C_hold and C_att on one vss plate. The vi-side nfet of tswitch sits in a 5 um deep n-well, tied to vdd, with its own tap ring as the isolated p-well on vim. Every pfet is at least 4.5 um from it.

The photodiode window is the square from (51.8, 45.8) to (60.3, 54.3) um, 72.25 um2, above the capacitor column. It holds no device and no metal at all.

## Ports

Column lines run vertically on metal 4 at a pitch of 1.4 um from x = 0.7 um, and row lines horizontally on metal 2 in a band at the top of the cell at a pitch of 0.6 um. Each is labelled where it meets the cell's bottom or left edge, and runs the full cell, so that pixels abut into a column and rows join across columns.

| Port | Layer | Position (um) |
|---|---|---|
| vss, vdd, vsf, col, colbit, step, vref, vim, vclamp, vbp, vcp, vcn, vbn | metal 4, vertical | x = 0.7, 2.1, ..., 17.5 in this order |
| rst, clr, cds, rcl, sh, en, strobe, sel | metal 2, horizontal | y = 56.58, 57.18, ..., 60.78 in this order |
| pd | metal 4 | on the top-plate strap at x = 47.2 |

pd is the photodiode's node and stays inside the cell; it is labelled on the strap that joins the capacitors' top plates.

## Checks

| Check | Run | Result |
|---|---|---|
| DRC in KLayout's and Magic's decks, LVS, extraction, a row on the pixel alone at tt, ss_cold and ff_hot, the layout fault | `signoff run signoff/pixel.toml` | SIGNOFF PASS |
| window free of devices and metal | a KLayout region query on `build/layout/pixel.gds` | only the boundary layer inside |
| swing on the extracted pixel in the models configuration | `signoff sim signoff/okestarpixel.toml swing --corner tt` | 1.125 V at tt (the row is judged at ss_cold, 1.016 V on the schematic) |
| output noise on the extracted pixel | `signoff sim signoff/okestarpixel.toml noise --corner tt` | 0.586 mV (limit 1 mV) |
| compare shift on the extracted pixel | `signoff sim signoff/okestarpixel.toml kick --corner tt`, `ss_cold`, `ff_hot` | 0.060, 0.053 and 0.074 mV (limit 1 mV) |

The row of `signoff/pixel.toml` is the swing of the extracted pixel's integrator for 2 nA over 10 us (`layout/integrate.sp`, 0.4 V on 50 fF). It read 0.389 V at tt, 0.336 V at ss_cold and 0.454 V at ff_hot; the schematic gave 0.403 V at tt. The spread follows the MIM corners, and the 4 % loss at tt is the 2.7 fF of wiring between vi and vo that the extraction adds to C_int.

Every bench that instantiates `pixel` simulates the extracted netlist, and signoff maps the probes `xrow0.xcore.b` and the like onto its flat names. The noise bench instantiates `pixel` and holds the integrator's DC point through a bench inductor from the node `xrow0.vo`, which ngspice joins to the pixel's inner vo. The stability bench and the loaded column of `bench/common/column_ac.inc` still build their loops from the leaf schematics (`pixel_core`), so their figures are the schematic's. The layout matches comp.sch and cds_sf.sch as of commit df49bc8, which main still carries.
