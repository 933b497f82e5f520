# Crossings

Each block's shortest bench and the whole frame were run once at nine crossings of the specification's ranges, outside CI, by `make crossings` (`bench/crossings/crossings.toml`, which adds the crossings to the corners of `signoff/okestarpixel.toml`). Every run is on the schematic (`--schematic`): the leaves, bias and colload as netlisted by xschem and the pixel as `spice/pixel.spice` above them. Every bench was run at commit 83fc3c5, whose bias block has the vbp and vcp masters and the eight capacitors on vclamp, and the drawn pixel was not run at the crossings. The frame bench then still read vo at the crossings of cds and sh (the read moved 100 ns ahead in 800bc4a), so its three figures are those of the earlier read. The comparator's offset is taken over 30 mismatch samples, every other figure from one nominal run. The readout's discharge nfet, colload's sink and pull-ups and the drawn pixel's column-line order changed after these runs; the readout bench was not run again at the crossings, and the frame bench was rerun at the three supply and temperature crossings alone (below).

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff, 1.71 V, 70 C | ff | 1.71 V | 70 C | low |
| tt, 1.71 V, 70 C | tt | 1.71 V | 70 C | typical |
| ss, 1.89 V, -20 C | ss | 1.89 V | -20 C | high |
| ss, low passives | ss | 1.71 V | -20 C | low |
| ff, high passives | ff | 1.89 V | 70 C | high |
| tt, -20 C | tt | 1.80 V | -20 C | typical |
| tt, 70 C | tt | 1.80 V | 70 C | typical |
| sf | sf | 1.80 V | 27 C | typical |
| fs | fs | 1.80 V | 27 C | typical |

## Results

| Crossing | range: V_top, V_min (V) | stab: least margin (deg), vref time constant (us) | kick: shift (mV) | comp_dff: offset sigma (mV) | readout: linearity (%), reference spread (mV) | frame: rebuild error, forced pair gap, later row (%) |
|---|---|---|---|---|---|---|
| ff, 1.71 V, 70 C | 1.469, 0.249 | 65.0, 0.148 | 0.345 | 3.98 | 0.36, 0.02 | 1.01, 0.67, 0.006 |
| tt, 1.71 V, 70 C | 1.466, 0.256 | 68.8, 0.140 | 0.224 | 3.95 | 0.36, 0.00 | 0.04, 0.95, 0.006 |
| ss, 1.89 V, -20 C | 1.686, 0.216 | 65.7, 0.105 | 0.009 | 3.95 | 0.45, 0.01 | 0.26, 0.76, 0.004 |
| ss, low passives | 1.505, 0.225 | 65.2, 0.096 | 0.079 | 3.94 | 0.26, 2.64 | 0.38, 1.50, 0.007 |
| ff, high passives | 1.650, 0.250 | 72.1, 0.164 | 0.137 | 3.97 | 0.40, 0.03 | 1.12, -0.39, 0.014 |
| tt, -20 C | 1.599, 0.209 | 67.9, 0.110 | 0.124 | 3.94 | 0.43, 0.00 | 0.67, 0.77, 0.009 |
| tt, 70 C | 1.556, 0.256 | 68.6, 0.139 | 0.173 | 3.94 | 0.38, 0.00 | 0.27, 0.87, 0.009 |
| sf | 1.577, 0.227 | 69.4, 0.140 | 0.165 | 3.93 | 0.38, 0.02 | 0.09, 0.78, 0.008 |
| fs | 1.574, 0.244 | 66.8, 0.115 | 0.125 | 3.94 | 0.42, 0.00 | 0.73, 0.46, 0.009 |

Every figure that a row of `signoff/okestarpixel.toml` judges meets that row's limit at every crossing: stability at least 60 deg, vref time constant at most 0.2 us, compare shift at most 1 mV, offset sigma at most 10 mV, rebuild error at most 2 %, forced pair within 2 %, later row at most 0.5 %. Every bit was right in every frame.

The stab column predates the drawn pixel on the stability bench's lines and the vim and vref buffers of 6d41adc and 1cfa313. At 1cfa313 the stability bench was rerun at all nine crossings with the extracted pixel (`signoff sim bench/crossings/crossings.toml stab --corner CROSSING`, without `--schematic`), and every figure meets its row:

| Crossing | stab: least margin (deg), vref time constant (us) |
|---|---|
| ff, 1.71 V, 70 C | 61.5, 0.178 |
| tt, 1.71 V, 70 C | 65.7, 0.167 |
| ss, 1.89 V, -20 C | 67.2, 0.126 |
| ss, low passives | 67.8, 0.121 |
| ff, high passives | 67.8, 0.185 |
| tt, -20 C | 68.8, 0.134 |
| tt, 70 C | 65.4, 0.166 |
| sf | 66.2, 0.165 |
| fs | 65.0, 0.139 |

At f8fddc2 the frame bench was rerun at the three supply and temperature crossings with the extracted pixel and the other 1023 pixels' load on col and colbit (`signoff sim bench/crossings/crossings.toml frame --corner CROSSING`, without `--schematic`). Every figure meets its row and every bit was right:

| Crossing | frame: rebuild error, forced pair gap, later row (%) |
|---|---|
| ff, 1.71 V, 70 C | 0.585, 0.566, 0.064 |
| tt, 1.71 V, 70 C | 0.326, 0.074, 0.086 |
| ss, 1.89 V, -20 C | 0.361, -0.379, 0.010 |

The frame was not rerun at the six process, passive and temperature crossings with the column's load, and the other benches were not rerun at the crossings with the drawn column on the bias lines.

## Failures met at the crossings, and their fixes

An earlier run of the same target, before the fixes below, found two loops short of 60 deg. Both are mended and their cases are covered by the stability row at the three corners.

| Crossing | Loop | Margin then | Cause | Fix | Margin now |
|---|---|---|---|---|---|
| ff and tt, 1.71 V, 70 C | vclamp, clamps on | 57 and 60 deg | the zero resistor of the clamp amplifier left too little phase at low supply | zero resistor twice as long (L=30) | 66 and 70 deg at ff0425f; 65.0 and 68.8 deg as the bench's least margin at 83fc3c5 |
| ss, low passives | vthr buffer | 42 deg | the long divider resistors on vt load the buffer's output more at the low resistor corner | output stage at twice the current (about 8 uA) | 80 deg |

The readout's reference spread of 2.6 mV at ss with low passives comes from the same narrow clamp devices that are discussed for the threshold step at ss_cold (`doc/design_notes.md`, readout clamp at ss_cold). That row is met in CI.
