# Ninlatch

Ninlatch is one self-calibrating peak-detect channel for a SKY130 photon-counting readout chip. It takes the shaped pulse of a CdTe pixel (0.7 V baseline, 0.15 to 0.4 V peaks, 250 ns wide, through 1 kOhm), holds the peak for the chip's 2 pF sampling stage and raises FLAG when a peak is held. It runs from a 40 MHz clock at 1.62 to 1.98 V and -40 to 85 C.

The peak is found in the current domain. A transconductor turns the input into a current, a two-cell switched-current delay line keeps the last two samples, and a comparator sees I_C(n) = I_in(n) - I_in(n-1) - I_level once a clock. The first clock at which I_C is negative ends the rise. Two sampled 1 pF capacitors step with the delay line, and the one holding the voltage of t(n-1) is switched to the readout buffer, whose input has followed VI in every sample phase. A state machine sets I_level at power-up by a 5-step binary search with the input held at the baseline, then adds two codes of margin.

```
  VIN --+                 I_in  +------------+  newest   +--------------+  X  +------------+ RISE +------------+
        S_IN--VI--> gm_stage -->| delay_line |---------->| path_mirrors |---->| comparator |----->| flag_logic |--> FLAG
  VBL --+  |                    |  cells A,B |---------->| P new, N old |  ^  +------------+      +------------+
           |                    +------------+ previous  +--------------+  |                      | FREEZE, SEL
           |                                                  level_dac ---+ I_level              v
           +--> sample_hold (CA, CB, follower) ---------------------------> readout_buffer -----> VOUT (2 pF)
  CLK --> phase_gen --> PS, cell and steering phases, rotator      RISE --> cal_fsm --> C[4:0], CAL, CAL_DONE, CAL_SAT
  IBIAS --> bias --> gm_stage, delay_line, path_mirrors, level_dac, comparator, readout_buffer
```

## Results

The core (delay_line, path_mirrors and comparator) and sample_hold are drawn in Magic from the kit's device generators and extracted with capacitance only. Each has its own configuration of kind analog with zero DRC errors, an LVS match and one row of its own. Every channel bench simulates those four extracted netlists and the kit's logic cells from the extracted netlists of the kit's own cell layouts (junction areas and wiring, `signoff/kit_cells.toml`); the other blocks stay schematics with estimated wire loads. Every transistor figure below comes from `signoff run signoff/ninlatch.toml` in the clean-clone CI run of 2026-12-24 on the commit "Run the phase, crossing, voltage-path and model sweeps on the reordered phase_gen and bring the documents in line with the extracted logic cells", whose run folders are `build/signoff/ninlatch/spec/BENCH/CORNER`, with nominal matching except the ripple bench (eight fixed-seed mismatch samples at tt). The model's figures come from the model bench in the same run, with parameters from block runs of the extracted core at the same corner. `doc/datasheet.md` gives the same figures for a user of the channel.

| Row | Limit | tt | ss_cold | ff_hot | Bench, source |
|---|---|---|---|---|---|
| Pulses captured | 3 | 3 | 3 | 3 | pulse, extracted |
| Peak error, 0.15 V | at most 5.0 mV | 0.62 mV | 1.81 mV | 0.58 mV | pulse, extracted |
| Peak error, 0.25 V | at most 7.0 mV | 1.43 mV | 4.55 mV | 1.02 mV | pulse, extracted |
| Peak error, 0.4 V | at most 10.0 mV | 6.11 mV | 5.67 mV | 5.34 mV | pulse, extracted |
| Peak error, 0.4 V (stretch) | at most 1% | 1.53% | 1.42% | 1.34% | pulse, extracted |
| Peak error, 0.15 V peak 1 ns before a sampling edge | at most 5.0 mV | | 1.83 mV | | late, extracted |
| Flag delay (0.15, 0.25, 0.4 V) | 0 to 100 ns | 58.7, 44.5, 60.8 ns | 59.3, 45.0, 61.3 ns | 58.6, 44.3, 60.6 ns | pulse, extracted |
| Calibration settled | at most 3 us | 2.63 us | 2.63 us | 2.63 us | pulse, extracted |
| Trim code, nominal matching | 15 to 21 | 15 | 21 | 18 | pulse, extracted |
| CAL_SAT at the end of calibration, nominal matching | low | low | low | low | pulse, extracted |
| Average power | at most 0.8 mW at tt | 0.589 mW | 0.440 mW | 0.780 mW | pulse, extracted |
| False flags over 207 baseline clocks, 8 mismatch samples | 0 | 0 in every sample | not run | not run | ripple, extracted |
| Trim code, 8 mismatch samples | 3 to 29 | 8 to 26 (16, 18, 15, 14, 26, 15, 22, 8) | not run | not run | ripple, extracted |
| Hold droop over 2 us | at most 2 mV | 0.12 mV | 0.11 mV | 0.16 mV | hold, extracted |
| Buffer phase margin, stage on, off | at least 60 deg | 79.2, 95.6 deg | 89.4, 105 deg | 68.9, 87.6 deg | buffer, schematic |
| Buffer settling to 0.1 mV, 0.4 V step | at most 180 ns | 119 ns | 137 ns | 93 ns | buffer_settle, schematic |
| Buffer offset at 0.7 to 1.1 V (worst) | within 0.5 mV | -0.17 mV | -0.29 mV | -0.10 mV | buffer_settle, schematic |
| Buffer open-loop gain | at least 70 dB | 79.0 dB | 76.5 dB | 79.2 dB | buffer_settle, schematic |
| Comparator decision at 1 LSB | at most 10 ns | 6.72 ns | 6.94 ns | 6.96 ns | comparator, extracted |
| Hold switch resistance | at most 1.8 kOhm | 0.85 kOhm | 1.41 kOhm | 0.38 kOhm | sample_hold, extracted |
| Hold injection at 0.7, 0.9, 1.1 V | within 0.5 mV | 0.26, 1.34, -0.06 mV | 0.41, 0.47, -0.10 mV | -0.21, 1.55, 1.74 mV | sample_hold, extracted |
| Path gain difference, worst of 22, 45 and 55 uA (slope from 45 to 55 uA, ramp error) | within 0.5% | -1.05% (-1.48%, -13.8%) | -1.50% (-2.84%, -11.9%) | -2.68% (-1.37%, -24.7%) | core, extracted |
| Mirror gain error, 5 to 45 uA | within 1% | -0.12% | -0.57% | -0.09% | mirror, extracted |
| Input noise per decision (estimate) | at most 0.5 mV, stretch 0.35 mV | 0.33 mV | 0.26 mV | 0.43 mV | noise, extracted |
| Model against transistors, peak error as a share of the peak | at most 0.5% | 0.276% (worst at 0.25 V: 2.12 mV model, 1.43 mV extracted) | | | model |
| Model's own peak error, 0.15, 0.25, 0.4 V | 0.4 V at most 10 mV | 0.32, 2.12, 5.33 mV | 0.84, 3.18, 9.60 mV | 0.62, 2.07, 8.58 mV | model |
| Fast capture, 125 ns pulses at 80 MHz (stretch) | 0 missed | 16 of 16 missed (open, stretch) | | | model |
| Logic bench failures, outputs unknown after reset | 0, 0 | 0, 0 | | | logic, Icarus |
| Setup slack at slow, hold slack at fast, violations | at least 0, 0 | 10.85 ns, 0.28 ns, 0 | | | flow, routed cal_fsm |

The trim code follows the current into X on the baseline at the comparator's release. With the logic cells' junction areas, the order of the rotator's, TRK's and XW's edges changed with the corner and set the code, so phase_gen now orders the rotation by construction (a cell joins PIN only once it is off IN, and X only once it is off PIN, and the newest-sample flops of both rotations switch alike) and releases the comparator twelve delay gates after the rising edge. With the DAC's pedestal at 20 units the channel trims to 15, 21 and 18 at tt, ss_cold and ff_hot with two codes of margin and CAL_SAT low, and the late bench holds a 0.15 V peak 1 ns before a sampling edge at ss_cold 1.83 mV low, flagged 52.3 ns after the peak (see the note on the logic cells' edges). The compare phase is then 6.1 ns long at tt, shorter than the comparator's decision at 1 LSB, so a current within about one LSB of the trip reads quiet there.

The model is held to the transistors at tt, where its agreement is required and both trim to 15. At ss_cold and ff_hot it trims to 19 against the channel's 21 and 18; that difference is not explained yet and stands in `signoff/pending`.

The noise figures are estimates from `.noise` on a tracking cell, weighted by the variance of the difference of two samples one period apart and referred to the input. ngspice devices are silent in transient, so no transient run shows them, and the comparator's own noise is not in them.

The core bench holds X at the comparator's own reset level (0.879, 0.903 and 0.863 V at tt, ss_cold and ff_hot) and reads the gain difference at 22, 45 and 55 uA against a 5 uA baseline that has settled from reset. Its row is held to the worst of the three. The model takes the 45 uA reading as its gain parameter.

### Core revised around one readout level

The decision threshold at 0.4 V, referred to the input, is 6.1 mV at tt and 6.8 mV at ss_cold in the better rotation on the drawn core, most of it the path gain difference times the amplitude, and the other rotation adds nothing at tt and 1.3 mV at ss_cold (`doc/threshold-budget.md`). A revision holds each cell's drain at one level in every phase, through three equal common gates, and keeps the newest-sample mirror on X in every phase. Its delay line and path mirrors are drawn in `sweeps/revision/layout/` and pass their own sign-off, and `make revision` (extracted, 2026-12-24, earlier phase_gen and plain logic cells) gives a gain difference of -0.17, -0.72 and -1.44% at tt, ss_cold and ff_hot, trip codes of 15.5, 20.5 and 17.5 with rotation differences of 3, 2 and 0 LSB, a noise of 0.21, 0.16 and 0.30 mV and a threshold at 0.4 V of 2.1 mV (tt) and 3.7 mV (ss_cold). It is not in the channel: runs of the channel with it missed the model's agreement at tt (1.06% and 2.63% against 0.5%) and, with its first delay line layout, the trim code of one mismatch sample (31 against 3 to 29), all with the earlier phase_gen and plain logic cells, and it has not been run with the present phase_gen (`doc/one-readout-level.md`, `doc/trim-code-revision.md`). Every channel figure in this README is from the drawn core.

The voltage path holds a 0.4 V peak that falls on a sampling instant 4.51, 4.16 and 3.87 mV low at tt, ss_cold and ff_hot (`make voltage-path`, extracted sample_hold and logic cells, 2026-12-24), against 0.23 to 1.81 mV at 0.15 V. The hold sample at 1.1 V with VI driven as in the channel and the charge that the kept capacitor shares with the buffer input at select are most of it. The threshold budget gives each stage.

Rows still missed, and every part not built yet, stand in `signoff/pending`, which `signoff run` prints. The reasons behind each miss are in the notes under `doc/failures/`, the review of the plan and of its revision is in `doc/design_review.rst`, and the crossings of the specification's ranges are in `doc/crossings.md`.

### Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| buffer Miller capacitor at a fifth | `tests/faults/buffer_miller_cap_fifth.patch` | buffer_phase_margin |
| comparator dummy left unconnected (layout) | `tests/faults/comparator_dummy_riser.patch` | LVS of the comparator |
| buffer input device one finger short | `tests/faults/buffer_input_finger_short.patch` | model_peak_error_400mv (the model's 0.4 V error at ss_cold and ff_hot) |
| calibration margin of one code | `tests/faults/cal_margin_one_code.patch` | logic_bench |

Each fault is a patch that `signoff run` applies to a copy of the project. The first lines of each patch say that it is a deliberate test bug.

### Drawn blocks

| Block | Size (um) | Row of its own (extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| delay_line | 82.6 x 56.6 | noise per decision, at most 0.5 mV (estimate) | 0.33 mV | 0.26 mV | 0.43 mV |
| path_mirrors | 45.2 x 46.0 | mirror gain error, within 1% | -0.12% | -0.57% | -0.09% |
| comparator | 47.2 x 18.5 | decision at 1 LSB, at most 10 ns | 6.72 ns | 6.94 ns | 6.96 ns |
| sample_hold | 36.5 x 69.4 | hold switch resistance, at most 1.8 kOhm | 0.85 kOhm | 1.41 kOhm | 0.38 kOhm |

The memory devices of cells A and B (four w=20 l=4 units each, with the input dummy's units at the ends) and the two mirror and cascode pairs are drawn in common centroid. The held nodes of sample_hold are shielded from VI, which couples 0.39 fF to each capacitor and 0.23 fF to the buffer input (extracted). `make plots` writes the pictures in `doc/layout/` with KLayout from the built layouts, and those of the one-level revision's delay line and path mirrors in `doc/layout/revision/`.

### Sweeps outside CI

These are make targets. The transistor sweeps use `sweeps/sweeps.toml` and the model sweeps `sweeps/model.toml`, both of which include the channel's configuration. The phase sweep, its refinement, the voltage path, the crossings, the mismatch sweep, the held code and the model sweeps ran on 2026-12-24 on the present circuit, with the kit's logic cells extracted. The offset contributors (`make contributors`) were last run on 2026-12-23 on the earlier phase_gen with plain logic cells.

Phase sweep over both rotations (`make phase`, transistors, extracted core and logic cells, 2026-12-24, runs in `build/sweeps/phase`): the 0.15 V and 0.4 V pulses at sixteen phases over two periods, 3.125 ns apart, after calibration, peak error in mV against 5.0 and 10.0 mV. Phases 0 to 7 peak after an even clock edge and 8 to 15 after an odd one, so the channel decides in the other rotation of its delay line there. Every pulse was captured with exactly one flag, 31.8 to 63.8 ns after its peak (34.5 to 66.4 ns in the refinement below).

| Corner, amplitude | Phases 0 to 7 (even edge) | Phases 8 to 15 (odd edge) | Worst | Met |
|---|---|---|---|---|
| tt, 0.15 V | 0.01, 0.02, 0.03, 0.46, 1.15, 0.63, 0.38, 0.15 | 0.09, 0.05, 0.18, 0.34, 0.92, 0.60, 0.36, 0.16 | 1.15 | 16 of 16 |
| tt, 0.4 V | 4.20, 4.31, 4.78, 5.61, 7.11, 5.91, 5.01, 4.45 | 4.23, 4.33, 4.78, 5.61, 7.08, 5.88, 5.00, 4.43 | 7.11 | 16 of 16 |
| ss_cold, 0.15 V | 1.85, 2.10, 2.47, 2.99, 2.13, 1.89, 1.77, 1.77 | 1.89, 2.14, 2.51, 3.02, 2.10, 1.86, 1.74, 1.73 | 3.02 | 16 of 16 |
| ss_cold, 0.4 V | 4.19, 4.46, 5.08, 6.09, 6.55, 5.48, 4.73, 4.30 | 4.21, 4.48, 5.11, 6.12, 6.53, 5.44, 4.69, 4.27 | 6.55 | 16 of 16 |
| ff_hot, 0.15 V | 0.02, 0.03, 0.08, 0.32, 0.53, 1.08, 0.42, 0.16 | 0.16, 0.01, 0.13, 0.21, 0.75, 1.12, 1.85, 0.08 | 1.85 | 16 of 16 |
| ff_hot, 0.4 V | 3.05, 3.05, 3.29, 4.08, 5.05, 4.99, 4.11, 3.44 | 2.98, 3.09, 3.43, 4.03, 5.19, 6.54, 4.07, 3.37 | 6.54 | 16 of 16 |

All 96 errors hold their limits. The kept sample moves to the next period, and the flag delay grows by a period, between 9.4 and 12.5 ns after the edge at tt and ss_cold in both rotations, except the 0.15 V pulse at tt in the odd rotation (12.5 to 15.6 ns), and between 12.5 and 21.9 ns at ff_hot, where the odd rotation moves one phase later than the even one. The largest errors lie at the two phases on either side of that move, about half a period from the edges, and not just before an edge. Phase by phase the two rotations agree within 0.05 mV at ss_cold and for the 0.4 V pulse at tt (the trip bench puts them 3 and 0 LSB apart there), and within 0.23 mV for the 0.15 V pulse at tt.

Refinement (`make phase-fine`, same circuit, 2026-12-24, runs in `build/sweeps/phase_fine`): five pulses 0.5 to 2.5 ns after each rotation's worst phase, that is the last phase before the flag delay jumps by about a period, which is where the kept sample moves to the next period.

| Corner, amplitude | Last phase before the move | Errors 0.5 to 2.5 ns after it (mV) | Worst of the five | Met | Sample moves (ns after the phase) |
|---|---|---|---|---|---|
| tt, 0.15 V | 3 (0.46 mV) | 1.77, 1.67, 1.53, 1.35, 1.26 | 1.77 | 5 of 5 | 0 to 0.5 |
| tt, 0.15 V | 12 (0.92 mV) | 1.01, 1.09, 0.97, 0.76, 0.68 | 1.09 | 5 of 5 | 1 to 1.5 |
| tt, 0.4 V | 3 (5.61 mV) | 5.77, 5.95, 6.13, 7.61, 7.39 | 7.61 | 5 of 5 | 1.5 to 2 |
| tt, 0.4 V | 11 (5.61 mV) | 5.79, 5.96, 6.14, 6.34, 6.55 | 6.55 | 5 of 5 | 2.5 to 3.125 |
| ss_cold, 0.15 V | 3 (2.99 mV) | 2.42, 2.37, 2.31, 2.25, 2.20 | 2.42 | 5 of 5 | 0 to 0.5 |
| ss_cold, 0.15 V | 11 (3.02 mV) | 3.11, 3.21, 3.31, 3.41, 3.52 | 3.52 | 5 of 5 | 2.5 to 3.125 |
| ss_cold, 0.4 V | 3 (6.09 mV) | 6.29, 7.47, 7.24, 7.02, 6.81 | 7.47 | 5 of 5 | 0.5 to 1 |
| ss_cold, 0.4 V | 11 (6.12 mV) | 6.32, 6.52, 7.21, 7.00, 6.79 | 7.21 | 5 of 5 | 1 to 1.5 |
| ff_hot, 0.15 V | 5 (1.08 mV) | 1.40, 0.63, 0.60, 0.32, 0.26 | 1.40 | 5 of 5 | 0.5 to 1 |
| ff_hot, 0.15 V | 14 (1.85 mV) | 0.11, 0.06, 0.24, 0.02, 0.02 | 0.24 | 5 of 5 | 0 to 0.5 |
| ff_hot, 0.4 V | 4 (5.05 mV) | 5.39, 5.60, 5.73, 6.04, 5.21 | 6.04 | 5 of 5 | 2 to 2.5 |
| ff_hot, 0.4 V | 13 (6.54 mV) | 4.77, 4.59, 4.55, 4.30, 4.15 | 4.77 | 5 of 5 | 0 to 0.5 |

Every one of the 60 pulses was captured and holds its limit. The error peaks just after the move, where the kept sample is the first one after the peak, and where the move lies within the first 0.5 ns, or between the last step and the next coarse phase, the true worst was not sampled. The worst figures over both sweeps are 1.77 and 7.61 mV at tt, 3.52 and 7.47 mV at ss_cold, and 1.85 and 6.54 mV at ff_hot at 0.15 and 0.4 V, against 5.0 and 10.0 mV. The pulse bench's peaks, 17 and 15 ns after a clock edge, are not at these phases, and it keeps them there (`signoff/pending`).

Crossings (`make crossings`, 2026-12-24): each block's short bench and the late bench at four crossings of the ranges that the sign-off corners do not cover. The channel calibrates at each with CAL_SAT low, to 24, 14, 26 and 19, and holds the late 0.15 V peak within 1.56 mV; `doc/crossings.md` gives every figure and the runs.


Pulse bench over mismatch (`make mismatch`, transistors, extracted core and logic cells, eight fixed seeds at tt, 2026-12-24, runs in `build/sweeps/mismatch`, peak errors in mV against 5.0, 7.0 and 10.0 mV):

| Seed | 0.15 V | 0.25 V | 0.4 V | Trim code |
|---|---|---|---|---|
| nominal (CI above) | 0.62 | 1.43 | 6.11 | 15 |
| 1 | 2.61 | 3.75 | 8.13 | 16 |
| 2 | 1.52 | 3.17 | 4.12 | 18 |
| 3 | 1.12 | 0.35 | 4.41 | 15 |
| 4 | 2.32 | 3.36 | 7.80 | 14 |
| 5 | 3.61 | 8.28 | 9.20 | 26 |
| 6 | 3.71 | 4.72 | 9.18 | 15 |
| 7 | 1.48 | 6.23 | 7.12 | 22 |
| 8 | 1.81 | 1.48 | 8.04 | 8 |

Every seed captured its three pulses with one flag each. Seven of eight hold every limit. Seed 5 holds the 0.25 V pulse 8.28 mV off against 7.0 mV: it flags that pulse 69.5 ns after the peak, one period later than the nominal die, as seeds 2 and 7 do, whose 0.25 V errors are 3.17 and 6.23 mV; what makes seed 5's larger was not measured. The miss stands in `signoff/pending`. Over the same seeds the path gain difference at 45 uA spreads with a sigma of 1.66% (model sweeps below). Its cost at 3 sigma was last run in the model at tt on 2026-12-23, with that day's parameters and only the gain difference changed: at +4.42% the three errors grew to 5.65, 4.05 and 20.5 mV, so a high gain of the newest-sample path moves the 0.4 V capture far outside its limit. The eight transistor seeds do not show that ordering, since each also trims its own offset.

Model sweeps (`make linearity`, `make calspread`, `make falseflags`, 2026-12-24), with the model's parameters from the model bench's block runs on the extracted core and logic cells (`sweeps/model.toml`, bench `model_params`):

| Sweep | tt | ss_cold | ff_hot |
|---|---|---|---|
| 64 amplitudes from 0.15 to 0.4 V at random phases (seed 1), within 2% + 2 mV | 64 of 64, worst -7.32 mV at 0.384 V | 64 of 64, worst -7.54 mV at 0.317 V | 64 of 64, worst -6.61 mV at 0.309 V |
| Trim code over 8 mismatch seeds, parameters from block runs with each seed | 18, 17, 16, 15, 25, 15, 22, 8, none saturated | not run | not run |
| FLAG edges over 100,026 baseline clocks with ripple and decision noise (seed 1) | 0 | 0 | 0 |

The model's trim codes over mismatch lie within 2 codes of the ripple bench's transistor codes for the same seeds (16, 18, 15, 14, 26, 15, 22, 8 in the CI run above). The path gain difference at 45 uA over the same seeds (core bench in the block runs of `make calspread`) is -0.60, -4.04, 0.90, 1.25, -1.57, -0.20, 0.13 and -0.10%, a sigma of 1.66% about a mean of -0.53%. `make sweep-plots` writes `doc/plots/linearity.png`, `doc/plots/phase.png` and `doc/plots/calspread.png` from these runs.

### Run time

`.ci/run` on a clean clone of the commit named above took 3306 s (55 minutes) of wall time and 18937 s of CPU on 8 cores (`/usr/bin/time`, 2026-12-24, with an empty HOME and nothing else running), twice the 30 minutes that CI aims at. It ended in SIGNOFF OPEN for the channel (31 of 34 items, the three open rows of `signoff/pending`) and SIGNOFF PASS for each of the four drawn blocks, with all four planted faults caught. The channel's sign-off spent 2770 s on its rows. The CPU of each long ngspice run in it, read from `ps` every 5 s:

| Bench | CPU | Simulated | CPU per simulated us |
|---|---|---|---|
| pulse, tt | 1191 s | 6.5 us | 183 s |
| pulse, ss_cold | 999 s | 6.5 us | 154 s |
| pulse, ff_hot | 1231 s | 6.5 us | 189 s |
| ripple, tt, 8 samples | 1131 to 1377 s | 8 us | 141 to 172 s |
| late, ss_cold | 498 s | 4.1 us | 121 s |
| model bench's transistor run, tt | 940 s | 6.5 us | 145 s |

The pulse bench at tt misses the budget of 100 s per simulated us; the CI run of 2026-12-24 before the kit's logic cells were taken extracted read 73 to 81 s per us for the same decks, so most of the rise comes with the cells' extracted netlists, and the late bench adds one run. The miss stands in `signoff/pending`. The channel decks run ngspice's KLU solver (`doc/run-time.md` shows where the CPU went before and the options that were tried).

## Set-up

On a fresh machine, from the project's root:

```
make pulse      # builds cal_fsm for d_cosim and the four layouts, and runs the channel's pulse bench at tt (about 15 minutes)
make test       # the tests that CI runs: RTL build, Verilator lint, pytest, stimulus regeneration
make layout     # the four drawn blocks, from layout/*.tcl into build/layout with Magic
make phase      # phase sweep over both rotations: 16 phases in 50 ns, 0.15 and 0.4 V, three corners, 12 runs (about 40 minutes on 6 cores)
make phase-fine # after make phase: 0.5 ns steps after each rotation's worst phase, 12 runs (about 25 minutes on 6 cores)
make voltage-path  # the voltage path's error stage by stage for a peak on a sampling instant, three corners (about 6 minutes)
make revision   # the one-level revision: its layouts, both blocks' sign-off, and the core, trip, delay, mirror and noise benches at three corners (about 10 minutes)
make revision-channel  # the one-level revision in the channel: pulse bench at three corners and model bench at tt (about 30 minutes)
make mismatch   # pulse bench over eight mismatch seeds at tt (about 35 minutes on 8 cores)
make held-code  # trim codes at -40 C, 1.62 V and at 27 C, 1.8 V, each held at 85 C (about 20 minutes)
make crossings  # each block's short bench and the late bench (trim code, CAL_SAT, one capture) at four crossings of the ranges
make logic      # the logic testbenches of cal_fsm around the model (Icarus)
make flow       # cal_fsm through the stock OpenROAD flow, slack and violations
make linearity  # model: 64 amplitudes from 0.15 to 0.4 V at random clock phases, every corner
make calspread  # model: trim code over eight mismatch seeds at tt, parameters from block runs with each seed
make falseflags # model: 100,000 baseline clocks with ripple and the estimated decision noise, every corner
make contributors  # offset contributors by sensitivity at tt (about 50 minutes on 2 cores)
make sweep-plots  # doc/plots from the results of the sweeps above
```

`.ci/run` installs what it needs, runs `make test` and `make layout`, and then `signoff run` on every configuration in `signoff/`.

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Verilator, Magic, KLayout, Yosys, OpenROAD with its stock flow at `$FLOW_HOME`, GNU make, patch and Python 3 with pytest and NumPy (matplotlib for `make sweep-plots` only). The SKY130 PDK is read from `$PDK_ROOT` (sky130A). Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that what failed is on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top cell `ninlatch`; phase_gen and flag_logic are built of the kit's logic cells and are included by the decks that use them |
| `layout/` | one Magic script a drawn block, and the script that plots them |
| `rtl/cal_fsm.sv` | calibration state machine, run in ngspice through d_cosim |
| `model/` | real-number SystemVerilog model of the channel, its testbench, and `model/run.py`, which builds and runs it for the model bench and the sweeps |
| `measure/` | Python package that reads waveforms and measures held peaks, flag edges and delays |
| `flow/` | configuration and script of the stock OpenROAD flow for cal_fsm |
| `benches/` | ngspice decks, the d_cosim wrapper, the stimulus generator, the model bench and the logic testbenches |
| `tests/` | pytest cases, generated stimuli in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the channel's configuration, one configuration a drawn block, the kit's logic cells taken extracted (`kit_cells.toml`), the locked limits and the pending list |
| `sweeps/` | the configurations and scripts of the sweeps outside CI, the offset contributors, and the one-level revision of the core (`sweeps/revision/`) with its layout scripts |
| `doc/` | datasheet, design review, crossings, notes on design failures, layout and sweep plots |

| Bench | Deck | Figures |
|---|---|---|
| pulse | `benches/pulse.sp` | captured, settle_us, peak errors, flag_delay_ns, power_mw, code, trim_saturated |
| ripple | `benches/ripple.sp` | false_flags, code, baseline_clocks, cell_ua_done, cell_ua_later |
| late | `benches/pulse_late.sp` | captured, peak_error_150_mv, flag_delay_ns, code, trim_saturated for a 0.15 V peak 1 ns before a sampling edge |
| hold | `benches/hold.sp` | droop_mv, held_error_mv |
| buffer | `benches/buffer.sp` | phase_margin_deg (stage on and off), ugf_mhz, gain_db |
| buffer_settle | `benches/readout_buffer_settle.sp` | settle_ns, offset_mv, gain_db, current_ua |
| comparator | `benches/comparator_decision.sp` | decision_ns, decision_ok, trip_na |
| sample_hold | `benches/sample_hold_settle.sp` | settle_error_mv, ron_kohm, inject_*_mv |
| core | `benches/core_sample.sp` | x_level (the comparator's reset level, at which X is held), offset_na, ramp_error_pct, gain_22_pct, gain_45_pct, gain_55_pct, slope_45_55_pct, gain_difference_pct (the worst of the three) |
| noise | `benches/noise_estimate.sp` | noise_sample_mv, noise_decision_mv (estimates) |
| trip | `benches/trip_code.sp` | lsb_na, trip_code, offset_na, rotation_lsb, in the DAC's own LSB |
| delay | `benches/delay_sample.sp` | newest less previous held current at 5, 22, 45 and 55 uA, cell_difference_pct |
| mirror | `benches/mirror_gain.sp` | gain_error_pct, offset_5ua_na |
| phase | `benches/phase_sweep.sp`, run by `sweeps/phase.py` | captured, worst_error_mv, min_margin_mv, worst_delay_ns, and each phase's error and flag delay (outside CI) |
| voltage_path | `benches/voltage_path.sp` | source_mv, switch_mv, sample_mv, select_mv, buffer_mv, stage_mv, path_mv (outside CI) |
| held_code | `benches/held_code.sp`, run by `make held-code` | rises, false_flags, captured, peak_error_150_mv with a trim code held from other conditions (outside CI) |
| model | `benches/model_bench.py` (command) | the model's parameters, its peak errors, fast_misses, and at tt agreement_pct against the extracted channel |
| logic | `benches/logic.py` (command, no corners) | failures, reset_unknowns |
| flow | `flow/flow.py` (command, no corners) | setup_slack_ns, hold_slack_ns, route_violations |

The pulse, late-pulse, hold and phase stimuli in `tests/cases/` are written by `benches/make_stimulus.py` (CR-RC4, 250 ns FWHM, 1 ns points); `make test` regenerates them and fails if they differ.

## Channel timing

| Item | Value |
|---|---|
| Clock | 40 MHz, T = 25 ns |
| Rotation | the newest-sample flops change at the rising edge; a cell joins PIN only once off IN and X only once off PIN |
| Compare phase | from the comparator's release twelve delay gates after the rising edge (5.2 to 7.4 ns) to RISE's latch one gate after the falling edge |
| Sample phase | second half; one cell and one hold capacitor track, both open at the next rising edge |
| Arming | three consecutive RISE |
| Freeze and FLAG | first !RISE while armed |
| Blocking | ARM, FREEZE and FLAG held clear during calibration and two clocks after it |
| Calibration | 16 clocks of start at code 16, then 5 steps of 2 settle and 16 observe clocks, final code = smallest quiet code + 2, saturating at 31 with CAL_SAT |

The code taken at reset release holds near that supply and temperature. `make held-code` trims a typical die at -40 C and 1.62 V and at 27 C and 1.8 V and holds each code at 85 C, and the datasheet's Timing section gives what the channel then does. After a change as large as from -40 C and 1.62 V to 85 C and 1.98 V, RST_N should be pulsed to trim again.
