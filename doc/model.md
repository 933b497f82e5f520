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

Model against the extracted pixel, from the model bench at commit 83fc3c5 (the design of 678058c): `make model` at tt, and `signoff sim signoff/okestarpixel.toml model --corner C --out build/sim_model_C` at ss_cold and ff_hot. The loop and schematic trip runs use the leaf schematics, every other run the pixel extracted from `layout/pixel.tcl`. The leads over vref come from sweeps in 10 mV (drawn pixel) and 6 mV (leaves) steps.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model against the extracted pixel, worst of six points (% of 0.75 V) | 0.388 | 0.498 | 0.678 |
| dynamic range with subtraction (dB) | 64.43 | 65.00 | 63.81 |
| C_int at the middle of the gain ramp (fF) | 52.92 | 60.85 | 45.77 |
| voltage coefficient of C_int (%/V) | -0.48 | -0.64 | -0.78 |
| C_sub/C_int | 0.9962 | 0.9967 | 0.9957 |
| V_rel (V) | 0.528 | 0.584 | 0.478 |
| tau_r (ns) | 216 | 194 | 231 |
| V_tail (mV) | -2.75 | -1.65 | -5.12 |
| tau_c (ns) | 18.3 | 19.8 | 15.0 |
| V_min, loop gain 100 (V) | 0.236 | 0.215 | 0.260 |
| V_top, loop gain 100 (V) | 1.575 | 1.495 | 1.640 |
| vref (V) | 0.875 | 0.904 | 0.849 |
| lead over vref that sets the latch, drawn pixel (mV) | 65 | 65 | 65 |
| the same, leaf schematics (mV) | 33 | 33 | 33 |
| temporal noise referred to vo, estimate (mV rms) | 1.099 | 0.955 | 1.197 |
| held-sample drift at the dark level, 70 C (mV/s) | 1.22 | -1.66 | 10.43 |
| held-sample drift 50 mV under V_top, 70 C (mV/s) | -4.96 | -5.40 | -5.42 |
| trip photocurrent (nA) | 2.236 | 2.391 | 2.049 |
| single-exposure full well (nA) | 3.098 | 3.162 | 2.747 |
| extended full well (nA) | 4.964 | 5.307 | 4.357 |
| full-well extension, model | 1.602 | 1.678 | 1.586 |

The extracted pixel's rebuilt value less the model's, at each frame's photocurrent. Both bits agree at every point.

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| dim, 0.02 of the trip | 0.045 nA, +0.03 mV | 0.048 nA, -0.01 mV | 0.041 nA, -0.27 mV |
| 0.5 of the trip | 1.118 nA, +0.48 mV | 1.196 nA, +1.15 mV | 1.025 nA, -0.47 mV |
| 0.85 of the trip | 1.901 nA, +1.20 mV | 2.033 nA, +1.32 mV | 1.742 nA, +1.98 mV |
| 1.15 of the trip | 2.571 nA, +2.20 mV | 2.750 nA, +2.59 mV | 2.357 nA, +3.09 mV |
| midway | 3.755 nA, +1.95 mV | 4.015 nA, +2.62 mV | 3.346 nA, +3.09 mV |
| extended full well | 4.939 nA, +2.91 mV | 5.281 nA, +3.73 mV | 4.335 nA, +5.08 mV |

The largest gaps are at the top of the sweep, where the model's loop gain, which comes from the leaf schematics, turns over a little earlier than the extracted pixel, by 5.1 mV at ff_hot at the extended full well. The dim point now agrees within 0.3 mV. The listed miss in `tests/test_model.py` keeps the recorded runs of 71f10dc, in which the clamp settling fitted from 4 nA and 0.4 nA ramps read 1.7 mV more signal than the 40 pA frame at tt.

The planted fault `tests/faults/subtract_switch_on_step.patch` ties the source of the b_n switch of the subtraction network to the step line, in the schematic and the drawn pixel. Every pixel whose bit is 0 then loses C_sub*dV_step as well, and on a patched copy the bench read 93.0 % at tt (`signoff sim signoff/okestarpixel.toml model --corner tt` after `make views`). Its `[[fault]]` entry reruns the row at every corner.

`make model` runs the bench at tt and draws the transfer with its kink at the threshold (`doc/model_transfer.png`) and the rebuilt error over four decades of photocurrent (`doc/model_error.png`) from the model, with the extracted pixel's six points. The title of each plot names the commit whose bench made the parameters.

![transfer](model_transfer.png)

![rebuilt error](model_error.png)
