# Hold capacitor settling at ss_cold

With the extracted core, the 0.15 V pulse at ss_cold was held 5.12 mV low against 5.0 mV, while the model with the ss_cold parameters kept the same sample and read 0.51 mV (pulse bench and model bench, clean-clone CI of 2026-12-23). Every corner flagged the pulse at the same clock, 33.8 ns after the peak, so the decision was not the cause.

The waveforms of the pulse bench at ss_cold (extracted core, run to 3.8 us with VI, BUF_IN and the capacitor phases saved) split the error:

| Part | mV |
|---|---|
| Source at the sampling instant below its peak (the kept sample lies 16 ns before the peak) | 1.8 |
| Held capacitor below the source at the sampling instant | 2.8 |
| Buffer offset and the readout stage | 0.5 |

When capacitor A connects to VI at the start of its sample phase it carries the sample of two periods before, 30 mV below the source near this peak. VI drops by 12 mV and recovers with a time constant near 5 ns, through the 1 kOhm source, the input switch S_IN (0.7 kOhm from the drop across it) and the hold switch. The 10 ns sample phase is two time constants, so the capacitor is still 2 to 3 mV short when it opens.

## Fix

S_IN in gm_stage at twice the width (nfet_01v8_lvt w=32, pfet_01v8_lvt w=64). gm_stage is not drawn, so the layouts stay as they are. The hold switches were left alone, since they set the hold injection, which is already open at ff_hot.

| Pulse bench, extracted core | 0.15 V | 0.25 V | 0.4 V | code |
|---|---|---|---|---|
| ss_cold, S_IN w=16 | 5.12 | 4.80 | 8.54 | 22 |
| ss_cold, S_IN w=32 | 4.31 | 3.85 | 8.19 | 22 |
| tt, S_IN w=16 | 1.19 | 0.86 | 7.45 | 15 |
| tt, S_IN w=32 | 1.62 | 1.41 | 7.87 | 15 |
| ff_hot, S_IN w=16 | 0.69 | 0.09 | 4.88 | 11 |
| ff_hot, S_IN w=32 | 1.50 | 1.10 | 6.21 | 11 |

Errors in mV, `signoff sim` of the pulse bench at each corner. At tt and ff_hot the held value sat above the source at the sampling instant before the change, so faster settling moves those errors up by 0.4 to 1.3 mV, well inside their limits.

The phase sweep at ss_cold (`make phase`, extracted core) improves from 6.74 to 5.86 mV at 0.15 V and from 11.16 to 10.73 mV at 0.4 V at the worst phase. One phase of eight still misses at each amplitude there (phase 7 at 0.15 V, phase 6 at 0.4 V), against three misses before. The sample phase is two time constants long at ss_cold, and a wider hold switch or a smaller capacitor would buy more at the cost of the injection. With the rotation ordered in phase_gen and the kit's logic cells extracted, every coarse phase at ss_cold holds, at worst 3.02 mV at 0.15 V and 6.55 mV at 0.4 V (`make phase`, 2026-12-24, note on the logic cells' edges).
