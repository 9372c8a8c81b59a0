# Contributors to the offset spread

The trim code follows the current into X on the baseline, and its spread over mismatch comes from the devices that carry the baseline current to X. We estimate each device's share by sensitivity. `make contributors` shifts the threshold of one device position at a time by one sigma of the kit's mismatch, reads the trip of the binding rotation on the trip deck of the model bench, and adds the changes in quadrature. The sigma of a position is the kit's `sw_mm_vth0` coefficient of its device type over the square root of its gate area, combined over its units. A position whose change is more than 5% of the total is run at minus one sigma too, and the two halves are averaged.

The run below is `make contributors` at tt on 2026-12-23 (sweeps/contributors.py, delay_line, path_mirrors and comparator extracted, the other blocks as schematics, with S_IN at its former width, which does not conduct during calibration). The binding rotation is A, the LSB 51.38 nA, and 101 device positions were shifted.

| Block | Sigma (nA) | Sigma (codes) | Share of variance |
|---|---|---|---|
| path_mirrors | 407.1 | 7.92 | 97.8% |
| gm_stage | 51.9 | 1.01 | 1.6% |
| comparator | 20.8 | 0.40 | 0.3% |
| level_dac | 19.6 | 0.38 | 0.2% |
| delay_line | 12.1 | 0.24 | 0.1% |
| all | 411.5 | 8.01 | 100% |

The largest parts are:

| Part | Sigma (nA) | Share | Largest position |
|---|---|---|---|
| newest-sample PMOS mirror (path_mirrors) | 404.7 | 96.7% | pfet_01v8_lvt w=6 l=1 on PG, -288.9 nA |
| replica of the transconductor (gm_stage) | 42.3 | 1.1% | pfet_01v8_lvt w=20 l=1 on RD, +37.4 nA |
| bias of path_mirrors | 35.4 | 0.7% | pfet_01v8 w=1 l=2 on PBN, +29.4 nA |
| flip mirror (gm_stage) | 22.1 | 0.3% | pfet_01v8_lvt w=112 l=1 on FD, +22.1 nA |
| cell bias (gm_stage) | 20.2 | 0.2% | pfet_01v8_lvt w=1.2 l=2 on PCF, +19.6 nA |
| comparator input device | 20.1 | 0.2% | nfet_01v8 w=1 l=0.5 on X, +20.1 nA |

- The memory devices of the two cells contribute nothing, as a current memory samples its own threshold. Their switches and cascodes stay below 0.2 codes.
- The newest-sample mirror alone gives 7.9 codes of sigma. Its two devices carry the whole baseline cell current, and a threshold difference between them turns into a current error of gm times that difference.
- The 8 fixed-seed ripple samples trim to codes 5 to 23 at tt, a sample sigma of 6.0 codes against the estimate of 8.0. Eight samples leave that sigma uncertain by about a quarter, and the trip is not linear over several codes, so the two agree in size only.

Lowering the spread means a larger gate area for the newest-sample mirror at a lower current density, within the settling of the compare phase, which also redraws path_mirrors.
