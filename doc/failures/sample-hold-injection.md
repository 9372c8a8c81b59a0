# Sample-and-hold charge injection above its budget

The budget allows 0.5 mV of injection and feedthrough on the held sample. The sample_hold bench (schematic) measures the step that the opening switch leaves on a 1 pF capacitor at 0.7, 0.9 and 1.1 V.

| Attempt | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| Transmission gate, half-size dummies | +4.1, +2.7, -1.2 | | +8.6 at worst |
| T-switch with a delayed half on the VI side | 1.7 to 5.8 | R_on up to 5.9 kOhm at 0.9 V | |
| Transmission gate (n 8/0.15, p 16/0.35 lvt), dummies at 0.8 of the switch | 0.41, 1.93, 0.77 | 0.28, 0.96, 0.82 | 2.49, 2.29, 0.43 |

The last row is in the channel now. The T-switch was dropped because the single off lvt gate leaks only 2.5 pA at ff_hot with 0.4 V across it (schematic), far below the droop budget, while its series switch raised R_on beyond the 1.8 kOhm limit at ss_cold.

Cause: the NMOS and PMOS channel charges cancel only near mid-range, and the dummy ratio that balances one end unbalances the other. Still open. The next step is a bottom-plate sampling switch with a fixed source level, or a fully differential hold, and both change the buffer input.
