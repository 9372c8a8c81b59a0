# Trim DAC step at the major carry

In the ripple bench over eight mismatch samples at tt every sample calibrated to code 18, and so did the pulse bench over the same seeds, although the pulse errors showed that the samples differed. A DC run of level_dac alone at tt (X at 0.88 V) then gave 181 nA of net sink at code 15 and 351 nA at code 16, a step of 3.4 LSB where every other step was near 1.

Cause: the bits were single devices of 0.5, 1, 2, 4 and 8 um width at l=4, scaled by width from a 50 um reference. Narrow devices carry less current for their width in this kit, so the 0.5 to 2 um bits were 11 to 25% short and the offsets of most samples fell inside the gap below code 16.

Fix: every bit and the pedestal are repeated units of w=1 l=7 (1, 2, 4, 8 and 16 units, and 8 for the pedestal). The same DC run gives steps of 51.5 nA at tt, 46.2 nA at ss_cold and 55.4 nA at ff_hot, with 51 nA between codes 15 and 16 at tt. The pulse and phase sweeps of 2026-12-23 in the README that name the first DAC ran before this fix.

With the rebuilt DAC the clean-clone CI run of 2026-12-23 still trimmed the nominal channel to 18 at tt and ff_hot. An 8-unit pedestal, which should have moved every code down by two, left tt and ff_hot at 18 and pushed the 0.15 V error at ff_hot to 11.1 mV, so the pedestal is back at 10 units. The codes do not follow the offset because the first calibration step is spoilt by the cells' start-up (see the note on calibration start-up).
