# One readout level in the core

The channel's core reads the newest cell out at PIN (0.62 to 0.69 V, through a common gate into the PMOS mirror) and the previous cell at X (0.88 to 0.95 V), while a cell tracks with its drain at its own gate voltage on IN. Each rotation moves the charge of the cell's drain between these levels, and the step grows with the current, so it acts on I_C as a gain difference between the paths. The revision holds a cell's drain at one level in every phase. Its delay line and path mirrors are drawn and pass their own sign-off, but the channel still runs the present core, because the revision misses two rows that the present core meets (see Why it is not in the channel).

The revision is in `sweeps/revision/`: the schematics, the layout scripts (`sweeps/revision/layout/`), the level DAC with its off bits held at VDD, the channel configuration `sweeps/revision.toml` and the two blocks' sign-off configurations. `make revision` builds the layouts into `build/revision`, signs off both blocks and runs the core, trip, delay, mirror and noise benches on their extracted netlists at three corners. `make revision-channel` runs the pulse bench at three corners and the model bench at tt on the revision.

## Circuit

- Three equal common gates (nfet_01v8_lvt w=40 l=0.5, drawn as eight fingers of w=5) share one gate voltage: the tracking one from the cells to IN, the newest-sample one to PIN, the previous-sample one to X. A cell's drain sits on one of their sources in every phase, so for one current it holds one level from tracking to readout.
- The memory devices keep their size (nfet_01v8_lvt, four w=20 l=4 units a cell) and lose their own cascode, since the common gates hold their drains. The sampling switch closes the diode from IN, the tracking common gate's drain, to the memory gate.
- The common gates' level comes from a replica at an eighth of their width with 40 kOhm of res_high_po under it, fed from the delay line's 5 uA. The cells' drains sit near 0.25 V at 45 uA at tt, above the memory's V_DSAT, and the level rises by about 0.1 V towards the baseline.
- Every path from a cell's drain is two equal switches in series, so the drops match between tracking and readout.
- The input dummy is a third cell with the same drain level. It tracks while neither cell does, and while a cell tracks it holds its own sample on the previous-sample common gate's source, so that source always carries a cell's current.
- The newest-sample mirror's output stays on X in every phase. While the comparator resets, X takes the newest cell's current from the mirror and gives the dummy's sample to the previous-sample common gate. The two differ by the input's change over half a period, which the comparator's reset diode takes. The steering switches and the dump are gone, and PX, PX_B, PD and PD_B are unused ports.
- path_mirrors keeps the cascoded lvt mirror (w=12 l=1 a side) and its cascode bias, with PIN as the mirror's own diode node. The common gate and its bias moved into the delay line.
- A PMOS on each bit of the level DAC holds an off bit's drain at VDD, so a code step leaves IB alone (note on the DAC's off bits).

The delay line's layout (common centroid for the memory units, a mirrored channel for GA and GB, the three common gates alike, and one clock bundle in which cell B's lines mirror cell A's) is described in the note on the delay line's layout. The routes between the drawn blocks would add about 20 fF to X and 10 fF to PIN (about 150 and 80 um of metal3 at 0.13 fF/um, from the pin positions). The revision's channel runs below carry no such loads, because the top cell is the channel's own, and one run with them is given separately.

## Results

Extracted revision (delay_line and path_mirrors drawn), `make revision` on 2026-12-24, against the present core on the same benches (clean-clone CI of 2026-12-23):

| Figure | Present, tt | ss_cold | ff_hot | Revision, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| Gain difference at 22, 45, 55 uA (%) | -0.74, -0.87, -1.04 | -0.86, -1.19, -1.56 | -2.20, -1.28, -1.33 | -0.08, -0.12, -0.17 | -0.08, -0.55, -0.72 | -1.44, -0.27, -0.11 |
| Slope from 45 to 55 uA (%) | -1.70 | -3.03 | -1.55 | -0.36 | -1.40 | +0.55 |
| Ramp error (%) | -12.2 | -12.2 | -22.1 | -5.9 | -4.5 | -15.4 |
| Trip code at code 16 (rotation difference, LSB) | 11.5 (6) | 18.5 (1) | 3.5 (7) | 15.5 (3) | 20.5 (2) | 17.5 (0) |
| Cells alone, newest less previous at 5, 45, 55 uA (nA) | | | | 24, -93, -123 | -8, -106, -136 | 52, -90, -122 |
| Newest-sample mirror gain error, 5 to 45 uA (%) | -0.12 | -0.57 | -0.09 | -0.07 | -0.30 | -0.06 |
| Newest-sample mirror offset at 5 uA (nA) | | | | -175 | -3 | -152 |
| Noise per decision (mV, estimate) | 0.33 | 0.26 | 0.43 | 0.21 | 0.16 | 0.30 |
| Memory gm over Gm on the baseline (noise bench) | 1.55 | 1.49 | 2.17 | 1.55 | 1.49 | 2.17 |

Both blocks pass their sign-off (`signoff run sweeps/revision/delay_line.toml` and `sweeps/revision/path_mirrors.toml`): zero DRC errors, an LVS match, and the noise row and the mirror row met.

The gain difference meets 0.5% at tt and misses at ss_cold (-0.72% at 55 uA) and ff_hot (-1.44% at 22 uA). The trip codes spread over 5 codes against 15, and the rotations differ by 0 to 3 LSB. With the delay line's first layout, whose cell A clock lines carried more wire than cell B's, the rotation difference was 6, 3 and 7 LSB (note on the clock wiring of the two cells). The noise meets the stretch row of 0.35 mV at every corner. The memory's gm ratio is that of the units, which did not change.

Channel runs with the delay line's first layout and the X and PIN wire loads in the top cell (`signoff sim` of the pulse bench at three corners, of the model bench at tt and of the ripple bench with 8 samples at tt, from a configuration with the revision's cells in place of the channel's, 2026-12-23):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trim code | 18 | 26 | 23 |
| Peak error at 0.15, 0.25, 0.4 V (mV) | 1.67, 1.40, 5.92 | 4.39, 3.97, 8.26 | 1.63, 1.09, 5.19 |
| Average power (mW) | 0.543 | 0.403 | 0.726 |
| Model against transistors (model_agreement) | 1.06% (model 0.08, 4.05, 4.80 mV) | | |
| Trim codes over 8 mismatch samples | 23, 10, 26, 26, 31, 17, 13, 18 | | |
| False flags over 8 mismatch samples | 0 in every sample | | |

With the balanced clock bundle, `make revision-channel` (pulse bench at three corners and model bench at tt, no wire loads in the top cell, 2026-12-24) gives:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trim code | 17 | 25 | 21 |
| Peak error at 0.15, 0.25, 0.4 V (mV) | 1.70, 1.41, 5.90 | 4.39, 3.98, 8.27 | 1.65, 1.04, 6.22 |
| Average power (mW) | 0.548 | 0.406 | 0.731 |
| Model against transistors (model_agreement) | 2.63% (model 5.65, 4.05, 4.80 mV) | | |

The ripple bench was not run on this layout.

## Why it is not in the channel

The channel runs above miss rows that the present core meets:
- model_agreement: the model, with parameters from the revision's block runs, keeps other samples than the transistors. With the first layout it holds the 0.25 V peak 4.05 mV low against 1.40 mV (1.06% of the peak), and with the balanced bundle the 0.15 V peak 5.65 mV low against 1.70 mV (2.63%), against 0.5%. The present core meets this row at 0.471%. The model's parameters do not yet carry what sets the one-level core's decisions in the channel.
- trim_code_spread (first layout): one of the 8 mismatch samples saturates at code 31 (limit 3 to 29). The nominal code at tt rose from 15 to 18, and calibration must clear the worse rotation, whose difference was 4 to 7 LSB with that layout.

trim_code_nominal stays missed (18, 26 and 23 with the first layout, 17, 25 and 21 with the balanced bundle, against 15 to 21, and 15, 22 and 11 on the present core). The rotation difference moves with edges of a few tens of picoseconds in phase_gen and with the clock lines' wire (notes on the rotation difference and on the clock wiring of the two cells). With the balanced clock bundle the trip bench reads 0 to 3 LSB, but ss_cold still trims to 25 in the channel, 2.5 codes above its trip code plus two.

A second cause that we have not measured may raise the threshold in the channel and not on the core bench. In the comparator's reset, X now carries the difference between the newest cell and the dummy's sample half a period later, which grows with the input's slope, and the comparator's auto-zero stores it. The core bench holds X with a source and the trip bench has no slope, so neither sees it.

## Still open

- The newest-sample mirror with a longer L and a driven gate (note on the newest-sample mirror). The best candidate matches to 0.25% sigma and is stable, but settles in 9 to 37 ns.
- The present mirror's offset at 5 uA comes from the 2.5 uA that xb8 feeds into PIN against the 2.5 uA that xb1 takes through the step resistor. It moves with the corner, so it adds to the trim code's spread. Both branches resized to 5 uA gave +287 to +508 nA, which is worse.
- The baseline cell current from IBIAS alone, with the flip and replica outputs at one drain level (note on the baseline cell current).
- The gain difference at ss_cold and at 22 uA at ff_hot.
