# okestarpixel

okestarpixel is a global-shutter CTIA pixel for star-tracker image sensors on SKY130, built from nfet_01v8, pfet_01v8 and cap_mim_m3_1 for 1.71 to 1.89 V and -20 to 70 C. A 50 fF integration capacitor gives a high conversion gain for dim stars. At mid-exposure a comparator checks the integrator output against vref and an in-pixel flip-flop stores the result b. Pixels with b = 1 then have C_sub*dV_step removed through a second 50 fF capacitor and keep integrating, which extends the full well by at least 1.5 times with no readout between the two halves of the exposure. The photocurrent is rebuilt as (C_int*V_o + b*C_sub*dV_step)/T_int.

```
 pd: I_ph || 40 fF
  |
  vi --+------[ C_int ]------+-- vo --[ cds_sf: hold, C_cds, clamp, follower, sel ]-- col --[ colload ]
       +------[ tswitch ]----+                  (vclamp, cds, rcl, sh)
       +--[ ota ]----------->+
       +--[ C_sub ]-- bottom plate --[ b_n: vss | b: step ]

  vo --[ comp (en, vref) ]-- d --[ dff (strobe, clr) ]-- b, b_n, colbit (with sel)

  bias (shared): ib_ota ib_cmp ib_col vthr -> vbp vcp vcn vbn vbl vim vref vclamp
  sequencer (rtl/sequencer.sv): clk rst_n -> rst clr cds sh en strobe step rcl sel
```

## Results

The table is spec/table.md of the `.ci/run` of commit 9825561 in a fresh clone (SIGNOFF OPEN). Every figure in it comes from the schematic netlists with estimated wire loads; the pixel is not drawn yet, so nothing is extracted. Rows that are not measured yet, and the stretch row that is missed, stand in `signoff/pending`. Per-corner figures are in `doc/results.md` and the signal budget in `doc/budget.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Single-exposure linear swing at the integrator output, within 1% of a best-fit line | at least 0.75 | 1.0157 | V | ss_cold | 1.0157 | 1.0157 | met on the schematic |
| Full-well extension by the mid-exposure charge subtraction | at least 1.5 | 1.5294 | x | ff_hot | 1.5294 | 1.6522 | met on the schematic |
| Step in the rebuilt transfer at the threshold, in % of single-exposure full scale, mean +- 3 sigma over mismatch | at least -1.5, at most 1.5 | -0.65144 | % | tt, 3sigma of 30 samples | -0.65144 | -0.14871 | met on the schematic |
| Rejection of a 50 mVpp, 10 kHz supply ripple at the CDS output | at least 40 | 41.702 | dB | ss_cold | 41.702 | 44.343 | met on the schematic |
| Shift of the integrated output from the comparator toggling and the latch capturing | at most 1 | 0.025 | mV | ff_hot | 0.006 | 0.025 | met on the schematic |
| Output-referred temporal noise, .noise plus sampled kT/C, an estimate | at most 1 | 0.72536 | mV | ff_hot | 0.57306 | 0.72536 | met on the schematic |
| Pixel power over a frame, without the shared column load and bias | at most 0.6 | 0.27145 | uW | tt | 0.27145 | 0.27145 | met on the schematic |
| Integration-node drift over 50 ms at 70 C from hold-mode leakage | at most 10 | 41.452 | mV | ff_hot temp=70 | 22.2 | 41.452 | missed on the schematic (stretch) |
| Dynamic range with subtraction, from the model | at least 62 |  | dB |  |  |  | not measured (stretch) |
| Whole pixel with its sequencer: rebuilt-signal error over dim and bright frames, typical corner | at most 2 | 0.16131 | % | tt | 0.16131 | 0.16131 | met on the schematic |
| Whole pixel with its sequencer: rebuilt-signal error over dim and bright frames, every corner | at most 2 | 0.6043 | % | ff_hot | 0.097419 | 0.6043 | met on the schematic |
| Phase margin of the integrator loop, in reset and in integration | at least 60 | 62.128 | deg | ff_hot | 62.128 | 68.089 | met on the schematic |
| Model against the transistors' rebuilt transfer, in % of full scale | at most 1 |  | % |  |  |  | not measured |
| Sequencer: failures of its self-checking bench and its reset test in Icarus | at most 0 |  |  |  |  |  | not measured |
| Sequencer: worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer: worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer: violations after routing in the stock flow | at most 0 |  |  |  |  |  | not measured |

## Build and test

`make` netlists the xschem leaves, draws the pixel in Magic, builds the sequencer for co-simulation and its recorded frames, and simulates the whole pixel through its frames at tt, printing its figures as a table. `make test` runs the measurement scripts' tests, then `signoff run` on every configuration in `signoff/` (`okestarpixel.toml` for the rows, `pixel.toml` for the drawn pixel's DRC, LVS and extraction), then prints the open items of `signoff/pending`. `.ci/run` installs what it needs and calls `make test`.

These targets run outside CI, and their results are recorded in `doc/`:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench and the frame at nine crossings of process, supply, temperature and passives | `doc/crossings.md` |
| `make array-full` | 1024 repeated comparators on vref under the kit's plain models | `doc/array.md` |
| `make array-trip` | the trip of one comparator inside the loaded column | `doc/array.md` |
| `make blocks` | the comparator, flip-flop and readout testbenches at three corners | `doc/results.md` |
| `make plot` | the layout plot `doc/pixel_layout.png` | |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 (iverilog, vvp, ivlng) | the sequencer, in co-simulation and recorded |
| xschem | netlists of the leaf cells |
| Magic | the pixel's layout, drawn by `layout/pixel.tcl` |
| KLayout (`$PYTHON_EXE` with the klayout module) | the layout plot |
| Python 3 with numpy, pytest | measurement scripts and their tests |
| the SKY130 PDK in `$PDK_ROOT` | devices, standard cells as bench drivers |
| signoff | the project's sign-off: it runs the benches at every corner on the extracted pixel, checks the drawn pixel's DRC in KLayout and Magic and its LVS, and holds each figure to the specification's limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. |

## Pixel ports

| Signal | Direction | Domain | Description |
|---|---|---|---|
| pd | inout | analog | photodiode node, the integrator input vi |
| rst, clr, cds, rcl, sh, en, strobe, sel | in | vdd logic | row lines from the sequencer |
| step | in | analog | column step line, 0 to dV_step |
| vref, vim, vclamp, vbp, vcp, vcn, vbn | in | analog | lines from the shared bias block |
| col | out | analog | column bus, driven by the source follower while sel is high |
| colbit | out | open drain | pulled low while sel is high and b = 1 |
| vsf | in | supply | source-follower drain, tied to vdd in an array |
| vdd, vss | in | supply | 1.71 to 1.89 V |

## Layout of the repository

| Folder | Content |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/pixel.spice` | the pixel above the leaves, the schematic of the drawn pixel |
| `layout/` | the Magic script that draws the pixel, and the testbench of its own configuration |
| `rtl/` | the sequencer |
| `bench/` | testbenches, one deck a figure; `bench/blocks/` holds block testbenches, `bench/crossings/` the crossings' configuration |
| `scripts/` | measurement scripts; `tests/` their tests |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | results, budget, crossings, array, layout, design review and design notes |
| `tests/` | measurement tests, `tests/cases/` their inputs, `tests/faults/` the planted faults |
