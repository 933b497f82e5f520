# Pixel model

The model in `model/pixel.py` describes one pixel through one frame: the charge that the integrator collects on vi, the level of vo that this charge sets, the comparator's decision at the strobe, the subtraction, the level of vo when the clamp opens, and the rebuilt signal. It adds the readout's temporal noise and the drift of a held sample. Every parameter is fitted by the model bench (`scripts/model_bench.py`, bench `model` of `signoff/okestarpixel.toml`) from block runs that it makes at the same corner, and the bench then compares the model with whole-pixel frames of the extracted pixel at six photocurrents. Nothing is carried over from an earlier run.

## Equations

The charge on vi against the level of vo is

    dQ = C_int * (1 + a*(v_o - v_c)) * (1 + 1/T(v_o)) * dv_o

where a is the voltage coefficient of C_int about the level v_c and T(v_o) is the loop gain of the integrate loop. Q(v) is its integral. Outside the range the loop gain falls towards 0, so the same charge moves vo less and less, which is how the model saturates.

With a photocurrent I released at t_rel, vo at time t is

    v_o(t) = Q^-1( Q(V_rel) + I*(t - t_rel) - b*C_sub*dV_step ) - tau_r * I/C_eff

where C_eff = dQ/dv_o at V_rel and tau_r is the lag of vo behind its settled ramp. The subtraction term applies after the step, which ends before the sample is taken. The bit is

    b = 1 when v_o(t_strobe) > V_trip

The clamp opens 0.5 us after the release, while vo still settles from it, so the level that the clamp catches is

    v_clamp = v_o(t_clamp) + V_tail - tau_c * I/C_eff

and the rebuilt signal, in volts at vo, is

    V = v_o(t_end) - v_clamp + b * r * dV_step

with r = C_sub/C_int as the ratio run measures it. The transistors' frames are rebuilt by the same formula with the same r. The line that the errors are taken against runs through the model's points at 0.1 and 0.3 of the trip current. The single-exposure and extended full wells are the largest photocurrents whose rebuilt value stays within 1 % of 0.75 V of that line, the first with b held at 0.

The noise of the double-sampled column value (an estimate from `.noise` and sampled kT/C) adds two reads of the follower, two clamps, one hold sample and the two ends of the integration,

    sigma_col^2 = 2*(sigma_read^2 + (g*sigma_clamp)^2) + (g*k)^2 * (sigma_hold^2 + 2*sigma_int^2)

and is referred to vo through the readout gain g*k. The dynamic range with subtraction is 20*log10(V(I_ext)/sigma_vo) for the extended full well I_ext. A held sample drifts at a rate that is linear in its level, through the rates measured at a dark and a bright level.

## Parameters

| Parameter | Symbol | Run | What is simulated |
|---|---|---|---|
| C_int and its voltage coefficient | C_int, a, v_c | gain (`bench/model/gain.sp`) | drawn pixel integrating 4 nA, vo every 0.5 us from 4 to 16 us; each step gives I*dt over the integral of (1 + 1/T), steps where T is under 300 are left out, and a line through the rest gives C_int at its middle and a |
| release level and lag | V_rel, tau_r | gain | the settled ramps of a 4 nA and a 0.4 nA pixel taken back to the release; the level they meet at no slope and its fall per V/s |
| clamp settling | V_tail, tau_c | gain | vo 100 ns before the clamp opens against the settled ramp, for both pixels |
| loop gain | T(v_o) | loop (`bench/model/loop.sp`) | the range bench's integrate loop on the ota, subnet and tswitch leaves, broken at the ota gate, at 91 output levels, 10 Hz |
| C_sub/C_int | r, C_sub | trip (`bench/model/trip.sp`) | the ratio pixel of `bench/common/ratio.inc` with mismatch off, b set, 0.7 V on its step line; C_sub is the charge that the move of vo takes in Q(v) |
| comparator trip | V_trip | decide (`bench/model/decide.sp`) | 11 drawn pixels in the frame's sequence, each with the photocurrent that the model puts 50 mV over vref at the strobe, each against a vref line of its own 10 mV lower than the last; V_trip is vref plus the offset midway between the last latch left at 0 and the first set |
| schematic trip (printed only) | | trip | 31 comparator and flip-flop leaves on pixel-like ramps to vref - 30 mV to vref + 150 mV in 6 mV steps |
| noise | sigma_int, sigma_read, sigma_clamp, sigma_hold, k, g | noise (`bench/noise.sp`, unchanged) | `.noise` of the integrate and readout phases and the sampled kT/C, an estimate |
| hold leakage | rates at two levels | leak (`bench/model/leak.sp`) | held samples dark and 50 mV under V_top, and integrating pixels, 4 ms with no clock at 70 C |
| frame timing and dV_step | t_rel, t_clamp, t_strobe, t_end | frames | measured on the recorded sequencer lines in the frames run |

The leakage is taken at 70 C with the corner's process and supply, because the drift matters at the hot end and the leak run's operating point fails at -20 C with gmin at 1e-17. It enters the model as the drift of a held sample and is printed, but moves neither figure.

## Bench

The command runs in three steps, each with at most three single-threaded ngspice processes in its own folder under `$SIGNOFF_DIR`, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`:

1. gain, loop and trip.
2. decide, placed from the fitted integrator, with noise and leak.
3. frames, six drawn pixels through one frame of `build/lines_frame.inc` with the project's drivers, sharing one bias, at 0.02, 0.5, 0.85 and 1.15 of the model's trip current, midway to the extended full well, and at the extended full well.

vo is read 100 ns before the clamp opens and 100 ns before the sample switch opens, because each switch kicks vo as it opens. `match_pct` is the largest gap between the model's and the transistors' rebuilt values over the six points, in % of 0.75 V, and a bit that the two decide differently counts 100 %. `dr_db` is the model's dynamic range with subtraction. A missing or non-finite value, a failed run or a decision sweep that does not flip once is an error. The bench also prints its parameters, each point's photocurrent, the model's and the pixel's rebuilt values and both bits (model bit times 10 plus the pixel's).

## Results

Model against the extracted pixel, from the model bench at commit 6f320bc: `make model` at tt, and `signoff sim signoff/okestarpixel.toml model --corner C --out build/sim_model_C` at ss_cold and ff_hot. The loop and schematic trip runs use the leaf schematics, every other run the pixel extracted from `layout/pixel.tcl`. The command took 89, 79 and 84 s of wall time at tt, ss_cold and ff_hot. The leads over vref come from sweeps in 10 mV (drawn pixel) and 6 mV (leaves) steps.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model against the extracted pixel, worst of six points (% of 0.75 V) | 0.314 | 0.431 | 0.747 |
| dynamic range with subtraction (dB) | 63.78 | 64.89 | 62.81 |
| C_int at the middle of the gain ramp (fF) | 52.95 | 60.88 | 45.80 |
| voltage coefficient of C_int (%/V) | -0.70 | -0.86 | -1.00 |
| C_sub/C_int | 0.9962 | 0.9967 | 0.9957 |
| V_rel (V) | 0.529 | 0.585 | 0.479 |
| tau_r (ns) | 211 | 189 | 224 |
| V_tail (mV) | -2.52 | -1.44 | -4.85 |
| tau_c (ns) | 22.3 | 23.0 | 20.0 |
| V_min, loop gain 100 (V) | 0.236 | 0.216 | 0.260 |
| V_top, loop gain 100 (V) | 1.576 | 1.495 | 1.640 |
| vref (V) | 0.876 | 0.904 | 0.849 |
| lead over vref that sets the latch, drawn pixel (mV) | 65 | 65 | 65 |
| the same, leaf schematics (mV) | 33 | 33 | 33 |
| temporal noise referred to vo, estimate (mV rms) | 1.186 | 0.969 | 1.341 |
| held-sample drift at the dark level, 70 C (mV/s) | 1.17 | -1.66 | 10.34 |
| held-sample drift 50 mV under V_top, 70 C (mV/s) | -5.41 | -5.40 | -5.42 |
| trip photocurrent (nA) | 2.234 | 2.390 | 2.047 |
| single-exposure full well (nA) | 3.109 | 3.171 | 2.750 |
| extended full well (nA) | 4.980 | 5.321 | 4.363 |
| full-well extension, model | 1.602 | 1.678 | 1.586 |

The extracted pixel's rebuilt value less the model's, at each frame's photocurrent. Both bits agree at every point.

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| dim, 0.02 of the trip | 0.045 nA, -1.66 mV | 0.048 nA, -1.42 mV | 0.041 nA, -2.23 mV |
| 0.5 of the trip | 1.117 nA, -0.79 mV | 1.195 nA, +0.07 mV | 1.024 nA, -1.92 mV |
| 0.85 of the trip | 1.899 nA, +0.03 mV | 2.032 nA, +0.30 mV | 1.740 nA, +0.67 mV |
| 1.15 of the trip | 2.570 nA, +1.26 mV | 2.749 nA, +1.83 mV | 2.355 nA, +1.94 mV |
| midway | 3.762 nA, +1.23 mV | 4.021 nA, +2.07 mV | 3.348 nA, +2.19 mV |
| extended full well | 4.955 nA, +2.36 mV | 5.294 nA, +3.23 mV | 4.341 nA, +5.60 mV |

The largest gaps are at the ends of the sweep. At the dim point the model's clamp settling, fitted from 4 nA and 0.4 nA ramps, reads 1.4 to 2.2 mV more signal than the 40 pA frame (a listed miss in `tests/test_model.py`). At the extended full well the model's loop gain, which comes from the leaf schematics, turns over a little earlier than the extracted pixel, by 5.6 mV at ff_hot.

The planted fault `tests/faults/subtract_switch_on_step.patch` ties the source of the b_n switch of the subtraction network to the step line, in the schematic and the drawn pixel. Every pixel whose bit is 0 then loses C_sub*dV_step as well, and on a patched copy the bench read 93.0 % at tt (`signoff sim signoff/okestarpixel.toml model --corner tt` after `make views`). Its `[[fault]]` entry reruns the row at every corner.

`make model` runs the bench at tt and draws the transfer with its kink at the threshold (`doc/model_transfer.png`) and the rebuilt error over four decades of photocurrent (`doc/model_error.png`) from the model, with the extracted pixel's six points. The title of each plot names the commit whose bench made the parameters.

![transfer](model_transfer.png)

![rebuilt error](model_error.png)
