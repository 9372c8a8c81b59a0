# Input noise per decision above its target

The noise bench (`.noise`, schematic) integrates the output noise at cell A's memory gate while the cell tracks, refers it to the input by the low-frequency gain, and takes the difference of two samples as one decision. It is an estimate, because ngspice devices are silent in transient and the comparator's own noise is left out.

| Corner | Gain to the memory gate | Per sample (mV rms) | Per decision (mV rms) |
|---|---|---|---|
| tt | 0.486 | 1.65 | 2.34 |
| ss_cold | 0.432 | 1.39 | 1.97 |
| ff_hot | 0.514 | 1.79 | 2.53 |

The target is 0.35 mV rms. The J mirror and its replica path give about 70% of the noise power at tt, the flip mirror and the memory device most of the rest. The kT/C of the 120 fF memory alone is 0.38 mV at the input with this gain.

Attempt: degenerating J (0.25 V) and the replica's PMOS mirror (0.2 V) lowered the estimate at tt to 1.76 mV (noise bench, schematic), but the cell current rose from 8.4 to 13.3 uA at tt and spread from 7.9 to 20.1 uA over the corners, so it was not taken. Still open. A lower-noise core needs a larger memory capacitance and a narrower tracking bandwidth, which the 11 ns sample phase allows.
