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

RESULTS_TABLE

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

## Build and test

`make` netlists the xschem leaves, builds the sequencer for co-simulation and its recorded frames, and simulates the whole pixel through its frames at tt, printing its figures. `make test` runs the measurement scripts' tests, then `signoff run` on every configuration in `signoff/`, then prints the open items of `signoff/pending`. `.ci/run` installs what it needs and calls `make test`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 (iverilog, vvp, ivlng) | the sequencer, in co-simulation and recorded |
| xschem | netlists of the leaf cells |
| Python 3 with numpy, pytest | measurement scripts and their tests |
| the SKY130 PDK in `$PDK_ROOT` | devices, standard cells as bench drivers |
| signoff | the project's sign-off: it runs the benches at every corner and holds each figure to the specification's limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. |

## Layout of the repository

| Folder | Content |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/pixel.spice` | the pixel above the leaves, with estimated wire loads |
| `rtl/` | the sequencer |
| `bench/` | testbenches, one deck a figure; `bench/blocks/` holds block testbenches |
| `scripts/` | measurement scripts; `tests/` their tests |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | results, budget, design review and design notes |
