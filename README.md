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
  sequencer (rtl/sequencer.sv): clk rst_n write address data -> rst clr cds sh en strobe step ramp rcl sel
```

## Results

The table is `spec/table.md` of the `.ci/run` of commit 55c3a70 in a fresh clone, which ended SIGNOFF PASS for `okestarpixel.toml` (25 spec items and 3 faults) and for `pixel.toml` after 24.2 minutes on 8 cores. Every bench that instantiates the pixel simulated the pixel extracted from its layout (50 um square, `doc/layout.md`), and the benches that read the column load col and colbit with the column's other 1023 extracted pixels; the stability bench loads vim and vref with 1024 extracted pixels and holds its own integrator loops as schematics; bias, colload and the block benches are schematics, and the model rows come from the Python model. signoff's status column says "schematic" for all of them. Per-corner figures are in `doc/results.md` and `doc/datasheet.md`, the crossings in `doc/crossings.md`, the column-scale runs in `doc/array.md` and the signal budget in `doc/budget.md`. Items not yet met stand in `signoff/pending`, each with its reason, and `make test` prints them.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Single-exposure linear swing at the integrator output, within 1% of a best-fit line | at least 0.75 | 1.0166 | V | ss_cold | 1.0166 | 1.0166 | met on the schematic |
| Full-well extension by the mid-exposure charge subtraction | at least 1.5 | 1.5294 | x | ff_hot | 1.5294 | 1.6393 | met on the schematic |
| Step in the rebuilt transfer at the threshold, in % of single-exposure full scale, mean +- 3 sigma over mismatch | at least -1.5, at most 1.5 | -1.397 | % | ss_cold, 3sigma of 30 samples | -1.397 | -0.46299 | met on the schematic |
| Rejection of a 50 mVpp, 10 kHz supply ripple at the CDS output | at least 40 | 43.582 | dB | ss_cold | 43.582 | 44.394 | met on the schematic |
| Shift of the integrated output from the comparator toggling and the latch capturing | at most 1 | 0.342 | mV | ff_hot | 0.082 | 0.342 | met on the schematic |
| Output-referred temporal noise, .noise plus sampled kT/C, an estimate | at most 1 | 0.51171 | mV | ff_hot | 0.39362 | 0.51171 | met on the schematic |
| Pixel power over a frame, without the shared column load and bias | at most 0.6 | 0.30834 | uW | tt | 0.30834 | 0.30834 | met on the schematic |
| Integration-node drift over 50 ms at 70 C from hold-mode leakage | at most 10 | 1.3307 | mV | ss_cold temp=70 | 0.833 | 1.3307 | met on the schematic (stretch) |
| Dynamic range with subtraction, from the model | at least 62 | 64.708 | dB | ff_hot | 64.708 | 66.155 | met on the schematic (stretch) |
| Whole pixel with its sequencer: rebuilt-signal error over dim and bright frames, typical corner | at most 2 | 0.46842 | % | tt | 0.46842 | 0.46842 | met on the schematic |
| Whole pixel with its sequencer: rebuilt-signal error over dim and bright frames, every corner | at most 2 | 1.0268 | % | ff_hot | 0.091168 | 1.0268 | met on the schematic |
| Phase margin of every feedback loop: the integrator in reset and in integration, and each bias buffer and loop with the array's load | at least 60 | 61.276 | deg | ff_hot | 61.276 | 67.194 | met on the schematic |
| Model against the transistors' rebuilt transfer, in % of full scale | at most 1 | 0.69996 | % | ff_hot | 0.38404 | 0.69996 | met on the schematic |
| Sequencer: failures of its self-checking bench and its reset test in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer: worst setup slack at the slow and fast corners, 5% derate | at least 0 | 0.7546 | ns | tt | 0.7546 | 0.7546 | met |
| Sequencer: worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1691 | ns | tt | 0.1691 | 0.1691 | met |
| Sequencer: violations after routing in the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Move of vref at the strobe when all 1024 comparators of a column enable at once, the worse of dark and bright neighbours | at most 20 | 0.0428 | mV | ff_hot | 0.0013 | 0.0428 | met on the schematic |
| Lone comparator 20 mV from vref in the loaded column decides right with dark and with bright neighbours (1 when both are right) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Static trip offset of one comparator, sigma over 30 mismatch samples; 10 mV keeps 3 sigma within 30 mV | at most 10 | 3.9729 | mV | ff_hot, sigma of 30 samples | 3.8939 | 3.9729 | met on the schematic |
| Time constant of the vref buffer on the column's load, dark, bright and in reset, from its slowest crossover | at most 0.2 | 0.17561 | us | ff_hot | 0.12822 | 0.17561 | met on the schematic |
| Phase margin of the vim buffer on 1024 drawn pixels and 2 pF of wire, the least of a dark, a reset and a bright column | at least 60 | 67.201 | deg | ff_hot | 67.201 | 71.795 | met on the schematic |
| Rebuilt transfer rises monotonically up to 3 times the extended full well (1 when it does), the fold-back case of the first review | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Forced pair near the threshold (b = 0 and 1) against the subtraction term from C_sub/C_int and the applied step, in % of 0.75 V | at least -2, at most 2 | 0.65269 | % | ff_hot | 0.28245 | 0.65269 | met on the schematic |
| Second row read after the first, against the first, in % of 0.75 V; a readout clamp that erased unread rows shows here | at most 0.5 | 0.073969 | % | tt | 0.012429 | 0.073969 | met on the schematic |
| Sample held near V_top less a dark one over the last row's 57 ms wait at 70 C, referred to vo | at most 7.5 | 1.5028 | mV | ff_hot temp=70 | 1.0579 | 1.5028 | met on the schematic |
| Change of the held level at ten times less gmin | at most 10 | 1.3423 | % | tt temp=70 | 0.6813 | 1.3423 | met on the schematic |

The open item is the pixel's pitch: the drawn cell is 50 um square against the 30 um aimed at.

## Build and test

`make` netlists the xschem leaves, draws the pixel in Magic, builds the sequencer for co-simulation and its recorded frames, and simulates the whole pixel through its frames at tt, printing its figures as a table. `make test` runs the measurement scripts' tests, then `signoff run` on every configuration in `signoff/` (`okestarpixel.toml` for the rows, `pixel.toml` for the drawn pixel's DRC, LVS and extraction), then prints the open items of `signoff/pending`. `.ci/run` installs what it needs and calls `make test`.

The sequencer's testbench and reset test (`make seq`) and its stock flow (`make seqflow`) also run alone. `signoff run` runs them as the command benches seq and seqflow, and `doc/sequencer.md` holds its registers, frame and results.

These targets run outside CI, and their results are recorded in `doc/`:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench and the frame at nine crossings of process, supply, temperature and passives | `doc/crossings.md` |
| `make array-full` | 1024 repeated comparators on vref under the kit's plain models, beside the scaled copies under both model sets | `doc/array.md` |
| `make array-trip` | the trip of one comparator inside the loaded column | `doc/array.md` |
| `make review-ripple` | the ripple bench at the frame bench's T_int of 20 us beside its own 48 us, at tt | `doc/design_review.rst` (R5) |
| `make blocks` | the comparator, flip-flop and readout testbenches at three corners | `doc/results.md` |
| `make plot` | the layout plot `doc/pixel_layout.png` | |
| `make model` | the model bench at tt, then the model's transfer and rebuilt error over four decades of photocurrent | `doc/model_transfer.png`, `doc/model_error.png`, `doc/model.md` |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 (iverilog, vvp, ivlng) | the sequencer, in co-simulation, recorded and in its testbench |
| Yosys and OpenROAD, the stock flow in `$FLOW_HOME` | the sequencer's synthesis, placement, routing and timing on sky130hd |
| xschem | netlists of the leaf cells |
| Magic | the pixel's layout, drawn by `layout/pixel.tcl` |
| KLayout (`$PYTHON_EXE` with the klayout module) | the layout plot |
| Python 3 with numpy, pytest | measurement scripts and their tests |
| scipy, and matplotlib for `make model` | the pixel model (`model/pixel.py`) and its plots |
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
| `flow/` | the sequencer's stock-flow script, configuration, constraints and timing report |
| `bench/` | testbenches, one deck a figure; `bench/blocks/` holds block testbenches, `bench/crossings/` the crossings' configuration, `bench/seq/` the sequencer's testbench and reset test |
| `scripts/` | measurement scripts; `tests/` their tests |
| `model/` | the Python model of the pixel, which `scripts/model_bench.py` fits and checks |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, results, budget, crossings, array, layout, model, sequencer, design review and design notes |
| `tests/` | measurement tests, `tests/cases/` their inputs, `tests/faults/` the planted faults |
