# Input noise per decision

The noise bench (`.noise`, schematic) integrates the output noise at cell A's memory gate while the cell tracks and refers it to the input by the low-frequency gain. A decision takes the difference of two samples one period apart, so the held spectrum is weighted by 4 sin^2(pi f T) on a 0.25 MHz grid up to 2 GHz, and by its mean of 2 above. It is an estimate, because ngspice devices are silent in transient and the comparator's own noise is left out.

The first cut gave 2.34, 1.97 and 2.53 mV rms per decision at tt, ss_cold and ff_hot (square root of 2 rule). About 70% of the power came from J and the replica, which are mirrored up four times. The steps, each run at the three corners with `signoff sim` on 2026-12-23:

| Step | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| J gate through a low-pass near 2 MHz, 40 kOhm under each J device, flip mirror at l=1, the weighted estimate | 1.22 | 1.11 | 1.25 |
| Memory device w=80 l=4 (about 1.8 pF of C_GS, W/L as before) | 0.47 | 0.42 | 0.52 |
| The same low-pass on the gate of the cells' bias source | 0.41 | 0.36 | 0.46 |
| Flip mirror at 1.4, so Gm into the cells is back near 100 uS (97 uS at tt) | 0.33 | 0.27 | 0.44 |

The last row is in the channel. The project row decision_noise_budget (0.5 mV) is met at every corner, and the stretch row decision_noise (0.35 mV) at tt and ss_cold but not at ff_hot. The flip mirror and the memory device now give most of what remains. Note that the first cut's flip mirror reached 100 uS only through its 1.6 times excess gain (see the note on the flip mirror).
