# Signal budget

The integrator output vo starts at its reset level V_rst, rises to V_top for a single exposure, and after a subtraction may fall to V_min. S = V_top - V_rst is the single-exposure swing, U = V_rst - V_min the room below reset, D = (C_sub/C_int)*dV_step the subtraction, and E = min(S + D, S*T_int/t_step)/S the extension, with t_step = T_int/2 + 0.2 us the start of the ramp. vref must lie in a window whose lower edge keeps a subtracted pixel linear at the end of the ramp, 0.444*V_rst + (D + V_min)/1.8, and whose upper edge keeps an unsubtracted pixel linear, (V_rst + V_top)/2.

## Measured values

All values are from the schematic, from the `.ci/run` of commit 9825561 in a fresh clone and from `signoff sim ... swing --corner tt` and `--corner ff_hot` on the same netlists. V_rst is the operating point of the stab bench. S and U are the swing bench's 1 % spans, judged from 1 us after reset release with the comparator idle, so V_top is the ramp start plus S and V_min is V_rst - U (the falling ramp starts within 20 mV of V_rst). C_sub/C_int is the subtraction network's own run in the frame bench and reads 1.000 at every corner, and dV_step is the applied step at the pixel.

| Corner | V_rst | V_top | V_min | S | U | D | E | vref window | vref | room below, above |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.516 | 1.692 | 0.144 | 1.149 | 0.372 | 0.700 | 1.61 | 0.698 to 1.104 | 0.878 | 180, 226 mV |
| ss_cold | 0.576 | 1.613 | 0.123 | 1.016 | 0.453 | 0.700 | 1.69 | 0.713 to 1.094 | 0.908 | 195, 186 mV |
| ff_hot | 0.460 | 1.771 | 0.164 | 1.277 | 0.296 | 0.700 | 1.55 | 0.684 to 1.116 | 0.850 | 166, 266 mV |

Volts unless stated. The extension measured by the fwe bench on a discrete sweep is 1.60, 1.65 and 1.53 at tt, ss_cold and ff_hot.

## Chosen values

| Quantity | Value | Note |
|---|---|---|
| vthr | 1.24 V from the bench through 100 Mohm with 1 pF | vref = (vim + vthr)/2 |
| dV_step | 0.70 V | ramp from T_int/2 + 0.2 us to 0.9 T_int, 1 kohm driver, 5 pF line |
| ib_ota | 140 nA into the bias master | the bench source's 100 Mohm shunt adds about 7 nA; the ota draws 149 to 152 nA |
| ib_cmp | 100 nA | one W=1 L=2 unit; the comparator uses three units while en is high |
| ib_col | 1 uA | follower sink in colload |
| vclamp | 1.010, 1.047, 0.976 V at tt, ss_cold, ff_hot | closed loop, 0.6 vim + 0.565 vthr |
| bench timing | 10 MHz clock, T_int = 20 us, 36 us frame (T_int = 48 us, 62.5 us frame for the ripple bench) | readout: signal 3 us after sel, clamp 0.5 us, reference 1 us later |

## Where the plan was wrong

- The plan estimated V_min = 0.27 V and V_top = VDD - 0.26 V. The cascode ota reaches about 0.14 V and VDD - 0.1 V within 1 % of a best-fit line, so S is 1.02 to 1.28 V instead of 0.83 to 1.25 V. Because D stays 0.70 V while S grew, E at ff_hot is 1.55 against the plan's 1.56.
- The plan put vref's window at 0.71 to 1.03 V over the corners, with about 100 mV of room on each side. With the measured range the window is 0.68 to 1.12 V and the room is 166 mV or more on each side.
- The plan's readout kT/C budget (0.35 mV at the follower gate) is missed at ff_hot (0.37 mV), although the whole noise row is met (0.73 mV at ff_hot).
- The plan's bias budget did not include a closed-loop vclamp and cascoded mirrors. bias now draws about 45 uA from its own supply (not pixel power).
- The plan did not foresee that the comparators kick their shared vref line when en rises. With 37 pixels on one line in the fwe bench, vref stands about 18 mV high at the strobe at ss_cold, and the measured trip lies 30 to 60 mV above vref. This is inside the room above, but a column of 64 pixels on a resistive vref is close to the edge of what the window tolerates.
