# Core offset at ff_hot and path gain difference at ss_cold

The core bench (delay_line, path_mirrors and phase_gen, X held at 0.84 V, schematic) gives:

| Corner | Baseline offset (nA) | Ramp error (%) | Path gain difference (%) |
|---|---|---|---|
| tt | 31.9 | -1.35 | -0.24 |
| ss_cold | -20 | -4.37 | -0.96 |
| ff_hot | 301 | -0.12 | +0.36 |

The gain difference at ss_cold is above the 0.5% budget (row path_gain_difference). The offset at ff_hot is about 6 LSB, inside the DAC's range of -16 to +13 LSB, so calibration absorbs it as a shifted trim code. With mismatch the spread is wider: 3 of the 8 samples of the ripple bench at tt saturate at code 31.

The cause is not isolated yet. The memory cells carry 8.4, 6.4 and 10.7 uA at tt, ss_cold and ff_hot (operating point of the noise bench, schematic), so the cell current alone does not explain a tenfold offset. Still open, with the pulse rows at both extremes as the judge.
