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

## Node levels and cell current over the corners

Before the next attempts we measured what differs between the corners on the trip bench (extracted core, code 16, test current +1.5 uA, the last four periods before the ramp):

| Corner | X | PIN | IN | X - PIN | cell current on the baseline |
|---|---|---|---|---|---|
| tt | 0.906 V | 0.662 V | 0.447 V | 0.244 V | 7.0 uA |
| ss_cold | 0.945 V | 0.692 V | 0.501 V | 0.253 V | 5.3 uA |
| ff_hot | 0.878 V | 0.620 V | 0.418 V | 0.258 V | 10.8 uA |

The cell current comes from an operating point of gm_stage alone with IN held at 0.45 V. X - PIN stays within 14 mV over the corners, so a drain-voltage difference between the two paths does not explain the spread. The cell current does vary. The flip mirror's output sits at IN and its replica's output at the J diode near 1 V, so channel-length modulation gives the flip output 1.61 to 1.72 times its diode current against 1.48 for the replica. The excess over J is 2.5 uA at ss_cold, 3.7 uA at tt and 6.9 uA at ff_hot, on top of the 2.8 to 3.9 uA of the cell bias. Doubling the cell bias (xb3 at w=2.4) moved the trip by -4 codes at tt and -3 codes at ff_hot, about -60 nA of offset for each uA of cell current.

## Attempt 2: a later comparator release

Two more delay gates before CR release the comparator about 0.8 ns later, so that the charge steps of the rotation settle inside its reset.

| Trip bench, extracted core | tt | ss_cold | ff_hot | spread |
|---|---|---|---|---|
| as built | 11.5 | 18.5 | 3.5 | 15 |
| release two gates later | 11.5 | 22.5 | 6.5 | 16 |

The trip rose by 4 codes at ss_cold and 3 at ff_hot and stayed at tt, so the steady current late in the compare phase is even more positive at ss_cold than the average that the comparator sees now. A later release widens the spread. phase_gen was left as built.

## Attempt 3: J matched to the flip output

The replica's output mirror (xfr2) was widened from w=28 to w=32.5, so that J takes the flip output's excess at tt and the cells carry about the cell bias alone (3.0, 3.4 and 6.0 uA at ss_cold, tt and ff_hot).

| Trip bench, extracted core | tt | ss_cold | ff_hot | spread |
|---|---|---|---|---|
| as built | 11.5 | 18.5 | 3.5 | 15 |
| xfr2 at w=32.5 | 16.5 | 22.5 | 6.5 | 16 |

Every corner moved up by 3 to 5 codes, and the spread grew by one code. The cell current sets where the codes sit, not how far apart they are, so gm_stage was left as built.

## Attempt 4: baseline cell current from IBIAS

gm_stage now puts the flip output and the replica's output under equal cascodes on one gate, keeps J saturated at ff_hot (it was in triode there) and takes the cell bias equal to its 5 uA diode. The cells carry 5.7, 4.9 and 6.8 uA at tt, ss_cold and ff_hot, against 7.1, 5.0 and 12.1 uA before (front-end bench on the revised delay line, schematic).

| Trip bench, extracted core, drawn phase_gen | tt | ss_cold | ff_hot | spread |
|---|---|---|---|---|
| previous gm_stage, pedestal of 13 units | 13.5 (5) | 21.5 (1) | 8.5 (5) | 13 |
| this gm_stage, pedestal of 10 units | 14.5 (7) | 18.5 (1) | 13.5 (7) | 5 |

`signoff sim signoff/ninlatch.toml trip --corner tt,ss_cold,ff_hot -j 2`, rotation difference in LSB in parentheses. Unlike attempt 3, this narrows the spread, because J stays saturated at ff_hot's low IN. In the channel (pulse and ripple benches, extracted) it trimmed to 18, 26 and 17, and one of 8 mismatch samples to 2, outside 3 to 29, so it was not kept for the present core.

## Open

The source of the corner spread is not located yet. The trip moves with the comparator's release and with the cell current, but neither narrows it, and the drain levels of the two paths differ by the same amount at every corner. With PIN near IN (attempt 1) the rotation difference went away and a negative offset that grows with the corner's speed was left, which points at the charge that the cells' drain nodes carry from one level to the next at each rotation.

What is left to try is IN, PIN and X at one level, so that no rotation moves charge. X is set by the comparator's input device, and the previous cell's cascode needs its drain above about 0.4 V, so this is a new comparator input stage and a redrawn comparator.

These attempts ran with the kit's logic cells as plain netlists and the earlier phase_gen. Once the cells carried their junction areas, the rotation's edge order turned out to set much of the spread, and with the rotation ordered by construction and a later comparator release the channel trims to 15, 21 and 18 and meets the row (note on the logic cells' edges).
