# Contributors to the offset spread

The trim code follows the current into X on the baseline, and its spread over mismatch comes from the devices that carry the baseline current to X. We estimate each device's share by sensitivity. `make contributors` shifts the threshold of one device position at a time by one sigma of the kit's mismatch, reads the trip of the binding rotation on the trip deck of the model bench, and adds the changes in quadrature. The shift is a voltage source in series with the gate, because the kit's device subcircuits ignore an instance's `delvto` without a warning (a shift of 0.1 V left the drain current where it was). The sigma of a position is the kit's `sw_mm_vth0` coefficient of its device type over the square root of its gate area, combined over its units. A position whose change is more than 5% of the total is run at minus one sigma too, and the two halves are averaged.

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

## Resolution of the trip deck

The successive approximation of the trip deck moves in binary steps, and most changes below the mirror's read as exactly one of them (1.2, 2.5, 4.9, 9.8, 19.6, 39.2 or 78.4 nA). Every part under about 40 nA in the tables above is therefore a coarse reading, and its share is an upper estimate rather than a measurement. The mirror's own changes (+312 and -255 nA for one device, -266 and +312 nA for the other) are large enough that this cannot move its share below 90%. `sweeps/contributors.py --sigmas 4 --positions ...` reruns chosen positions at four sigma and divides the change by four, which reads them four times finer. It has not been run yet.

## Spread over the seeds

| Source, eight fixed seeds at tt | Codes | Sigma (codes) |
|---|---|---|
| Trim code, ripple bench (CI) | 19, 18, 20, 13, 23, 14, 23, 5 | 6.0 |
| Trip code, model bench's trip deck (`make calspread`) | 15.6, 16.7, 18.4, 10.8, 22.6, 12.1, 21.4, 0.0 | 7.2 |
| Trip code, trip bench (`--samples 8`) | 9.5, 13.5, 11.5, 15.5, 6.5, 12.5, 6.5, 4.5 | 3.9 |
| Sum of contributors | | 8.0 |

A seed draws different devices in different decks, so only the spreads compare. An eight-sample sigma lies within 0.7 to 1.8 times the true one nine times in ten. The sum fits the ripple bench and the model bench's trip deck, but is twice the trip bench's 3.9 codes, whose range would put the true sigma at 7 codes at most. Why the trip bench spreads less is not known yet. Resistor mismatch (res_high_po in the mirror's cascode step, J and the transconductor) is not in the sum.

Lowering the spread means a larger gate area for the newest-sample mirror at a lower current density, within the settling of the compare phase, which also redraws path_mirrors.
