# Decision threshold budget

The channel keeps the voltage sample taken one clock before the first clock at which I_C falls below zero. How far before the peak that sample may lie is set by the decision threshold, the rise per period below which I_C reads as negative. Referred to the input, each millivolt of threshold moves the kept sample earlier on the slope of the pulse, so the threshold and the voltage path's own error together set the peak error at the worst clock phase. This note gives both term by term at tt and ss_cold for the 0.15 V and 0.4 V pulses, for the present core (before) and for the core revised around one readout level (after, drawn and extracted in `sweeps/revision/`, not in the channel).

## Conversion to the input

The cell current against the input (model bench's front-end run, `signoff sim sweeps/model.toml model_params`, extracted core) gives 105.5 uS at tt and 94.5 uS at ss_cold from 0.7 to 1.1 V. The DAC's LSB (same run) is 51.4 nA at tt and 41.0 nA at ss_cold, so one LSB is 0.49 mV and 0.43 mV at the input. The 0.15 V pulse peaks near 22 uA in the cells and the 0.4 V pulse near 45 uA.

## Terms

| Term, input-referred mV | How it is read | tt 0.15 V | tt 0.4 V | ss_cold 0.15 V | ss_cold 0.4 V |
|---|---|---|---|---|---|
| Margin codes | two LSB | 0.97 | 0.97 | 0.87 | 0.87 |
| Quantisation | up to one LSB | 0.49 | 0.49 | 0.43 | 0.43 |
| Path gain difference times amplitude, before | core bench, gain at 22 and 45 uA (-1.04, -0.94% at tt, -0.97, -1.17% at ss_cold) | 1.56 | 3.76 | 1.46 | 4.68 |
| Settling, before | ramp error of -13.8% (tt) and -11.9% (ss_cold) scales the terms above by 1/(1 - error) | 0.48 | 0.84 | 0.37 | 0.81 |
| Sum in the better rotation, before | | 3.50 | 6.06 | 3.13 | 6.79 |
| Rotation difference, before | trip bench, 0 LSB at tt, 3 LSB at ss_cold, added in one rotation | 0 | 0 | 1.29 | 1.29 |
| Path gain difference times amplitude, after | core bench on the revision (-0.08, -0.12% at tt, -0.08, -0.55% at ss_cold) | 0.12 | 0.47 | 0.13 | 2.21 |
| Settling, after | ramp error of -5.9% (tt) and -4.5% (ss_cold) | 0.10 | 0.12 | 0.07 | 0.17 |
| Sum in the better rotation, after | | 1.68 | 2.05 | 1.50 | 3.68 |
| Rotation difference, after | trip bench on the revision, 3 LSB at tt, 2 LSB at ss_cold | 1.47 | 1.47 | 0.86 | 0.86 |

The runs behind the table:
- Before: `signoff sim signoff/ninlatch.toml core trip --corner tt,ss_cold,ff_hot` (extracted core and logic cells, present phase_gen, 2026-12-24).
- After: `make revision` (extracted revision with the earlier phase_gen and plain logic cells, 2026-12-23).

Before the revision the 0.4 V threshold is 6.1 mV at tt and 6.8 mV at ss_cold in the better rotation, most of it the path gain difference. The rotation difference adds nothing at tt and 1.3 mV at ss_cold in the other rotation. The drawn revision takes the threshold at 0.4 V to 2.1 mV at tt and 3.7 mV at ss_cold in the better rotation, and 3.5 and 4.5 mV in the other, so the path gain difference no longer dominates at tt. At ss_cold the cells and the mirror still lose 0.55% at 45 uA (the mirror 0.30% of it, mirror bench), which keeps the threshold above the 3.5 mV target there. The revision is not in the channel yet (note on one readout level).

## Voltage path at the peak's own phase

`make voltage-path` drives the channel's input stage (1 kOhm source, S_IN, the transconductor's gates), sample_hold (extracted), the readout buffer and the bench's sampling stage with one pulse whose peak falls on a sampling instant, and a stand-in for the comparator that ends the rise there, so the capacitor that opens at the peak is the one kept. Each stage's error is the difference between consecutive nodes, in mV.

| Stage | tt 0.15 V | tt 0.4 V | ss_cold 0.15 V | ss_cold 0.4 V | ff_hot 0.15 V | ff_hot 0.4 V |
|---|---|---|---|---|---|---|
| Source loading (VIN below the source's peak) | -0.15 | -0.76 | -1.00 | -1.59 | -0.06 | -0.20 |
| Input switch S_IN | -0.01 | -0.08 | -0.36 | -0.23 | 0.00 | -0.01 |
| Hold sample (kept capacitor 10 ns after the instant, against VI at it) | +0.59 | -2.55 | +0.09 | -1.27 | +0.10 | -2.56 |
| Select (kept capacitor after it is switched to the buffer) | -0.65 | -1.84 | +0.10 | -1.00 | -1.12 | -2.63 |
| Readout buffer | -0.16 | -0.24 | +1.19 | +1.16 | -0.13 | -0.17 |
| Sampling stage's switch | +0.15 | +0.95 | -1.83 | -1.24 | +0.72 | +1.71 |
| Path | -0.23 | -4.51 | -1.81 | -4.16 | -0.48 | -3.87 |

`make voltage-path` (extracted sample_hold and logic cells, present phase_gen, 2026-12-24).

The 4 mV at 0.4 V lies in two places, neither of which the sample_hold bench sees:
- The hold sample at 1.1 V is 1.3 to 2.6 mV low with VI driven as in the channel, against -0.06 to -0.10 mV at tt and ss_cold on the sample_hold bench, whose VI is a 1 kOhm source with 30 fF. At 0.85 V it is 0.1 to 0.6 mV high, so the hold switch's injection depends on the level more than the bench shows.
- The select step is 1.0 to 2.6 mV at 0.4 V, and 0.65 and 1.1 mV at 0.15 V at tt and ff_hot. The buffer input follows VI until the flag, about 50 ns after the peak, when VI has already fallen by several millivolts, and the kept capacitor shares its charge with the buffer input when it is selected. The plan's 0.05 mV for this term assumed the buffer input near the sample.

The sampling stage's own switch adds -1.8 to +1.7 mV. Its fix and that of the two terms above belong to the voltage path and stand in `signoff/pending`.

## Peak error at the worst phase

On the exact CR-RC4 pulse a 3.5 mV threshold gives 5.1 to 5.7 mV of sampling error at the worst phase. With the voltage path's 3.9 to 4.5 mV on top that is 9 to 10 mV at 0.4 V, against 10 mV. The phase sweep over both rotations and its 0.5 ns refinement on the present circuit find at most 7.61 mV (tt) and 7.47 mV (ss_cold) at 0.4 V (`make phase`, `make phase-fine`, 2026-12-24), so the threshold at the phase of the move is smaller than the 6.1 and 6.8 mV that the terms above add up to; the terms are read on the core and trip benches at the baseline and at fixed currents, not in the channel at that phase, and the difference is not accounted for. 30% margin at 0.4 V needs the voltage path under about 1.5 mV and the threshold within 3.5 mV at every corner.
