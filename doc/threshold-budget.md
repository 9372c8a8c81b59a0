# Decision threshold budget

The channel keeps the voltage sample taken one clock before the first clock at which I_C falls below zero. How far before the peak that sample may lie is set by the decision threshold, the rise per period below which I_C reads as negative. Referred to the input, each millivolt of threshold moves the kept sample earlier on the slope of the pulse, so the threshold and the voltage path's own error together set the peak error at the worst clock phase. This note gives both term by term at tt and ss_cold for the 0.15 V and 0.4 V pulses, for the present core (before) and for the core revised around one readout level (after, drawn and extracted in `sweeps/revision/`, not in the channel).

## Conversion to the input

The cell current against the input (model bench's front-end run, `signoff sim sweeps/model.toml model_params`, extracted core) gives 105.5 uS at tt and 94.5 uS at ss_cold from 0.7 to 1.1 V. The DAC's LSB (same run) is 51.4 nA at tt and 41.0 nA at ss_cold, so one LSB is 0.49 mV and 0.43 mV at the input. The 0.15 V pulse peaks near 22 uA in the cells and the 0.4 V pulse near 45 uA.

## Terms

| Term, input-referred mV | How it is read | tt 0.15 V | tt 0.4 V | ss_cold 0.15 V | ss_cold 0.4 V |
|---|---|---|---|---|---|
| Margin codes | two LSB | 0.97 | 0.97 | 0.87 | 0.87 |
| Quantisation | up to one LSB | 0.49 | 0.49 | 0.43 | 0.43 |
| Path gain difference times amplitude, before | core bench, gain at 22 and 45 uA (-0.74, -0.87% at tt, -0.86, -1.19% at ss_cold) | 1.11 | 3.49 | 1.29 | 4.77 |
| Settling, before | ramp error of -12.2% at both corners scales the terms above by 1/(1 - 0.122) | 0.36 | 0.69 | 0.36 | 0.84 |
| Sum in the better rotation, before | | 2.93 | 5.64 | 2.95 | 6.91 |
| Rotation difference, before | trip bench, 6 LSB at tt, 1 LSB at ss_cold, added in one rotation | 2.92 | 2.92 | 0.43 | 0.43 |
| Path gain difference times amplitude, after | core bench on the revision (-0.08, -0.12% at tt, -0.08, -0.55% at ss_cold) | 0.12 | 0.47 | 0.13 | 2.21 |
| Settling, after | ramp error of -5.9% (tt) and -4.5% (ss_cold) | 0.10 | 0.12 | 0.07 | 0.17 |
| Sum in the better rotation, after | | 1.68 | 2.05 | 1.50 | 3.68 |
| Rotation difference, after | trip bench on the revision, 3 LSB at tt, 2 LSB at ss_cold | 1.47 | 1.47 | 0.86 | 0.86 |

The runs behind the table, all on 2026-12-23:
- Before: `signoff sim signoff/ninlatch.toml core --corner C` (extracted core, results in `build/sweeps/core_landed_C`), and the trip bench `signoff sim signoff/ninlatch.toml trip` at tt (rotation 6 LSB). The ss_cold rotation difference (1 LSB, extracted) is the one in the note on the trim code over the corners.
- After: `make revision` (extracted revision, results in `build/sweeps/revision`).

Before the revision the 0.4 V threshold is 5.6 mV at tt and 6.9 mV at ss_cold in the better rotation, most of it the path gain difference. The rotation difference adds 2.9 mV at tt in the other rotation, which the phase sweep over both rotations shows as the early captures of the 0.15 V pulse at phases 8 to 11 at tt and ff_hot. The drawn revision takes the threshold at 0.4 V to 2.1 mV at tt and 3.7 mV at ss_cold in the better rotation, and 3.5 and 4.5 mV in the other, so the path gain difference no longer dominates at tt. At ss_cold the cells and the mirror still lose 0.55% at 45 uA (the mirror 0.30% of it, mirror bench), which keeps the threshold above the 3.5 mV target there. The revision is not in the channel yet (note on one readout level).

## Voltage path at the peak's own phase

`make voltage-path` drives the channel's input stage (1 kOhm source, S_IN, the transconductor's gates), sample_hold (extracted), the readout buffer and the bench's sampling stage with one pulse whose peak falls on a sampling instant, and a stand-in for the comparator that ends the rise there, so the capacitor that opens at the peak is the one kept. Each stage's error is the difference between consecutive nodes, in mV.

| Stage | tt 0.15 V | tt 0.4 V | ss_cold 0.15 V | ss_cold 0.4 V | ff_hot 0.15 V | ff_hot 0.4 V |
|---|---|---|---|---|---|---|
| Source loading (VIN below the source's peak) | -0.11 | -0.56 | -0.77 | -1.09 | -0.05 | -0.17 |
| Input switch S_IN | -0.01 | -0.06 | -0.28 | -0.16 | 0.00 | -0.01 |
| Hold sample (kept capacitor 10 ns after the instant, against VI at it) | +0.57 | -2.63 | +0.19 | -1.36 | +0.08 | -2.62 |
| Select (kept capacitor after it is switched to the buffer) | -0.75 | -1.91 | +0.03 | -1.03 | -1.29 | -2.77 |
| Readout buffer | -0.08 | -0.17 | +1.20 | +1.16 | +0.03 | -0.02 |
| Sampling stage's switch | +0.13 | +0.95 | -1.82 | -1.23 | +0.68 | +1.65 |
| Path | -0.24 | -4.38 | -1.45 | -3.72 | -0.55 | -3.93 |

The 4 mV at 0.4 V lies in two places, neither of which the sample_hold bench sees:
- The hold sample at 1.1 V is 1.4 to 2.6 mV low with VI driven as in the channel, against -0.06 to -0.12 mV on the sample_hold bench, whose VI is a 1 kOhm source with 30 fF. At 0.85 V it is 0.1 to 0.6 mV high, so the hold switch's injection depends on the level more than the bench shows.
- The select step is 1.0 to 2.8 mV at 0.4 V and 0.8 to 1.3 mV at 0.15 V. The buffer input follows VI until the flag, about 50 ns after the peak, when VI has already fallen by several millivolts, and the kept capacitor shares its charge with the buffer input when it is selected. The plan's 0.05 mV for this term assumed the buffer input near the sample.

The sampling stage's own switch adds -1.8 to +1.7 mV. Its fix and that of the two terms above belong to the voltage path and stand in `signoff/pending`.

## Peak error at the worst phase

On the exact CR-RC4 pulse a 3.5 mV threshold gives 5.1 to 5.7 mV of sampling error at the worst phase. With the voltage path's 3.7 to 4.4 mV on top that is 9 to 10 mV at 0.4 V, against 10 mV, which the phase sweep's 8.2 mV (tt) and 10.7 mV (ss_cold) confirm before the revision. 30% margin at 0.4 V needs the voltage path under about 1.5 mV and the threshold within 3.5 mV at every corner.
