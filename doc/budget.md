# Signal budget

The integrator output vo starts at its reset level V_rst, rises by S = V_top - V_rst in a single exposure, and after a subtraction may fall as far as V_min, U = V_rst - V_min below reset. V_top and V_min are where the integrator's loop gain falls to 100, so the incremental gain error stays under 1 % between them. The subtraction is D = (C_sub/C_int)*dV_step, and the extension is E = min(S + D, S*T_int/t_step)/S with the ramp starting at t_step = T_int/2 + 0.2 us.

vref must lie in a window. Its upper edge (V_rst + V_top)/2 keeps a pixel that is not subtracted inside the range, and its lower edge 0.444*V_rst + (D + V_min)/1.8 keeps a subtracted pixel inside it at the end of the ramp. bias makes vref = (vim + vthr)/2, and vim is V_rst, so vref follows half of V_rst as both edges do.

## Room beside the trip

The comparator trips at vref plus its own trip offset. On each side the room must hold the 3-sigma mismatch offset, the kick of 1024 comparators on vref and 50 mV to spare.

| Line | Value | Run |
|---|---|---|
| own trip offset (overdrive to decide within 1 us, with the pull of the en edge) | 2 mV at tt, ss_cold and ff_hot | `comp_dff`, `own_trip_mv`, 2 mV steps, schematic |
| mismatch offset, 3 sigma | 11.9 mV (sigma 3.89 to 3.98 mV) | `comp_dff` over 30 samples at tt, ss_cold, ff_hot and four crossings, schematic |
| array kick, budget | 20 mV (0.004 to 0.044 mV measured) | `array`, schematic |
| spare | 50 mV | |
| needed on each side | 82 mV | |

### Lead on a rising ramp

The own trip offset above is static, with vo held still while the comparator decides. In the frame vo rises through vref, and the comparator's output must have settled by the strobe, so the latch is set only by a pixel that leads vref at the strobe. The model bench measures that lead on the drawn pixel in the frame's timing (`bench/model/decide.sp`, 10 mV steps): 65 mV at tt, ss_cold and ff_hot, where vo rises at about 42 mV/us. The leaf schematic needs 30 to 36 mV, so the drawn pixel's wiring roughly doubles the comparator's response time. The lead scales with the ramp rate: at the benches' T_int of 20 us it is 65 mV, at a product T_int of 1 ms about 1.3 mV.

At the benches' time scale the lead takes room above the trip only, because vo rises through it. With 65 mV in place of the static 2 mV, the need above becomes 145 mV, and the spare above falls below 50 mV at ss_cold and at ss with low passives (131 mV of room, 36 mV spare), and at ff and tt with 1.71 V and 70 C (113 and 111 mV, 18 and 16 mV spare). The frame and fwe rows are met at the three corners and the frame at every crossing on the schematic (`doc/crossings.md`), which run at that time scale. At a product T_int of 1 ms or more the static line above holds, and vthr stays at 1.24 V.

## Window at every corner and crossing

V_rst, V_top and V_min come from the `range` bench (`signoff sim bench/crossings/crossings.toml range --corner C`, schematic of ota, subnet, tswitch and bias, commit 47237d3). D is taken as 0.70 V, the schematic's C_sub/C_int being 0.999. vthr is 1.24 V.

| Case | V_rst | V_top | V_min | S | U | E | window | vref | room below, above (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.516 | 1.576 | 0.236 | 1.060 | 0.280 | 1.66 | 0.749 to 1.046 | 0.878 | 131, 166 |
| ss_cold | 0.576 | 1.505 | 0.216 | 0.930 | 0.360 | 1.75 | 0.764 to 1.040 | 0.908 | 146, 131 |
| ff_hot | 0.460 | 1.650 | 0.250 | 1.190 | 0.210 | 1.59 | 0.732 to 1.055 | 0.850 | 120, 203 |
| ff, 1.71 V, 70 C | 0.460 | 1.470 | 0.250 | 1.010 | 0.210 | 1.69 | 0.732 to 0.965 | 0.850 | 120, 113 |
| tt, 1.71 V, 70 C | 0.476 | 1.466 | 0.256 | 0.990 | 0.220 | 1.71 | 0.743 to 0.971 | 0.858 | 117, 111 |
| ss, 1.89 V, -20 C | 0.576 | 1.686 | 0.216 | 1.110 | 0.360 | 1.63 | 0.765 to 1.131 | 0.908 | 145, 221 |
| ss, low passives | 0.576 | 1.506 | 0.226 | 0.930 | 0.350 | 1.75 | 0.770 to 1.041 | 0.908 | 140, 131 |
| ff, high passives | 0.460 | 1.650 | 0.250 | 1.190 | 0.210 | 1.59 | 0.732 to 1.055 | 0.850 | 120, 203 |
| tt, -20 C | 0.560 | 1.599 | 0.210 | 1.040 | 0.350 | 1.67 | 0.754 to 1.079 | 0.900 | 148, 178 |
| tt, 70 C | 0.476 | 1.556 | 0.256 | 1.080 | 0.220 | 1.65 | 0.743 to 1.016 | 0.858 | 117, 156 |
| sf | 0.487 | 1.577 | 0.228 | 1.090 | 0.260 | 1.64 | 0.732 to 1.032 | 0.864 | 134, 167 |
| fs | 0.544 | 1.574 | 0.244 | 1.030 | 0.300 | 1.68 | 0.766 to 1.059 | 0.892 | 128, 165 |

Volts unless stated. The least room is 111 mV above the trip at tt, 1.71 V, 70 C, against the 82 mV needed, so vthr and the en lead stay where they are. The extension from this definition of the range is at least 1.59, at ff_hot, where S is largest. The `fwe` bench measures the extension on the rebuilt transfer instead and is the row.

## Chosen values

| Quantity | Value | Note |
|---|---|---|
| vthr | 1.24 V from the bench through 100 Mohm with 1 pF | vref = (vim + vthr)/2 through a unity-gain buffer |
| dV_step | 0.70 V | ramp from T_int/2 + 0.2 us to 0.9 T_int, 1 kohm driver, 53 pF of line |
| ib_ota | 140 nA into the bias master | the source's 100 Mohm shunt adds about 10 nA |
| ib_cmp | 100 nA | comparator pair about 21 nA through the frame |
| ib_col | 1 uA | follower sink in colload, copied four times (4 uA) |
| bench timing | 10 MHz clock, T_int = 20 us, 36 us frame (T_int = 48 us, 62.5 us frame for the ripple bench) | readout signal 3 us after sel, clamp 0.5 us, reference 1 us later |
