# Results

The rows come from the `.ci/run` of commit 800bc4a in a fresh clone (its `build/signoff/okestarpixel/spec/table.md` and `values.csv`), at tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.71 V, -20 C, res and cap high) and ff_hot (ff, 1.89 V, 70 C, res and cap low). `okestarpixel.toml` ended SIGNOFF PASS, with all 24 spec items and all 3 faults passed, and `pixel.toml` ended SIGNOFF PASS (DRC, LVS, extraction, its own row at three corners and its layout fault). The run took 17.6 minutes on 8 cores.

Every bench that instantiates `pixel` simulated the pixel extracted by Magic from `layout/pixel.tcl`; bias, colload and the kit's buffers beside it are schematics. signoff's table labels every figure "on the schematic", although the pixel in those runs is the extracted one. The stability and block benches (`stab`, `comp_dff`, `array`) instantiate the leaves and bias alone, so their figures are the schematic's. The model rows come from the Python model with its parameters from block runs at the same corner.

## Rows

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| linear swing at vo (V) | >= 0.75 at ss_cold | | 1.017 | | swing |
| full-well extension (x) | >= 1.5 | 1.635 | 1.639 | 1.529 | fwe |
| threshold step, mean +- 3 sigma of 30 samples (%) | within +-1.5 | -0.53 to -0.01 | -0.80 to +0.32 | -0.72 to -0.21 | step |
| supply rejection (dB) | >= 40 | 43.0 | 50.6 | 41.2 | psrr |
| compare shift (mV) | <= 1.0 | 0.217 | 0.073 | 0.333 | kick |
| output noise, estimate (mV rms) | <= 1.0 | 0.521 | 0.453 | 0.568 | noise |
| pixel power (uW) | <= 0.6 at tt | 0.308 | | | power |
| hold drift at 70 C, stretch (mV) | <= 10 | 0.86 | 1.33 | 1.05 | leak |
| dynamic range with subtraction, stretch (dB) | >= 62 | 64.4 | 65.0 | 63.8 | model |
| rebuild error, function (%) | <= 2 | 0.479 | 0.093 | 1.067 | frame |
| smallest phase margin of every loop (deg) | >= 60 | 69.4 | 65.8 | 64.8 | stab |
| model against the transistors (% of 0.75 V) | <= 1 | 0.388 | 0.498 | 0.678 | model |
| sequencer bench and reset test, failures | 0 | 0 | | | seq |
| sequencer setup and hold slack, 5 % derate (ns) | >= 0 | 0.755 and 0.169 | | | seqflow |
| sequencer violations after routing | 0 | 0 | | | seqflow |

## Own rows

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| vref kick of 1024 comparators (mV) | <= 20 | 0.009 | 0.002 | 0.072 | array |
| lone comparator decides right in the loaded column | 1 | 1 | 1 | 1 | array |
| comparator offset, sigma of 30 samples (mV) | <= 10 | 3.89 | 3.94 | 3.97 | comp_dff |
| vref buffer time constant on the column (us) | <= 0.2 | 0.124 | 0.107 | 0.146 | stab |
| rebuilt transfer monotonic to 3 extended full wells | 1 | 1 | 1 | 1 | fwe |
| forced pair against the computed term (% of 0.75 V) | within +-2 | 0.39 | 0.39 | 0.67 | frame |
| later row against the first (% of 0.75 V) | <= 0.5 | 0.015 | 0.010 | 0.013 | frame |
| held level over 57 ms at 70 C (mV) | <= 7.5 | 1.06 | 1.45 | 1.50 | leak |
| held level change at ten times less gmin (%) | <= 10 | 1.35 | 0.81 | 1.18 | leak |

The sequencer rows sit at one corner: its bench runs in Icarus, and the flow times it at the library's own slow and fast corners.

## Run time

The spec group took 832 s and the faults 204 s. The run of 7622708 took 45.6 minutes, because the bias masters' 426 separate unit devices dominated every bench's load time (53 s of the stab deck's 4 minutes at tt). They are now written with mult (`doc/design_notes.md`, load time of the bias masters). The run of 678058c, the first with mult, took 17.4 minutes and gave the figures of 7622708 apart from the threshold step's mismatch samples and small moves in the held-level rows. The frame bench, the longest single run, now takes about 8 minutes a corner.

The frame and threshold-step benches read vo 100 ns ahead of the clamp and sample edges since 800bc4a, which moved the threshold step, rebuild error and forced pair figures against the run of 678058c (`doc/design_notes.md`).

## What is open

- The drawn pixel is 50 um square against the 30 um pitch aimed at (three attempts in `doc/design_notes.md`).
- The crossings are in `doc/crossings.md` (schematic), the full-scale array run in `doc/array.md`, and the signal budget in `doc/budget.md`. These targets run outside CI and were not rerun for this commit.
