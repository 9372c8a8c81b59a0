# Crossings of the specification's ranges

The corners of the sign-off put the slow process with the low supply and the cold end, and the fast process with the high supply and the hot end, each with the passives that move the same way. We ran each block's shortest bench and the channel's late bench (calibration, then a 0.15 V peak 1 ns before a sampling edge) once at four crossings that those corners do not cover, with `make crossings` (configuration `sweeps/sweeps.toml`, `signoff sim`, 2026-12-24, runs in `build/sweeps/crossing_*`). The hold bench at all four crossings and the late bench at the two fast ones ran past their time-outs in that run, on an overloaded machine, and were run again the same day with `signoff sim sweeps/sweeps.toml hold` and `late` at those crossings (`build/sweeps/crossing_hold`, `build/sweeps/crossing_late`), which the table gives. delay_line, path_mirrors, comparator and sample_hold were extracted layouts and the kit's logic cells their extracted netlists, the other blocks schematics.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rcnom | ss | 1.62 V | -40 C | nominal |
| ff_hot_1v62 | ff | 1.62 V | 85 C | nominal |
| ss_cold_rclow | ss | 1.62 V | -40 C | low |
| ff_hot_rchigh | ff | 1.98 V | 85 C | high |

| Figure (bench) | Limit | ss_cold_rcnom | ff_hot_1v62 | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|
| Decision at 1 LSB, ns (comparator) | at most 10 | 6.90 | 7.77 | 6.85 | 7.07 |
| Decisions latched right (comparator) | at least 4 | 4 | 4 | 4 | 4 |
| Hold switch resistance, kOhm (sample_hold) | at most 1.8 | 1.19 | 0.82 | 0.99 | 0.66 |
| Hold injection at 0.7, 0.9, 1.1 V, mV (sample_hold) | within 0.5 | 0.22, 0.71, -0.01 | 0.18, 0.48, -1.96 | -0.12, 0.89, -0.06 | 0.46, 1.78, 1.79 |
| Buffer phase margin, connected and open, deg (buffer) | at least 60 | 86.9, 101.6 | 73.9, 90.2 | 83.7, 97.3 | 76.1, 94.6 |
| Buffer settling to 0.1 mV, ns (buffer_settle) | at most 180 | 115 | 131 | 92 | 122 |
| Buffer offset, worst, mV (buffer_settle) | within 0.5 | -0.28 | -0.12 | -0.29 | -0.10 |
| Buffer open-loop gain, dB (buffer_settle) | at least 70 | 76.8 | 74.3 | 77.1 | 78.5 |
| Path gain difference, % (core) | within 0.5 | -1.59 | -2.97 | -1.73 | -2.40 |
| Mirror gain error, % (mirror) | within 1 | -0.59 | -0.51 | -0.62 | +0.14 |
| Cells' share of the gain difference, % (delay) | | -0.13 | -0.32 | -0.13 | -0.33 |
| Noise per decision, mV, an estimate (noise) | at most 0.5 | 0.26 | 0.44 | 0.25 | 0.48 |
| Trip code at 0 nA into X, rotation difference in LSB (trip) | | 20.5 (3) | 10.5 (0) | 22.5 (0) | 14.5 (1) |
| Hold droop over 2 us, mV (hold) | at most 2 | 0.12 | 0.15 | 0.14 | 0.13 |
| Trim code of the channel, nominal matching (late) | 3 to 29, CAL_SAT low | 24 | 14 | 26 | 19 |
| 0.15 V peak 1 ns before a sampling edge, error in mV (late) | at most 5.0 | 1.40 | 1.56 | 1.03 | 0.47 |
| Flag after that peak, ns (late) | at most 100 | 52.3 | 51.8 | 52.3 | 51.6 |

Every block and the channel kept working at the four crossings. What missed a row there is what also misses it at the sign-off corners:

- The path gain difference, open in `signoff/pending` at every corner.
- The hold injection at 0.9 V on three crossings (0.71, 0.89 and 1.78 mV) and at 1.1 V on the fast side (-1.96 and 1.79 mV), open in `signoff/pending` with three recorded attempts.

The channel calibrates at every crossing with CAL_SAT low, and its nominal trim code moves from 14 to 26, wider than the 15 to 21 of the sign-off corners. At ss_cold with low resistors and capacitors the code is 26, three codes from the top of the range that mismatch may use (3 to 29), while the eight mismatch seeds at tt spread from 7 below to 11 above the nominal code. A slow die with such a draw would saturate there; no mismatch run was made at the crossings, and the finding stands in `signoff/pending`.
