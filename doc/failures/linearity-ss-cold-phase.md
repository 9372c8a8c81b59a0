# Linearity sweep misses one pulse at ss_cold

The model's linearity sweep (`make linearity`, 64 amplitudes from 0.15 to 0.4 V at random clock phases, seed 1) captured every pulse at every corner, and 63 of 64 held errors at ss_cold are within 2% of the amplitude plus 2 mV. The 0.348 V pulse, whose peak falls 17 ns after a clock edge, held 9.13 mV low against a limit of 8.97 mV. At tt and ff_hot all 64 are within the limit, the worst being -9.42 mV (tt) and -8.51 mV (ff_hot) against about 10 mV at 0.4 V.

Cause: the error depends on where the peak falls in the period. Of the ten pulses that came within 2 mV of their limit, nine have their peak 15 to 18 ns after an edge and one (ff_hot, 0.154 V) 24 ns after it. The transistor phase sweep at ss_cold shows the same growth, with 11.16 mV at 0.4 V and 6.74 mV at 0.15 V where the peak falls 18.75 and 21.9 ns after an edge. How much of the 9.13 mV comes from the kept sample's distance to the peak, from the threshold's growth with amplitude (path gain difference -1.29% at ss_cold) and from injection and buffer offset was not separated in the model.

Fix: none yet. The miss stands in the sweep's results as a model figure.
