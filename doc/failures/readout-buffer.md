# Readout buffer: gain, margin and headroom

The two-stage Miller follower failed in several ways before it met its rows at the three corners (schematic, buffer bench).

| Failure | Cause | Fix |
|---|---|---|
| DC gain short of 70 dB | short bias devices and a 1 um input pair with a plain output | l=4 current sinks, output cascode |
| Phase margin lost | long PMOS second stage puts a low pole at its gate | L of 1 um in the second stage, cascode at 0.5 um |
| Slow settling | a 7 kOhm zero resistor left a doublet near the unity-gain frequency | about 3.3 kOhm, the zero near the output pole |
| Cascode in triode at 1.62 V, 1.1 V out | cascode bias too close to the supply | strong-inversion bias diode (l=2) that sets 0.2 to 0.3 V across the device below |
| Low gain margin | a small Miller capacitor | 2.5 pF cap_mim_m3_1 |

The random input offset, estimated near 2.2 mV rms with the buffer's first design and not yet checked by a mismatch run, is not in the peak-error budget yet and stays open.
