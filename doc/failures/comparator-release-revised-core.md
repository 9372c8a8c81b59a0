# Later comparator release on the revised core

The rotation's charge steps were still settling when the comparator left its reset at ff_hot (2.4 ns after the clock edge), so we moved the release one delay gate later (xd9 after xd8 in phase_gen), with the baseline cell current from IBIAS and the two-flop rotator of the note on the switch order at the rotation.

| Trip code (rotation difference in LSB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| release as drawn | 12.5 (0) | 13.5 (1) | 17.5 (0) |
| one delay gate later | 12.5 (1) | 12.5 (0) | 17.5 (1) |

The first row is `signoff sim sweeps/revision.toml trip --corner tt,ss_cold,ff_hot --schematic` with the flip output at 1.6 times its diode. The second is the trip deck with its ramp shortened to 30 levels from +12 LSB, on the netlist of that command with phase_gen swapped, which reads about one code off the full ramp. The ff_hot code did not move. The recovery at ff_hot lasts several nanoseconds, longer than one delay gate, and the late release shortens the compare window. Not kept. The fix that worked was to keep the outgoing newest cell's drain held until it is on the previous-sample common gate.
