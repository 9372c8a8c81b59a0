# Fast capture at 80 MHz in the model

The stretch row fast_capture asks for correct capture of 125 ns pulses at an 80 MHz clock, from the model. The model bench runs 16 such pulses (CR-RC4, 0.15 to 0.4 V, each at a random phase of the period) after calibration. With the parameters of the 40 MHz block runs, the model missed 15 of 16 at tt, all 16 at ss_cold and none at ff_hot. Every pulse raised exactly one flag within 100 ns, so the misses are held errors outside 2% plus 2 mV (at tt from -4.3 to -17.6 mV).

Cause: the phase generator's delays do not scale with the clock. At 12.5 ns the hold capacitor tracks for 3.9 ns of every 25 ns and each cell for 4 ns, against time constants of 2.1 to 2.5 ns (hold, tt) and up to 7 to 9 ns (cells on the baseline). The kept capacitor then lags the faster pulse by up to about 15 mV at the larger amplitudes, and the cells' lag moves the decision so that the kept sample lies up to 19 ns after the peak at the smaller ones. At ff_hot the faster devices keep both within bounds.

Not mended: the channel is sized for 40 MHz, and an 80 MHz channel needs shorter delay chains in phase_gen and faster cells. The row is a stretch row and gates nothing. The figures are the model's, with the 40 MHz block runs at each corner, and no transistor run at 80 MHz was made.

With the present phase_gen, whose comparator release lies twelve gates (7.4 ns at tt) after the edge and so past the middle of a 12.5 ns period, the model misses 16, 16 and 3 of 16 at tt, ss_cold and ff_hot (model bench, parameters from the extracted core and logic cells, signoff sim of 2026-12-24).
