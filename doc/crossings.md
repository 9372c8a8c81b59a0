# Crossings of the specification's ranges

The corners of the sign-off put the slow process with the low supply and the cold end, and the fast process with the high supply and the hot end, each with the passives that move the same way. We ran each block's shortest bench once at four crossings that those corners do not cover, with `make crossings` (configuration `sweeps/sweeps.toml`, `signoff sim`, 2026-12-23). The comparator and sample_hold were extracted layouts in these runs, the other blocks schematics.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rcnom | ss | 1.62 V | -40 C | nominal |
| ff_hot_1v62 | ff | 1.62 V | 85 C | nominal |
| ss_cold_rclow | ss | 1.62 V | -40 C | low |
| ff_hot_rchigh | ff | 1.98 V | 85 C | high |

| Figure (bench) | Limit | ss_cold_rcnom | ff_hot_1v62 | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|
| Decision at 1 LSB, ns (comparator) | at most 10 | 6.84 | 7.73 | 6.81 | 7.02 |
| Decisions latched right (comparator) | at least 4 | 4 | 4 | 4 | 4 |
| Hold switch resistance, kOhm (sample_hold) | at most 1.8 | 1.19 | 0.82 | 0.99 | 0.66 |
| Hold injection at 0.7, 0.9, 1.1 V, mV (sample_hold) | within 0.5 | listed below | listed below | listed below | listed below |
| Buffer phase margin, connected and open, deg (buffer) | at least 60 | 86.9, 101.6 | 73.9, 90.2 | 83.7, 97.3 | 76.1, 94.6 |
| Buffer settling to 0.1 mV, ns (buffer_settle) | at most 180 | 115 | 131 | 92 | 122 |
| Buffer offset, worst, mV (buffer_settle) | within 0.5 | -0.28 | -0.12 | -0.29 | -0.10 |
| Buffer open-loop gain, dB (buffer_settle) | at least 70 | 76.8 | 74.3 | 77.1 | 78.5 |
| Path gain difference, % (core) | within 0.5 | -1.49 | -1.37 | -1.55 | -0.84 |
| Mirror gain error, % (mirror) | within 1 | -0.56 | -0.47 | -0.60 | +0.14 |
| Cells' share of the gain difference, % (delay) | | -1.52 | -0.22 | -1.50 | -0.21 |
| Noise per decision, mV, an estimate (noise) | at most 0.5 | 0.26 | 0.44 | 0.26 | 0.48 |
| Trip code at 0 nA into X (trip) | | 19.5 | 7.5 | 22.5 | 5.5 |
| Hold droop over 2 us, mV (hold) | at most 2 | 0.12 | 0.15 | 0.13 | 0.13 |

Every block kept working at the four crossings. What missed a row there is what also misses it at the sign-off corners:

- The path gain difference, open in `signoff/pending` at every corner.
- The hold injection at 0.9 V (0.72, 0.53, 0.89 and 1.89 mV), at 1.1 V on the fast side (-1.94 and 1.87 mV) and at 0.7 V with fast process and high passives (0.55 mV), open in `signoff/pending` with three recorded attempts.

The trip code moves from 5.5 to 22.5 over these crossings, more than over the sign-off corners. The trip-code bench feeds the core and comparator without the rest of the channel, and at tt it reads 4 to 6 codes below what the channel's calibration finds, so it locates the trend but not the channel's code. The channel's own code at the crossings was not run, since that needs the pulse or ripple bench there.
