# Trim saturated at ss_cold with the logic cells' junction areas

The channel benches took the kit's logic cells from the plain library netlists, whose devices carry only w and l, so the gates of phase_gen and flag_logic had no junction capacitance. With the cells' extracted layouts in their place (`signoff/kit_cells.toml`), the pulse bench trimmed to 13, 31 and 16 at tt, ss_cold and ff_hot (22 at ss_cold before), raised CAL_SAT at ss_cold and held its 0.15 V pulse 5.09 mV low there (`signoff sim signoff/ninlatch.toml pulse`, extracted core, 2026-12-24). The trip bench moved from 18.5 to 28.5 at ss_cold and from 5.5 to 11.5 at ff_hot, and stayed at 11.5 at tt.

## Cause

We swapped one kind of cell back to its plain netlist at a time (trip bench, ss_cold). Only the rotator flop (dfrbp_1) took the trip back to 18.5, and it did so with every other cell extracted. An edge run of phase_gen (ngspice, the trip bench's netlist at code 16) showed why. The rotator was clocked by CK, and its Q changed 0.33 to 0.85 ns after the edge, in the same 0.1 to 0.3 ns as the fall of TRK (0.51 to 0.71 ns) and the rise of XW (0.55 to 0.77 ns):

| Corner, cells | ROT after the edge | TRK falls | XW rises | Glitch |
|---|---|---|---|---|
| tt, extracted | 0.45 to 0.58 ns | 0.71 ns | 0.77 ns | BIN, 0.28 ns |
| ff_hot, extracted | 0.33 to 0.42 ns | 0.51 ns | 0.55 ns | BIN, 0.19 ns |
| ss_cold, plain | 0.43 to 0.59 ns | 0.45 ns | 0.51 ns | none crossing half the supply |
| ss_cold, extracted | 0.76 to 1.04 ns | 0.70 ns | 0.77 ns | none crossing half the supply, XW rises 0.08 ns before ROT falls |

So the order of the three edges changed with the corner and with the cells' junctions, and where ROT came first a glitch put the cell that had just become newest back on IN for a fraction of a nanosecond. Q_N of the flop also lagged Q by up to 0.19 ns in one rotation only, which left PIN without a cell for 0.2 ns in that rotation.

A second effect set how much each of these edges cost. With X held at the comparator's reset level (trip netlist, code 16), the current into X carries a tail after each rotation: the incoming newest cell's drain steps from IN (0.44 V) to PIN (0.67 V), the common gate draws that charge from the newest-sample mirror's gate, and PG recovers with a time constant near 1 ns. The comparator was released 3.5 to 4.9 ns after the edge, while about 1.2 uA of that tail still flowed at ss_cold, and the reset loop turns the current at the release into an offset of X. Moving the release by a gate or the rotation by a few tenths of a nanosecond moved the trip by several codes.

## Attempts

Trip bench (`signoff sim signoff/ninlatch.toml trip --corner tt,ss_cold,ff_hot`, extracted core and cells, 2026-12-24), trip code with the rotation difference in LSB:

| phase_gen | tt | ss_cold | ff_hot |
|---|---|---|---|
| as drawn, plain cells | 11.5 (6) | 18.5 (1) | 5.5 (4) |
| as drawn, extracted cells | 11.5 (4) | 28.5 (4) | 11.5 (2) |
| release two gates earlier | 14.5 (3) | 28.5 (1) | 8.5 (1) |
| 1: rotator on C1, previous window and newest output from CL | -12.5 (0) | 13.5 (8) | -11.5 (0) |
| 2: selects from a toggle between the windows, newest flops on TRK's fall, interlocks | 21.5 (1) | 42.5 (0) | 22.5 (1) |
| 3: as 2, TRK one buffer after PS | 12.5 (0) | 35.5 (2) | 15.5 (0) |
| 4: as 3, newest flops on CK with the IN interlock | 9.5 (2) | 25.5 (2) | 10.5 (1) |
| 5: as 4, release at ten gates, latch one gate after the falling edge | 4.5 (1) | 14.5 (1) | 7.5 (1) |
| 6: as 5, cell bias doubled in gm_stage | 3.5 (2) | 10.5 (2) | 4.5 (1) |
| 7: as 5, release at twelve gates | 2.5 (0) | 8.5 (2) | 5.5 (1) |
| 7 with the pedestal at 20 units (kept) | 11.5 (0) | 18.5 (3) | 15.5 (1) |

Attempt 1 left the outgoing newest cell floating for 1.3 ns between PIN and X, and its drain fell by 0.25 V. Attempt 2 removed every glitch and the rotation difference, but the rotation came 1.2 to 2.0 ns after the edge, so the mirror's tail was larger at the release. Attempts 3 and 4 brought the rotation to 0.4 to 1.0 ns, and attempts 5 to 7 moved the release later until the codes stopped following it at tt and ff_hot. Doubling the cell bias (attempt 6) shortened the tail, but cost 0.04 mV of decision noise at ff_hot (0.47 mV against the 0.5 mV row) and gained nothing once the release was at twelve gates (1.5, 7.5 and 3.5), so gm_stage was left as built.

## Fix

phase_gen now sequences the rotation by construction:
- ROT toggles two gates after the falling edge, while neither TRK nor XW is high, and selects the tracking and previous cell, so no select changes inside its window.
- Two equal flops take ROT at the rising edge as the newest sample (NA, NB), so both rotations switch in the same order and agree within 2 ps.
- A cell joins PIN only once it is off IN, and joins X only once it is off PIN (interlocks in the gates).
- TRK follows PS by one buffer, RISE is latched one gate after the falling edge and X stays connected one gate longer.
- The comparator is released twelve gates after the edge, 7.4, 6.2 and 5.2 ns at tt, ss_cold and ff_hot, about 5 ns after the rotation.

The DAC's pedestal went from 10 to 20 units to centre the codes. The channel now trims to 15, 21 and 18 at tt, ss_cold and ff_hot with no CAL_SAT, and the 0.15 V pulse 1 ns before a sampling edge at ss_cold is held 1.83 mV low and flagged 52.3 ns after its peak (pulse and late benches, extracted, 2026-12-24). The compare phase is 6.1 ns at tt, shorter than the comparator's 6.7 ns decision at 1 LSB, so a current within about one LSB of the trip reads quiet there.
