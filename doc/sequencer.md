# Sequencer

The sequencer (`rtl/sequencer.sv`) drives the row lines of a column and starts the step-line driver. It counts each frame in clock cycles: the pixels are held in reset, integrate for T_int with the compare and the subtraction in between, and are then read one row after another. Every line leaves a flip-flop. The timings are held in ten registers, written through a synchronous interface, whose reset values are module parameters, so that each build of the sequencer plays its own bench's frame from reset.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | clock, 10 MHz in the benches |
| rst_n | in | 1 | asynchronous reset, active low, released in step with clk |
| write | in | 1 | write strobe |
| address | in | 4 | register address |
| data | in | 20 | write data, of which the 8-bit registers take the low bits |
| rst, clr, cds, sh, en, strobe, step, rcl | out | 1 | row lines |
| ramp | out | 1 | high while the step-line driver may rise |
| sel | out | ROWS (2) | row select |

## Registers

| Address | Name | Width | Reset value | Meaning, in clock cycles |
|---|---|---|---|---|
| 0 | frame | 20 | FRAME (360) | frame period |
| 1 | integrate | 20 | INTEGRATE (200) | T_int, from the release of rst to the fall of sh |
| 2 | compare | 20 | INTEGRATE/2 (100) | from the release to the rise of strobe |
| 3 | lead | 8 | 10 | en lead, the rise of en ahead of strobe |
| 4 | ramp_start | 20 | compare + 2 (102) | from the release to the rise of step and ramp |
| 5 | ramp_end | 20 | INTEGRATE + 4 (204) | from the release to the fall of ramp |
| 6 | settle | 8 | 30 | signal settle, from the rise of sel to the rise of rcl |
| 7 | clamp | 8 | 5 | clamp width, the length of rcl |
| 8 | reference | 8 | 10 | reference settle, from the fall of rcl to the fall of sel |
| 9 | gap | 8 | 2 | row gap, from the fall of sel to the next row's rise |

Addresses 10 to 15 are ignored. The values in parentheses are those of the frame build. Three builds are made, one for each recorded frame in the Makefile:

| Build | FRAME | INTEGRATE | Benches |
|---|---|---|---|
| frame | 360 | 200 | frame (co-simulated), fwe, kick, power, step |
| psrr | 625 | 480 | psrr |
| swing | 1100 | 900 | swing |

## Frame

Cycles t are counted from the start of the frame. With slot = settle + clamp + reference + gap, the release of rst comes at R = frame - integrate - (6 + ROWS*slot), so that the readout ends with the frame, and integration ends at E = R + integrate. Each interval below includes its first cycle and excludes its last.

| Phase | Lines |
|---|---|
| reset | rst, clr, cds and sh high from t = 0 |
| integrate | rst and clr low from R, cds low from R + 5 |
| compare | en high from R + compare - lead to R + compare + 3, strobe high from R + compare to R + compare + 2 |
| subtract | step high from R + ramp_start to E + 4, ramp high from R + ramp_start to R + ramp_end |
| end | sh low from E, rst high again from E + 2 |
| readout | row r from E + 6 + r*slot: sel high for settle + clamp + reference cycles, rcl high from settle to settle + clamp within them |

A line changes on the rising edge of clk that starts its cycle.

The bench's step-line driver (`bench/common/drivers.inc`) rises at dV_step/tramp while step and ramp are both high, stops at dV_step, holds its level while step stays high and falls with step. The reset value of ramp_end lets ramp fall with step, so the driver's own limit ends the ramp after tramp in every bench, as before the ramp line existed. A shorter ramp_end stops the ramp earlier at a lower level.

A setting is legal when:

- R is at least 4;
- compare - lead is at least 5, so that en rises after cds has fallen;
- compare + 3 is at most integrate;
- compare < ramp_start < ramp_end <= integrate + 4;
- clamp is at least 1.

The logic does not check a setting. Outside these ranges the lines are not defined, but the frame counter still returns to zero at the frame period, so the sequencer never locks up.

## Interface timing

write, address and data are sampled on the rising edge of clk. A write goes to a holding register. The settings of the running frame are copied from the holding registers on the edge that starts the frame's first cycle, so a frame always runs with one consistent setting and a write takes effect at the start of the next frame. A write sampled on that same edge waits for the frame after. All registers of a new setting should be written within one frame to avoid a frame that mixes two settings.

The derived times (release, slot ends) are registered and settle three cycles after the settings change, which the minimum reset phase of four cycles covers.

rst_n low restores the reset values in the holding registers and in the running settings at once, and puts the lines in their reset phase. Its release must be synchronous to clk, because the flow times it as a data input.

## Verification

Every run below was made on commit 6a5ac16.

`bench/seq/sequencer_tb.sv` runs three sequencers with the reset values of the three builds. Each one has a reference model beside it that computes every line from the register values through the phase table above, and every line is compared on every cycle. The same stimulus drives all three: the reset values, the psrr and swing frames written in the middle of a frame, a frame of 120 cycles and the shortest legal frame (20 cycles), extremes of every register (a lead of 255, readout registers at 255, a reset phase of 4 cycles, a ramp of one cycle), writes on the last two edges of a frame, an unused address, a value wider than an 8-bit register, 40 random legal settings from a fixed seed, a reset in the middle of a frame, and the longest frame (2^20 - 1 cycles).

`bench/seq/sequencer_reset_tb.sv` asserts the reset before any clock edge and with the interface inputs unknown, runs three frames, writes a register and resets again in the middle of a frame. It fails on any x or z on any line.

`scripts/seq_bench.py` compiles and runs both in Icarus and prints `failures = N`, the sum of both. A missing tool, a failed compile, a run stopped by `$fatal` or a log without its summary line stops it with a non-zero exit and no figure.

| Run | Result | Wall time |
|---|---|---|
| `signoff sim signoff/okestarpixel.toml seq --out build/sim_seq` | failures = 0 | 73 s |
| the same in a scratch copy with `tests/faults/readout_clamp_short.patch` applied | failures = 734, row sequencer_bench missed | 76 s |

The recorded edges (`build/lines_*.events`) of the three builds were compared with those of the sequencer before the registers were added: they differ only by the ramp line, whose edges equal those of step. With the ramp line in place, `signoff sim signoff/okestarpixel.toml kick --corner tt` reads shift_mv = 0.217 mV (8 s) and `signoff sim signoff/okestarpixel.toml frame --corner tt` reads rebuild_err_pct = 0.280222 % (12 min). These are the figures of the sequencer without registers: the kick bench read 0.217 mV on commit 02d5346, and the README gives 0.28022 % for the frame at tt. No other bench and no other corner was rerun.

## Flow

`flow/seqflow.sh` runs the stock OpenROAD flow in `$FLOW_HOME` (platform sky130hd, `flow/config.mk`) from synthesis with Yosys's read_slang through detailed routing and the flow's final report. It works in `$SIGNOFF_DIR/flow`, or `build/seqflow/flow` outside signoff, with an empty home of its own and two threads.

The clock period is 10 ns, ten times the benches' clock (`flow/constraint.sdc`). Inputs arrive and outputs are required 2 ns after the clock edge, the clock has 0.1 ns of uncertainty, and every cell and net delay is derated by 5 % (0.95 early, 1.05 late). The flow repairs timing at its slow corner (ss_100C_1v60) and its fast corner (ff_n40C_1v95) with a hold margin of 0.1 ns. The kit's half and full adder cells are not used (see `doc/design_notes.md`). `flow/report.tcl` then times the routed design at both corners with the parasitics that the flow extracted, which are one nominal set for both, and `scripts/seqflow_figures.py` prints the worst setup and hold slack over both corners and the violations that the detailed router left. That count must agree with the router's DRC report, and a missing report or an unreadable number stops it with a non-zero exit.

The figures below come from `signoff sim signoff/okestarpixel.toml seqflow --out build/sim_seqflow` on commit 6a5ac16, run with HOME unset, which took 3 min 36 s on two threads.

| Corner | Worst setup slack | Worst hold slack |
|---|---|---|
| slow, ss_100C_1v60 | 0.7546 ns | 0.6206 ns |
| fast, ff_n40C_1v95 | 6.8487 ns | 0.1691 ns |

| Figure | Value |
|---|---|
| setup_slack_ns, the worse corner | 0.7546 (into slot_length, at the slow corner) |
| hold_slack_ns, the worse corner | 0.1691 (busy to release_point, at the fast corner) |
| route_violations | 0 |
| flip-flops | 469 |
| instances, with taps and fillers | 2698 |
| cell area | 25179 um2 in a die of 56499 um2 |
