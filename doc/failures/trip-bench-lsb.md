# Trip bench in steps of 50 nA

The trip bench ramps a test current into X at code 16 and reads the first level on which both rotations stay quiet. It stepped that current by 50 nA a level and converted the level to a code at 50 nA an LSB. The level DAC's own LSB is 51.4, 41.0 and 64.0 nA at tt, ss_cold and ff_hot (model_dac deck), so at the two extreme corners the trip code was off by up to two codes.

Fix: the deck now runs two passes. The first pass holds the DAC output at 0.84 V, sets code 0 and then code 31, and takes the LSB as a 31st of the difference. The second pass steps the test current by that LSB, from +30 LSB down, with the DAC back on X at code 16. The bench prints the LSB as lsb_na, and trip_code, offset_na and rotation_lsb keep their meaning, now in the DAC's own LSB.

The first try measured the two codes at 80 to 195 ns and read an LSB of 6.4 nA at tt. The DAC's current comes up only 250 ns (ff_hot) to 400 ns (ss_cold) after the supply ramp starts, and at code 0 it was still 1 nA at 200 ns. The first pass now reads code 0 from 500 to 550 ns and code 31 from 650 to 700 ns. At ss_cold the pedestal still drifts by about 1 nA in 50 ns there, which moves the LSB by 0.03 nA.

| Corner | Before: trip code | Before: offset, rotation | After: LSB | After: trip code | After: offset, rotation |
|---|---|---|---|---|---|
| tt | 11.5 | -225 nA, 6 levels of 50 nA | 51.35 nA | 11.5 | -231 nA, 6 LSB |
| ss_cold | 18.5 | +125 nA, 1 level | 40.95 nA | 18.5 | +102 nA, 1 LSB |
| ff_hot | 3.5 | -625 nA, 7 levels | 63.93 nA | 5.5 | -671 nA, 4 LSB |

All six runs are `signoff sim signoff/ninlatch.toml trip` with the extracted core and nominal matching. Each offset carries the resolution of one step. At ff_hot the old bench put the trip two codes low. At ss_cold the old figure of +125 nA is 3.05 of the DAC's codes, not 2.5, and the new bench lands on 18.5 again only because the quiet level fell in the same place.
