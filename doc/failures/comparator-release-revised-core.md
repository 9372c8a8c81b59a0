# Later comparator release on the revised core

The rotation's charge steps were still settling when the comparator left its reset at ff_hot (2.4 ns after the clock edge), so we moved the release one delay gate later (xd9 after xd8 in phase_gen), with the baseline cell current from IBIAS and the two-flop rotator of the note on the switch order at the rotation.

| Trip code (rotation difference in LSB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| release as drawn | 12.5 (0) | 13.5 (1) | 17.5 (0) |
| one delay gate later | 12.5 (1) | 12.5 (0) | 17.5 (1) |

Trip bench with the shortened ramp (30 levels from +12 LSB) on the netlist of `signoff sim sweeps/revision.toml trip --schematic`, phase_gen swapped. The ff_hot code did not move. The recovery at ff_hot lasts several nanoseconds, longer than one delay gate, and the late release shortens the compare window. Not kept. The fix that worked was to keep the outgoing newest cell's drain held until it is on the previous-sample common gate.
