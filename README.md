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

Every figure below is from the schematic (no block is drawn yet) with nominal matching, except the ripple bench, which runs eight mismatch samples at tt. They come from `signoff run signoff/ninlatch.toml` of 2026-12-22, whose run folders are `build/signoff/ninlatch/spec/BENCH/CORNER`; the block benches were read from `signoff sim` of the same day, which runs the same decks.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Pulses captured | 3 | 3 | 3 | 3 | pulse |
| Peak error, 0.15 V | at most 5.0 mV | 0.68 mV | 4.23 mV | 0.21 mV | pulse |
| Peak error, 0.25 V | at most 7.0 mV | 0.36 mV | 3.87 mV | 0.45 mV | pulse |
| Peak error, 0.4 V | at most 10.0 mV | 6.88 mV | 7.69 mV | 3.72 mV | pulse |
| Peak error, 0.4 V (stretch) | at most 1% | 1.72% | 1.92% | 0.93% | pulse |
| Flag delay (0.15, 0.25, 0.4 V) | 0 to 100 ns | 33.5, 44.3, 35.5 ns | 33.8, 44.6, 35.8 ns | 33.4, 44.2, 60.4 ns | pulse |
| Calibration settled | at most 3 us | 2.25 us | 2.25 us | 2.25 us | pulse |
| Trim code | | 24 | 26 | 26 | pulse |
| Average power | at most 0.8 mW at tt | 0.532 mW | 0.389 mW | 0.712 mW | pulse |
| False flags, 8 mismatch samples | 0 | 0 (codes 14 to 31) | not run | not run | ripple |
| Hold droop over 2 us | at most 2 mV | 0.206 mV | 0.187 mV | 0.243 mV | hold |
| Buffer phase margin, stage on, off | at least 60 deg | 79.2, 95.6 deg | 89.4, 104.9 deg | 68.9, 87.6 deg | buffer |
| Buffer settling to 0.1 mV, 0.4 V step | at most 180 ns | 118.9 ns | 136.8 ns | 92.9 ns | buffer_settle |
| Buffer offset at 0.7 to 1.1 V (worst) | within 0.5 mV | -0.17 mV | -0.29 mV | -0.10 mV | buffer_settle |
| Buffer open-loop gain | at least 70 dB | 79.0 dB | 76.5 dB | 79.2 dB | buffer_settle |
| Comparator decision at 1 LSB | at most 10 ns | 3.15 ns | 3.49 ns | 3.24 ns | comparator |
| Hold switch resistance | at most 1.8 kOhm | 0.72 kOhm | 1.31 kOhm | 0.30 kOhm | sample_hold |
| Hold injection at 0.7, 0.9, 1.1 V | within 0.5 mV | 0.76, 1.93, 0.41 mV | 0.82, 0.95, 0.28 mV | 0.44, 2.29, 2.47 mV | sample_hold |
| Hold settling, 0.7 to 1.1 V step | | 0.36 mV | 2.62 mV | 0.20 mV | sample_hold |
| Path gain difference | within 0.5% | -0.26% | -0.95% | +0.40% | core |
| Baseline offset of I_C before trim | | 32 nA | -22 nA | 296 nA | core |
| Input noise per decision (estimate) | 0.35 mV target | 2.34 mV | 1.97 mV | 2.53 mV | noise |

The noise figure is an estimate from `.noise` on a tracking cell, referred to the input and taken over two samples. ngspice devices are silent in transient, so no transient run shows it, and the comparator's own noise is not in it.

Rows still missed, and every part not built yet, stand in `signoff/pending`, which `signoff run` prints. The reasons behind each miss are in the notes under `doc/failures/`, and the review of the plan is in `doc/design_review.rst`.

### Run time

The pulse bench (6.5 us) took 663 s of CPU at tt, 102 s per simulated us, against a budget of 100 s, and the ripple bench (7.6 us, nominal matching) 730 s, 96 s per us. Both were timed with `/usr/bin/time` on ngspice at tt on 2026-12-22, the pulse deck with a few more nodes saved for debugging and the ripple deck before the last change to the input switch. `.ci/run` on a clean clone took 1289 s (21.5 minutes) of wall time on 8 cores on 2026-12-22 and ended in SIGNOFF OPEN.

## Set-up

On a fresh machine, from the project's root:

```
make pulse      # builds cal_fsm for d_cosim and runs the channel's pulse bench at tt (about 11 minutes)
make test       # the tests that CI runs: RTL build, Verilator lint, pytest, stimulus regeneration
```

`.ci/run` installs what it needs, runs `make test`, and then `signoff run` on every configuration in `signoff/`.

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Verilator, GNU make, patch and Python 3 with pytest. The SKY130 PDK is read from `$PDK_ROOT` (sky130A). Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that what failed is on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top cell `ninlatch` |
| `rtl/cal_fsm.sv` | calibration state machine, run in ngspice through d_cosim |
| `benches/` | ngspice decks, the d_cosim wrapper and the stimulus generator |
| `tests/` | pytest cases, generated stimuli in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review and the notes on design failures |

| Bench | Deck | Figures |
|---|---|---|
| pulse | `benches/pulse.sp` | captured, settle_us, peak errors, flag_delay_ns, power_mw, code |
| ripple | `benches/ripple.sp` | false_flags, code, baseline_clocks |
| hold | `benches/hold.sp` | droop_mv, held_error_mv |
| buffer | `benches/buffer.sp` | phase_margin_deg (stage on and off), ugf_mhz, gain_db |
| buffer_settle | `benches/readout_buffer_settle.sp` | settle_ns, offset_mv, gain_db, current_ua |
| comparator | `benches/comparator_decision.sp` | decision_ns, decision_ok, trip_na |
| sample_hold | `benches/sample_hold_settle.sp` | settle_error_mv, ron_kohm, inject_*_mv |
| core | `benches/core_sample.sp` | offset_na, ramp_error_pct, gain_difference_pct |
| noise | `benches/noise_estimate.sp` | noise_sample_mv, noise_decision_mv (estimates) |

The pulse and hold stimuli in `tests/cases/` are written by `benches/make_stimulus.py` (CR-RC4, 250 ns FWHM, 1 ns points); `make test` regenerates them and fails if they differ.

## Channel timing

| Item | Value |
|---|---|
| Clock | 40 MHz, T = 25 ns |
| Compare phase | first half of the period; RISE is latched at its end |
| Sample phase | second half; one cell and one hold capacitor track, both open at the next rising edge |
| Arming | three consecutive RISE |
| Freeze and FLAG | first !RISE while armed |
| Blocking | ARM, FREEZE and FLAG held clear during calibration and two clocks after it |
| Calibration | 5 steps of 2 settle and 16 observe clocks, final code = smallest quiet code + 2, saturating at 31 with CAL_SAT |
