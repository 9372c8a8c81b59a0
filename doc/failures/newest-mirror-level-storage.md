# Level of the mirror driver kept on a capacitor

In the first version of the coupled driver, the follower's gate Y took the fast signal from PIN through a 0.45 pF MIM, and a slow OTA (about 0.2 uS) set the DC level of Y so that PIN sat at a fixed VREF near 0.65 V. The step bench was stable, and the mirror bench read -0.10 to -0.11% of gain error. On the core bench (`signoff sim sweeps/revision.toml core --corner tt,ss_cold,ff_hot --schematic`) the mirror gave an offset of -3.9 uA at tt and -1.1 uA at ss_cold and a gain difference of -86% and -52%.

Cause: the level of Y that a current needs is kept as charge on the coupling capacitor, and only the slow OTA can change it. In the core the newest cell starts from zero current, so the loop starts with the mirror off and Y near VDD. When the cell current appears, PIN must move by the whole change of PG, some 0.4 to 0.6 V, to bring Y down through the capacitor, and it fell to 0.05 V, where the common gate below it is in triode (exploratory run of the core bench at tt with PIN, Y and PG saved). The slow OTA's few nA then needed tens of microseconds. The same holds for the signal, since PG moves by 0.3 to 0.4 V from the baseline to the peak, which PIN would have to follow below a fixed VREF.

An earlier setting of the slow OTA at 2 uS also left a tail of 0.2 to 0.3 uA on the output after a 10 uA step, because PIN's drift back to VREF charges the 0.5 pF at PIN with the cell's current (exploratory step deck, tt).

## Fix

The slow OTA now compares PIN with PT, a tap 0.12 V below PG on the resistor that sets the cascode gate. PIN therefore follows PG for every current, the capacitor carries only the 10% that its divider loses, and the slow OTA trims that rest and the corner at 0.2 uS. From zero current the core bench reaches the baseline level within about 300 ns, and PIN drifts to its final level over the next microseconds at about 0.1 V/us, which moves less than 0.1 nA of current. The mirror was kept out of the revision for its settling (note on the settling of the newest-sample mirror).
