# VI coupling through the hold switches' contacts

The first sample_hold layout had 1.3 fF (n side) and 1.8 fF (p side) between VI and each held node, against the 0.5 fF that the droop budget allows, although VI was routed away from the capacitors.

Cause: full-width contacts on both sides of each switch finger put the VI and held-node contact rows 0.15 um apart along the whole gate.

Fix: the VI switches contact only part of each finger's width, with one contact to metal on each side. The extracted coupling is 0.39 fF to each capacitor and 0.23 fF to the buffer input, and hold droop is 0.16 mV at ff_hot (hold bench, extracted sample_hold). The extracted netlist has no diffusion resistance, so the real switch resistance is probably near 10% above the extracted 0.85, 1.41 and 0.38 kOhm (an estimate, not a simulation).

The sample_hold bench also found no rising edge on the extracted layout at tt, because CA floated to 0.996 V before its first sampling window and the timing threshold is 0.953 V. The bench now starts CA at 0.7 V with `.ic`.
