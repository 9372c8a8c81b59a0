# Path gain difference and offset spread of the core

The newest sample reaches X through the PMOS mirror and the previous one is sunk from X by its own cell, so any gain difference e between the two paths adds e times I_in to I_C and the threshold grows with the pulse. The row path_gain_difference allows 0.5% at every corner. The offset at the baseline is calibrated away, but its spread over mismatch must stay inside the trim range.

The core bench feeds an ideal 5 uA, then a ramp of 2.5 uA a period, then 45 uA (the current near the top of a 0.4 V pulse), with X held at the comparator's level. The gain difference is the change of I_C from the baseline to the plateau over 40 uA. All figures below are from `signoff sim` of that bench on the schematic, 2026-12-23.

## Attempts on the gain difference

| Attempt | tt (%) | ss_cold (%) | ff_hot (%) |
|---|---|---|---|
| First cut, 8 to 28 uA | -0.24 | -0.96 | +0.36 |
| First cut's mirror with the 5 to 45 uA of the revised front end | -0.45 | -2.21 | +0.92 |
| 1. Mirror w=24 l=2, cascodes w=48, common-gate device on both paths so both cells read out at the same drain voltage, PIN set to the tracking level by a replica stack | +0.26 | +0.04 | -0.69 |
| 2. As 1, with NX tied to PIN in the sample phase and the X side steered | -0.41 | -0.54 | -2.42 |
| 3. First cut's mirror size, cascode gate a fixed 0.18 V step below the mirror gate, fed by its own 2.5 uA (in the channel now) | -0.83 | -1.38 | -0.97 |

Attempt 1 met the row in the core bench but not in the channel. With X held by the comparator, the common-gate node of the previous-sample path floats in the sample phase, rises by up to 0.1 V and robs X of current at the start of each compare phase, which put the trip code near 40 at tt. Attempt 2 removed that drift but its steered X side then dumped about 0.25 V of charge sharing onto X when it reconnected, so the comparator latched low whatever the input (trip-code bench at tt). Both were dropped. Attempt 3 keeps the first cut's topology, and its mirror alone is within 0.6% over 5 to 45 uA at every corner (mirror bench). What is left comes from the cells: the delay bench, which holds PIN and X at their levels, gives -0.32, -1.26 and -0.18% for the cells alone, because the newest cell is read out near 0.68 V and the previous one at X near 0.88 V.

The row stays in `signoff/pending` with these three attempts. A design that meets it needs both cells read out at one drain voltage without a floating node, for example a second common gate whose source is held by a keeper current while no cell is on it, or X moved to the tracking level with a comparator built for it.

## Offset spread

The first cut's cells carried 8.4 uA on the baseline, most of it the flip mirror's excess over J, and 3 of 8 mismatch samples saturated the trim. The kit gives a threshold mismatch of 10.9 mV um for pfet_01v8_lvt against 5.9 mV um for pfet_01v8, but the standard device needs 1.36 V of V_SG at the ss_cold peak (45 uA, w=40 l=2) against 0.91 V for lvt, which leaves no headroom for the common gate below it. We kept lvt and lowered the baseline current instead.

Mirror devices of 48 um2 were tried (attempts 1 and 2). At a 5 uA baseline they settle with a time constant near 10 ns, so the charge moved at each rotation reaches the comparator's integration window and the offset followed the corner (up to 1.5 uA at ff_hot). The mirror is back at w=12 l=1.
