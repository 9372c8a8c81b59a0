# One readout level in the core (revision on the schematic)

The drawn core reads the newest cell out at PIN (0.62 to 0.69 V, through a common gate into the PMOS mirror) and the previous cell at X (0.88 to 0.95 V), while a cell tracks with its drain at its own gate voltage on IN. Each rotation moves the charge of the cell's drain between these levels, and the step grows with the current, so it acts on I_C as a gain difference between the paths. The revision puts the cell's drain at one level in every phase.

## Circuit

The revised delay line and path mirrors are in `sweeps/revision/`, with the configuration `sweeps/revision.toml`, and `make revision` runs the core, trip, delay and mirror benches on them at the three corners. They are schematics only. The drawn core in `cells/` and `layout/` is unchanged, and every channel bench still runs it.

- Three equal common gates (nfet_01v8_lvt w=40 l=0.5) share one gate voltage: the tracking one from the cells to IN, the newest-sample one to PIN, the previous-sample one to X. A cell's drain sits on one of their sources in every phase, so for one current it holds one level from tracking to readout.
- The memory devices keep their size (nfet_01v8_lvt, four w=20 l=4 units a cell) and lose their own cascode, since the common gates hold their drains. The sampling switch closes the diode from IN, the tracking common gate's drain, to the memory gate.
- The common gates' level comes from a replica at an eighth of their width with 40 kOhm of res_high_po under it, fed from the delay line's 5 uA. The cells' drains sit near 0.25 V at 45 uA at tt (core bench), above the memory's V_DSAT, and the level rises by about 0.1 V towards the baseline.
- Every path from a cell's drain is two equal switches in series, so the drops match between tracking and readout.
- The input dummy is a third cell with the same drain level. It tracks while neither cell does, and while a cell tracks it holds its sample on the previous-sample common gate's source, so that source is never left without a current.
- The common gate and its bias leave path_mirrors, whose input PIN is now the mirror's own diode node.

## Results

Schematic, `make revision` on 2026-12-23 (`build/sweeps/revision`), against the drawn core on the same benches (extracted, `signoff sim signoff/ninlatch.toml core`). The core bench holds X at the comparator's reset level and reads the gain difference from 5 uA to 22, 45 and 55 uA.

| Figure | Drawn core, tt | ss_cold | ff_hot | Revision, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| Gain difference at 22, 45, 55 uA (%) | -0.74, -0.87, -1.04 | -0.86, -1.19, -1.56 | -2.20, -1.28, -1.33 | -0.08, -0.13, -0.18 | -0.46, -0.90, -1.26 | -0.75, -0.01, +0.11 |
| Slope from 45 to 55 uA (%) | -1.70 | -3.03 | -1.55 | -0.38 | -2.66 | +0.60 |
| Ramp error (%) | -12.2 | -12.2 | -22.1 | -5.5 | -7.8 | -10.3 |
| Trip code at code 16 (rotation difference, LSB) | 11.5 (6) | 18.5 (1) | 3.5 (7) | 10.5 (2) | 19.5 (5) | 11.5 (3) |
| Cells alone, newest less previous at 5, 45, 55 uA (nA) | | | | 6, -93, -126 | 4, -99, -131 | 18, -97, -134 |
| Newest-sample mirror gain error, 5 to 45 uA (%) | -0.12 | -0.57 | -0.09 | -0.12 | -0.56 | -0.09 |

The drawn core's trip codes are those of the note on the trim code over the corners (trip bench, extracted). The revision meets the path gain difference of 0.5% at tt only. At ss_cold the mirror's -0.56% and the cells' -0.25% remain, and the slope above 45 uA comes from the mirror's output, whose steering switch drops 0.19 V at 55 uA. At ff_hot the 22 uA reading is -0.75%. The trip codes spread over 9 codes against 15 for the drawn core, and the rotation differences fall to 2 to 5 LSB.

## Still open

- A holder for the previous-sample common gate's source. The input dummy now holds it while a cell tracks, and its current, up to the peak current, comes from X while the comparator resets. The first stage of the comparator sources 15 uA, so this works on the baseline (trip bench) and not at the peak, and it has not been run in the channel. Without it, or with keepers that carry a fraction of the cell current, the trip code moves to 28.5 to 36.5. The attempts are in the note on the resistor keepers.
- The newest-sample mirror with a longer L and a driven gate (note on the newest-sample mirror). Its candidate matches to 0.18% sigma but its gate loop oscillates.
- The baseline cell current from IBIAS alone, with the flip and replica outputs at one drain level (note on the baseline cell current).
- The layout of the revised delay line (short TA and TB, a mirrored track plan with shields for the memory gates) and path mirrors, their analog sign-off, and the wire loads between drawn blocks in the top cell.
