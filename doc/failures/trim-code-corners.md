# Trim code spread over the corners

With the calibration start-up mended, the trim code of the channel follows the offset, and the nominal codes spread from 11 at ff_hot through 15 at tt to 22 at ss_cold (pulse bench, extracted core, nominal matching). The row trim_code_nominal asks for 15 to 21 at every corner, so the spread must shrink to 6 codes before a pedestal can centre it. A pedestal alone can't do it.

The trip bench (a current ramp into X at code 16) shows the same spread and where it comes from:

| Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic core, smallest quiet code | 16.5 | 20.5 | 14.5 |
| schematic core, rotation difference (LSB) | 6 | 0 | 8 |
| extracted core, smallest quiet code | 11.5 | 18.5 | 3.5 |
| extracted core, rotation difference (LSB) | 6 | 1 | 7 |

Extraction moves the trip down by 5 codes at tt and 11 at ff_hot, and the two rotations differ by 6 to 8 LSB at tt and ff_hot even on the schematic.

## What the core does at the start of a compare phase

The core bench held X at 0.84 V and wrote I_C through each period (schematic, 5 uA into the cells). I_C carries a pulse of -2.6 uA (ss_cold) to -8 uA (ff_hot) for the first 3 ns after the clock edge, and its tail reaches into the compare phase, which starts when the comparator leaves reset 2.3 to 3.2 ns after the edge. Averaged from 3 to 12.5 ns, the baseline I_C is +140 nA at tt, +250 nA at ss_cold and +380 nA at ff_hot, against about -110 to +130 nA averaged from 5 to 12 ns.

The node levels explain the pulse. A cell tracks with its drain at IN (0.38 to 0.50 V), is then switched to PIN (0.66 to 0.70 V) as the newest sample, and then to X (0.84 V) as the previous one. Each step moves the charge of the cell's drain node, and the step onto PIN is drawn through the common-gate device from the newest-sample mirror, which copies it to X with its own time constant.

## Attempt 1: PIN at the tracking level

We changed the diode stack that sets VNG so that PIN sits near IN (schematic path_mirrors, not drawn). Three stacks were run on the core bench and the trip bench at the three corners:

| VNG stack | PIN - IN at tt | trip tt | trip ss_cold | trip ff_hot | rotation (LSB) |
|---|---|---|---|---|---|
| two lvt diodes w=2.5 l=0.5 (as built) | 0.25 V | 16.5 | 20.5 | 14.5 | 6, 0, 8 |
| lvt w=20 l=4, lvt w=2.5 l=0.5 | 0.17 V | 10.5 | 14.5 | 6.5 | 3, 1, 6 |
| lvt w=20 l=4, lvt w=15 l=0.5 | 0.08 V | 4.5 | 8.5 | -3.5 | 2, 1, 3 |
| lvt 3 x w=20 l=4, lvt w=15 l=0.5 | 0.02 V | -0.5 | 3.5 | below -13.5 | 1, 1, 0 |

A lower PIN removes most of the rotation difference, so the charge step onto PIN is its cause. It also lowers the trip by about 17 codes at tt and by more at ff_hot, and the spread over the corners grows from 6 codes to 12 and more. The charge step was hiding a negative offset of its own that grows at ff_hot, where the cell current is 11.6 uA. The core bench, with its fixed 5 uA and X held, shows neither. The stack was left as built.

## Open

The negative offset that the lower PIN uncovers is not located yet. With PIN at IN, the cell that turns from newest to previous steps from PIN to X (0.45 V to 0.88 V instead of 0.68 V to 0.88 V), and that charge is drawn from X at the start of the comparator's reset. Whatever the reset has not settled by its release, 2.3 to 3.2 ns after the edge depending on the corner, counts as a negative current. The growth at ff_hot, where the release comes earliest and the cells carry 11.6 uA, fits that reading, but no run has separated it from the cells' output conductance.

The next attempts aim at the charge steps themselves rather than at one of them:
- IN, PIN and X at one level, so that no rotation moves charge. X is set by the comparator's input device, and the previous cell's cascode needs its drain above about 0.4 V.
- A later comparator release, so that both steps settle inside the reset. The comparator decides 1 LSB in 6.7 to 6.9 ns, which leaves little of the compare phase to give away.

The row stays in `signoff/pending` with the figures of the pulse bench.
