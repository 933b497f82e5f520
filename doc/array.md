# Comparators on the shared vref

Every pixel of a column compares its vo against the one vref line at the same instant, so the line carries the charge of 1024 comparators whenever they change state. The comparator and the bias block are built so that enabling a column moves no charge onto vref, and whatever does reach the line is restored by a buffer.

## Comparator

The comparator (`xschem/comp.sch`) is a five-transistor pair with a pfet mirror, followed by a current-starved output gate. The tail (about 21 nA from vbn) runs through the whole frame and en never switches the pair. en only opens the output gate, and while en is low d is held low. The pair therefore enters the compare phase in the state it already had, and the en edge reaches neither vref nor the pair.

vref drives the mirror's diode side. Its transistor then stays saturated in weak inversion whether vo lies above or below vref, and its gate charge changes little when vo crosses. vo drives the output side. Above vref that transistor is fully on and loads vo with about 10 fF more for the rest of the ramp, which sets the size of the pair (W=1.5, L=1) against the compare-shift row.

| Port | Direction | Description |
|---|---|---|
| vo | in | integrator output |
| vref | in | shared threshold line |
| vbn | in | comparator bias line, 100 nA a unit |
| en | in | row line, opens the output gate |
| d | out | decision, held low while en is low |
| vdd, vss | supply | |

The pair draws about 21 nA from the pixel's vdd through the whole frame (38 nW). The output gate draws current only while x passes mid-rail with en high, capped at one vbn unit.

## vref buffer

vref is the midpoint of two equal poly resistors between vim and the vthr buffer, so it follows half of the reset level. A unity-gain follower (MF1 to MF5 in `xschem/bias.sch`) drives the line from that midpoint: an nfet pair (W=40, L=2) near weak inversion with a pfet mirror, and a tail of about 12 uA from 120 vbn units. Its output node is the dominant pole. The column loads it with 2 pF of wire, 1024 comparator inputs and about 14 pF of the drawn pixels' wiring, and CF1 adds about 2 pF of its own. On the schematic column, without that wiring, 12 uA and no capacitor of its own read 54 deg with a bright column, where every comparator's vo transistor is on. The bias block draws 115.3 uA at tt in the stability bench.

A wider pair is slower here. The gate of MF1 sits on the divider's midpoint, a source of about 180 kohm that does not hold it at the crossover, so a wider pair at the same tail gives a lower crossover and less margin.

## Benches

The array bench (`bench/array.sp`, row array_kick) loads the bias block's vref with 2 pF and the whole column. The 1023 other comparators are 31 copies of a comparator whose devices have 33 times the W, fingers and junction areas, which `scripts/scale_comp.py` writes from the comparator's netlist into `build/comp_x33.spice`. en rises 1 us before the strobe, once with the others dark (vo at 0.4 V) and once with them bright (vo at 1.4 V). A lone comparator sits 20 mV from vref on the side that the others do not take, and must decide right (row array_decision). `vref_kick_mv` is the worse of the two moves of vref from just before en to the strobe.

The stability bench opens the buffer's loop at the gate of MF2, like every other loop of bias, with the column dark, bright and in reset on the line (one extracted pixel and 1023 times its current).

`make array-trip` sweeps the lone comparator's vo in 1 mV steps from 8 mV below to 12 mV above idle vref in the loaded column and prints the smallest overdrive that decides 1 at the strobe. `make array-full` runs the same deck with 1023 repeated comparator instances under the kit's plain models and prints it beside the scaled run.

## Results

The vref buffer's figures are from commit 1cfa313, each run by `signoff sim signoff/okestarpixel.toml BENCH --corner CORNER`. The array bench's vref figures come from the 31 scaled schematic comparators and the schematic bias block, which leave out each drawn pixel's vref wiring. The stability bench's column is the extracted pixel, with bias and the leaves as schematics.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| vref at the strobe against idle, worse case (array) | 0.008 mV | 0.001 mV | 0.043 mV | 20 mV |
| lone comparator's decisions (array) | right | right | right | right |
| vref buffer phase margin, least of a dark, a reset and a bright column (stab) | 70.2 deg | 67.2 deg | 73.3 deg | 60 deg |
| vref buffer time constant from its slowest crossover (stab) | 0.150 us | 0.128 us | 0.176 us | 0.2 us |

The comparator's figures are from the schematic netlists at commit c4d6532 (comp_dff with `--samples 30` for the offset and `--samples 0` for the rest). The offset run at ff_hot was repeated at 1cfa313 and read 3.97 mV.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| compare shift (kick) | 0.36 mV | 0.24 mV | 0.68 mV | 1 mV |
| trip offset sigma over 30 samples (comp_dff) | 3.89 mV | 3.94 mV | 3.97 mV | 10 mV |
| nominal static trip offset (comp_dff) | -0.25 mV | -0.26 mV | -0.39 mV | |
| own trip offset, either side, 2 mV steps (comp_dff) | 2 mV | 2 mV | 2 mV | |
| 20 mV step decided after, up and down (comp_dff) | 579, 421 ns | 583, 358 ns | 565, 485 ns | 1 us |
| comparator power over the bench frame (comp_dff) | 45 nW | 40 nW | 56 nW | |

The own trip offset is the overdrive that decides at the strobe 1 us after en, including the pull of the en edge, read from a staircase of vo in 2 mV steps. It enters the room on each side of vref in the signal budget with the 3-sigma mismatch offset (about 12 mV) and the array kick.

At tt the pixel's own power was 0.294 uW (power) and the whole pixel with its sequencer rebuilt its bright frame within 0.099 % of the line through its dark and dim frames (frame), both from the schematic.

`make array-trip` at tt found the lone comparator deciding 1 at the idle vref and 0 at 1 mV below it, with dark and with bright neighbours alike (schematic, scaled column).

`make array-full` runs the column as 1023 repeated comparator instances under the kit's plain ngspice models (libs.tech/ngspice) at tt, one thread, then the 31 scaled copies under the same models, then the array bench as CI runs it under signoff's models. With the kit's combined models the repeated deck grew past 9 GB within a minute and was stopped, which is why the plain models stand in. The run of commit 4db35b7 (schematic of comp, bias and colload) took 40 minutes and 0.56 GB for the repeated instances and 41 s for the scaled copies:

| Case | 1023 repeated instances, plain models | 31 scaled copies, plain models | 31 scaled copies, signoff's models |
|---|---|---|---|
| vref at the strobe against idle, dark neighbours | -6.559 mV | -6.559 mV | -0.006 mV |
| vref at the strobe against idle, bright neighbours | -0.012 mV | -0.012 mV | -0.009 mV |
| lone comparator's decisions | right | right | right |

Under one model set the scaled copies give the kick of the repeated instances to 0.1 uV, so the scaling is exact. The two model sets disagree by 6.55 mV for dark neighbours, whose comparators hold vo about 0.5 V below vref. The cause of that difference was not traced. Both readings lie inside the 20 mV of the row, which CI judges under signoff's models.

For comparison, the previous comparator (pair switched off while en is low) in the same array bench with the vref buffer read 443 mV at tt with bright neighbours.
