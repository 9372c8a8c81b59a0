# Standard-Vt memory in the one-level delay line

The first cut of the one-level delay line (the candidate in `sweeps/revision/`, schematic) put the memory devices on nfet_01v8, so that IN, which sits at the memory's V_GS while a cell tracks, would stay well above the common gates' level. At ss_cold the core bench then showed IN rising from 0.74 to 1.11 V through each compare phase at 45 uA, while the cells' gates held 0.72 V. With IN near 0.8 V the NMOS switches on IN (the sampling switch and the input dummy's switch) have their threshold raised by the body effect to about their gate drive at 1.62 V, so the dummy no longer took the input current and IN ran up.

## Fix

The memory devices went back to nfet_01v8_lvt, which keeps IN from 0.36 V (ff_hot, 5 uA) to 0.62 V (ss_cold, 55 uA), and the common gates' level was lowered to suit: the level resistor of 40 kOhm under the common gates' replica puts the cells' drains near 0.25 V at 45 uA (core bench, tt). The memory keeps its drain above V_DSAT at the ss_cold peak. At the ff_hot baseline the tracking common gate keeps only about 10 mV across it (IN at 0.33 V, its source at 0.32 V, core bench), so it works near triode there, and the tracking level then sits below the readout level. That is still open. A level resistor of 20 kOhm put the drains at 0.13 V at 45 uA, in triode, and the gain difference went to -2.68% at ss_cold and +1.36% at ff_hot (core bench, X held at 0.84 V).
