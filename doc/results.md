# Results

The rows come from the `.ci/run` of commit 55c3a70 in a fresh clone (its `build/signoff/okestarpixel/spec/table.md` and `values.csv`), at tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.71 V, -20 C, res and cap high) and ff_hot (ff, 1.89 V, 70 C, res and cap low). `okestarpixel.toml` ended SIGNOFF PASS, with all 25 spec items and all 3 faults passed, and `pixel.toml` ended SIGNOFF PASS (DRC, LVS, extraction, its own row at three corners and its layout fault). The run took 24.2 minutes on 8 cores.

Every bench that instantiates `pixel` simulated the pixel extracted by Magic from `layout/pixel.tcl`; bias, colload and the kit's buffers beside it are schematics. The frame, ripple, threshold-step and noise benches load col and colbit with the column's other 1023 extracted pixels (`bench/common/column_rest.inc`). The stability bench loads vim, vref, vclamp and the bias lines with 1024 extracted pixels (vim, vref and vclamp with 2 pF of wire as well) and opens its integrator loops on the schematic leaves. signoff's table labels every figure "on the schematic", although the pixel in those runs is the extracted one. The block benches (`comp_dff`, `array`) instantiate the leaves and bias alone, so their figures are the schematic's. The model rows come from the Python model with its parameters from block runs at the same corner.

## Rows

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| linear swing at vo (V) | >= 0.75 at ss_cold | | 1.017 | | swing |
| full-well extension (x) | >= 1.5 | 1.635 | 1.639 | 1.529 | fwe |
| threshold step, mean +- 3 sigma of 30 samples (%) | within +-1.5 | -0.92 to -0.47 | -1.40 to -0.46 | -0.97 to -0.50 | step |
| supply rejection (dB) | >= 40 | 44.4 | 43.6 | 43.8 | psrr |
| compare shift (mV) | <= 1.0 | 0.225 | 0.082 | 0.342 | kick |
| output noise, estimate (mV rms) | <= 1.0 | 0.460 | 0.394 | 0.512 | noise |
| pixel power (uW) | <= 0.6 at tt | 0.308 | | | power |
| hold drift at 70 C, stretch (mV) | <= 10 | 0.86 | 1.33 | 0.83 | leak |
| dynamic range with subtraction, stretch (dB) | >= 62 | 65.5 | 66.2 | 64.7 | model |
| rebuild error at one bright frame, column dark, function (%) | <= 2 | 0.468 | 0.091 | 1.027 | frame |
| smallest phase margin of every loop (deg) | >= 60 | 66.5 | 67.2 | 61.3 | stab |
| model against the transistors (% of 0.75 V) | <= 1 | 0.384 | 0.497 | 0.700 | model |
| sequencer bench and reset test, failures | 0 | 0 | | | seq |
| sequencer setup and hold slack, 5 % derate (ns) | >= 0 | 0.755 and 0.169 | | | seqflow |
| sequencer violations after routing | 0 | 0 | | | seqflow |

## Own rows

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| vref kick of 1024 comparators (mV) | <= 20 | 0.008 | 0.001 | 0.043 | array |
| lone comparator decides right in the loaded column | 1 | 1 | 1 | 1 | array |
| comparator offset, sigma of 30 samples (mV) | <= 10 | 3.89 | 3.94 | 3.97 | comp_dff |
| vref buffer time constant on the column (us) | <= 0.2 | 0.150 | 0.128 | 0.176 | stab |
| vim buffer phase margin on 1024 drawn pixels (deg) | >= 60 | 69.2 | 71.8 | 67.2 | stab |
| rebuilt transfer monotonic to 3 extended full wells | 1 | 1 | 1 | 1 | fwe |
| forced pair against the computed term (% of 0.75 V) | within +-2 | 0.35 | 0.28 | 0.65 | frame |
| later row against the first (% of 0.75 V) | <= 0.5 | 0.074 | 0.012 | 0.054 | frame |
| held level over 57 ms at 70 C (mV) | <= 7.5 | 1.06 | 1.45 | 1.50 | leak |
| held level change at ten times less gmin (%) | <= 10 | 1.34 | 0.68 | 1.29 | leak |

The sequencer rows sit at one corner: its bench runs in Icarus, and the flow times it at the library's own slow and fast corners.

## Run time

The spec group took 1150 s and the faults 267 s in the run of 55c3a70. The frame bench is the longest single run: its column bus and bit line now carry the other 1023 pixels' load (`bench/common/column_rest.inc`), and it solves with KLU (`.option klu`). The run of 800bc4a, whose benches left that load off, took 17.6 minutes. The run of 7622708 took 45.6 minutes, because the bias masters' 426 separate unit devices dominated every bench's load time; they are now written with mult (`doc/design_notes.md`, load time of the bias masters).

The threshold-step, rebuild-error, forced-pair, ripple and later-row figures moved against the run of 800bc4a because the benches now load col and colbit with the column and the readout was mended for that load (`doc/design_notes.md`, the column's load on col and colbit).

## What is open

- The drawn pixel is 50 um square against the 30 um pitch aimed at (three attempts in `doc/design_notes.md`).
- The threshold step divides by the tt swing of 1.149 V at every corner. At ss_cold its bound of -1.40 % is -16.1 mV, which is -1.58 % of that corner's own swing of 1.017 V and outside the 1.5 % of the specification if the row took each corner's own full scale. Nothing was changed for this; it is the next thing the step row needs.
- The crossings are in `doc/crossings.md` (the schematic at nine crossings; the stability bench and, with the column's load, the frame bench rerun on the extracted pixel at some), the full-scale array run in `doc/array.md`, and the signal budget in `doc/budget.md`. These targets run outside CI; of them only the frame at three crossings was rerun for this commit.
