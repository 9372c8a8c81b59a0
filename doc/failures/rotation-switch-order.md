# Switch order at the rotation on the revised core

On the core revised around one readout level the two rotations differed by 5 LSB at tt, 0 at ss_cold and 2 at ff_hot, and the trip codes sat at 13.5, 18.5 and 14.5 (trip bench, schematic, `signoff sim sweeps/revision.toml trip --corner tt,ss_cold,ff_hot --schematic`). Cells A and B are drawn alike, so the difference had to come from the phase generator's edges.

## Cause

We recorded the core's node voltages and device currents over the last 16 periods of a trip-bench run at code 16 and read them per rotation. Three things happened in the 2 ns after the clock edge, while the comparator was still in reset (it is released 3.2 ns after the edge at tt, 2.9 ns at ss_cold and 2.4 ns at ff_hot):

- The input dummy left the previous-sample common gate when TRK fell (0.66 ns after the edge at tt), and the new previous cell joined it on XW (0.84 ns). For 0.18 ns the common gate's source had no sink and xcp charged it from X. When the cell joined, xcp dropped from 7.0 to 4.3 uA and took about 2.5 ns to recover, so X left the reset about 15 mV above the comparator's own level.
- BIN is TRK and ROT. ROT rises 0.46 ns after the edge and TRK falls at 0.66 ns, so BIN pulsed for 0.18 ns in one rotation and put cell B, just out of the newest path, on the tracking common gate. AIN had no such pulse in the other rotation.
- AP and BP came from Q and Q_N of the rotator. Q_N rises 0.2 ns after Q falls and falls 0.14 ns after Q rises, so the newest-sample common gate had a short overlap in one rotation and a 0.08 ns gap in the other.

## Attempts

The first row is the command above. The others are the trip deck with its test ramp shortened to 30 levels from +12 LSB, run on the netlist of that command with phase_gen swapped (schematic). On the unchanged revision the shortened deck read 12.5 (4) at tt, so its codes carry about one code of uncertainty. Trip code (rotation difference in LSB):

| phase_gen | tt | ss_cold | ff_hot |
|---|---|---|---|
| as drawn | 13.5 (5) | 18.5 (0) | 14.5 (2) |
| 1: AIN and BIN from a second flop on C3, no pulse | 13.5 (0) | 19.5 (3) | 16.5 (2) |
| 2: as 1, TRK falls two delay gates after PS, DUM from T0 and T1 | 11.5 (0) | 14.5 (5) | 14.5 (1) |
| 3: as 2, AP and BP held until the C3 flop changes | 10.5 (2) | 4.5 (0) | 9.5 (0) |
| 4: two equal flops, AP and BP held one delay gate, selects two delay gates late | 11.5 (1) | 13.5 (1) | 13.5 (1) |
| 5: as 4, AP and BP without the hold | 11.5 (0) | 13.5 (1) | 13.5 (0) |

Attempt 1 removed the pulse and left the gap on the previous-sample common gate. Attempt 2 closed that gap, but at ss_cold the outgoing newest cell still floated between AP or BP and AX or BX, for 0.18 ns in one rotation and 0.10 ns in the other. Attempt 3 held the newest-sample switches until 2.3 ns after the edge at ss_cold, 0.6 ns before the comparator's release, and the transient of the late break moved the codes by up to 14. Attempts 4 and 5 steer the cells from the Q outputs of two equal flops, so the incoming cell always switches on a rising Q and the outgoing one on a falling Q.

With the baseline cell current from IBIAS (flip output at 1.6 times its diode), attempt 5 read 12.5, 13.5 and 17.5 (rotation 0, 1, 0; `signoff sim sweeps/revision.toml trip`, schematic). At ff_hot the cell current fell from 12.1 to 6.8 uA, the outgoing newest cell's drain dropped 0.12 V while it floated, and the recovery was still putting 1.4 uA into X at the release. Attempt 4, whose outgoing newest cell stays on PIN's common gate until it is on the previous-sample one, read 11.5, 13.5 and 14.5 with the same gm_stage (shortened deck), and 11.5, 13.5 and 14.5 (rotation 0, 1, 0) on the full trip bench with the flip output at 1.5 times.

## Fix

Attempt 4 is kept as the revised core's phase generator, `sweeps/trim/phase_gen.spice`, which `sweeps/trim/trim.toml` adds to the revision's configuration. The drawn core keeps its own (note on the shared phase generator). The trip codes are in the note on the trim code on the revised core.
