# Results

The rows come from the `.ci/run` of commit 5deb7c2 in a fresh clone (SIGNOFF OPEN, 1416 s on 8 cores; the design is that of ff0425f, whose earlier run gave the same figures) (its `build/signoff/okestarpixel/spec/table.md` and `values.csv`), at tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.71 V, -20 C, res and cap high) and ff_hot (ff, 1.89 V, 70 C, res and cap low). Every bench that instantiates `pixel` simulated the pixel extracted by Magic from `layout/pixel.tcl` (each run's `cells.spice` opens with "pixel, extracted by Magic"); bias, colload and the kit's buffers beside it are schematics. signoff's table labels every figure "on the schematic", although the pixel in those runs is the extracted one. The stability and block benches (`stab`, `comp_dff`, `array`, `range`, `readout`) instantiate the leaves and bias alone, so their figures are the schematic's.

## Rows

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| linear swing at vo (V) | >= 0.75 at ss_cold | | 1.015 | | swing |
| full-well extension (x) | >= 1.5 | 1.587 | 1.639 | 1.529 | fwe |
| threshold step, mean +- 3 sigma of 30 samples (%) | within +-1.5 | -0.91 to -0.02 | -10.4 to +8.0 (missed) | -0.96 to -0.47 | step |
| supply rejection (dB) | >= 40 | 23.0 (missed) | 24.9 (missed) | 21.8 (missed) | psrr |
| compare shift (mV) | <= 1.0 | 0.217 | 0.071 | 0.325 | kick |
| output noise, estimate (mV rms) | <= 1.0 | 0.563 | 0.459 | 0.637 | noise |
| pixel power (uW) | <= 0.6 at tt | 0.310 | | | power |
| hold drift at 70 C, stretch (mV) | <= 10 | 0.85 | 1.31 | 0.80 | leak |
| rebuild error, function (%) | <= 2 | 0.280 | 0.850 | 1.357 | frame |
| smallest phase margin of every loop (deg) | >= 60 | 69.4 | 65.8 | 66.1 | stab |

## Own rows

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| vref kick of 1024 comparators (mV) | <= 20 | 0.009 | 0.002 | 0.071 | array |
| lone comparator decides right in the loaded column | 1 | 1 | 1 | 1 | array |
| comparator offset, sigma of 30 samples (mV) | <= 10 | 3.89 | 3.94 | 3.97 | comp_dff |
| vref buffer time constant on the column (us) | <= 0.2 | 0.124 | 0.107 | 0.146 | stab |
| rebuilt transfer monotonic to 3 extended full wells | 1 | 1 | 1 | 1 | fwe |
| forced pair against the computed term (% of 0.75 V) | within +-2 | 0.32 | 0.89 | -0.05 | frame |
| later row against the first (% of 0.75 V) | <= 0.5 | 0.155 | 0.160 | 0.116 | frame |
| held level over 57 ms at 70 C (mV) | <= 7.5 | 1.04 | 1.42 | 1.49 | leak |
| held level change at ten times less gmin (%) | <= 10 | 1.36 | 0.82 | 1.20 | leak |

The drawn pixel's own configuration (`signoff/pixel.toml`) passed in the same run: DRC clean in KLayout's and Magic's decks, LVS matched, extraction, its integrator swing at the three corners, and the layout fault caught. The planted fault that puts the hold switch back at minimum length in the schematic and the drawn pixel alike was caught by the held-level row at every corner.

## What is missed or not run

- The supply rejection misses 40 dB at every corner once the column loads the bias lines (`doc/design_notes.md`, supply rejection in a loaded column). With the pixel alone the same bench read 41.9 to 53 dB on the schematic.
- The threshold step misses at ss_cold, where 2 of 30 samples leave the follower's gate unclamped (`doc/design_notes.md`, readout clamp at ss_cold under mismatch).
- The model, the sequencer's own bench and flow, the model's fault, the logic fault and the datasheet are not built, and the comparison of the ripple bench at two exposures is not run. `signoff/pending` lists each.
- The crossings are in `doc/crossings.md` (schematic), the full-scale array run in `doc/array.md`, and the signal budget in `doc/budget.md`.
