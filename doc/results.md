# Results

Every figure below is from the schematic netlists with estimated wire loads; nothing is extracted yet, because the pixel is not drawn. The rows come from the `.ci/run` of commit 9825561 in a fresh clone (its build/signoff/okestarpixel/spec/table.md and values.csv), at tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.71 V, -20 C, res and cap high) and ff_hot (ff, 1.89 V, 70 C, res and cap low).

## Rows

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| linear swing at vo (V) | >= 0.75 at ss_cold | 1.149 | 1.016 | 1.277 | swing |
| full-well extension (x) | >= 1.5 | 1.60 | 1.65 | 1.53 | fwe |
| threshold step, mean +- 3 sigma of 30 samples (%) | within +-1.5 | -0.65 to -0.15 | | | step |
| supply rejection (dB) | >= 40 | 44.3 | 41.7 | 42.5 | psrr |
| compare shift (mV) | <= 1.0 | 0.017 | 0.006 | 0.025 | kick |
| output noise, estimate (mV rms) | <= 1.0 | 0.65 | 0.57 | 0.73 | noise |
| pixel power (uW) | <= 0.6 at tt | 0.27 | | | power |
| hold drift at 70 C, stretch (mV) | <= 10 | 30.6 | 22.2 | 41.5 | leak |
| rebuild error, function (%) | <= 2 | 0.16 | 0.10 | 0.60 | frame |
| smallest phase margin (deg) | >= 60 | 66.7 | 68.1 | 62.1 | stab |

The swing at tt and ff_hot is not judged, because the row names ss_cold; it comes from `signoff sim ... swing --corner` on the same netlists and feeds the budget. The threshold step is judged at tt only. Outside CI, `signoff sim ... step --samples 30` gave mean +- 3 sigma of -0.43 to +0.09 % at ss_cold and -0.93 to -0.41 % at ff_hot.

## Other figures of the same run

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| readout gain, double-sampled col per V of vo | 0.516 | 0.515 | 0.519 | frame |
| subtraction term from the pair against the rebuild's term (% of 0.75 V) | 0.44 | -0.07 | 0.69 | frame |
| second row read after the first, difference (% of 0.75 V) | 0.011 | 0.008 | 0.010 | frame |
| trip point (nA) | 2.05 | 2.23 | 1.90 | fwe |
| rebuilt transfer monotonic to 5.5 full wells | yes | yes | yes | fwe |
| ota current (nA) | 150.6 | 149.0 | 152.2 | stab |
| integrate loop b = 0 and b = 1, reset loop, vim buffer, vthr buffer (deg) | 85.4, 85.4, 78.7, 78.1, 66.7 | 84.9, 84.9, 78.1, 78.7, 68.1 | 86.0, 86.0, 79.0, 77.3, 62.1 | stab |
| noise: integrator, readout, clamp kT/C, hold kT/C (mV rms) | 0.53, 0.22, 0.33, 0.27 | 0.45, 0.21, 0.29, 0.24 | 0.62, 0.23, 0.38, 0.31 | noise |
| ripple on the read value (mVpp) | 0.30 | 0.41 | 0.37 | psrr |
| drift of vo over 50 ms at 70 C (mV) | 3.2 | 1.4 | 3.8 | leak |
| drift change at ten times less gmin (%) | 2.2 | 2.4 | 2.1 | leak |

The power bench also prints the shared supplies at tt: 0.35 uW on vsf (column sink current through the follower), 82 uW on bias with colload, and 0.92 uW on the row drivers. None of them is pixel power.

## What is not run

The pixel is not drawn, so no row is judged after extraction. The crossings outside CI, the comparator offset at ss_cold and ff_hot, the model, the sequencer's own bench and flow, and the planted faults are not built or not run yet, and are listed in `signoff/pending`.
