# Phase generator shared by the drawn and revised cores

The switch order that removed the rotation difference on the revised core (note on the switch order at the rotation) overlaps the outgoing cell's old and new paths. The revised core holds its three common-gate sources at one level, so the overlap only shares current among them. The drawn core reads its cells out at IN, PIN and X directly, at 0.45, 0.66 and 0.9 V, and the same overlap shorts those nodes through a cell's switches.

With the revised core's phase_gen and pedestal the drawn core was never quiet on the trip bench at any corner (no level of the ramp from +30 LSB down, extracted, `signoff sim signoff/ninlatch.toml trip --corner tt,ss_cold,ff_hot -j 2`). A phase_gen that keeps the drawn switch order and only takes the two equal rotation flops and the tracking selects one delay gate late read 37.5, 18.5 and 36.5 (rotation 0, 1, 0) on the same command, against 14.5, 18.5 and 13.5 (7, 1, 7) with the drawn phase_gen. The drawn core's offset at tt and ff_hot depends on its present edge order, and it was not pursued further.

Fix: the channel kept its own phase generator, and the revised core's stays in `sweeps/trim/phase_gen.spice`, used through `sweeps/trim/trim.toml`. The channel's phase_gen has since been reordered for the drawn core, with interlocks that keep each cell on one of IN, PIN and X at a time (note on the logic cells' edges).
