# Late input settling at ss_cold

The first pulse runs at ss_cold (schematic, pulse bench, `.tran` with a 0.2 ns cap) captured all three pulses but held them 11.3, 13.1 and 14.5 mV low, against 5, 7 and 10 mV.

The waveforms showed two things. Each time a hold capacitor connected to VI at the start of the sample phase, VI dropped by up to 17 mV and recovered with a time constant near 6.5 ns, so at the sampling instant it still sat 4 to 6 mV under the source. That lag also delayed the comparator's view of the peak, and on the 0.15 V pulse the freeze came one period early and kept the capacitor two samples old.

Cause: the input switch S_IN in gm_stage (nfet_01v8_lvt w=4, pfet_01v8_lvt w=8) had about 3.2 kOhm near 0.85 V at ss_cold, in series with the 1 kOhm source and the hold switch.

Fix: S_IN at four times the width (w=16 and w=32). Its resistance at the same point is now about 0.9 kOhm, and VI is within 0.7 mV of the source at the sampling instant. The pulse bench (schematic) then gives 4.23, 3.87 and 7.69 mV at ss_cold, 0.68, 0.36 and 6.88 mV at tt, and 0.21, 0.45 and 3.72 mV at ff_hot, with all three pulses captured at each corner.
