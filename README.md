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

The core (delay_line, path_mirrors and comparator) and sample_hold are drawn in Magic from the kit's device generators and extracted with capacitance only. Each has its own configuration of kind analog with zero DRC errors, an LVS match and one row of its own. Every channel bench simulates those four extracted netlists, and the other blocks stay schematics with estimated wire loads. Every figure below comes from `signoff run signoff/ninlatch.toml` in the clean-clone CI run of 2026-12-23 (commit "Back to the 10-unit pedestal, record the calibration start-up fault as open"), whose run folders are `build/signoff/ninlatch/spec/BENCH/CORNER`, with nominal matching except the ripple bench (eight fixed-seed mismatch samples at tt).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Pulses captured | 3 | 3 | 3 | 3 | pulse |
| Peak error, 0.15 V | at most 5.0 mV | 1.19 mV | 5.12 mV (open) | 0.69 mV | pulse |
| Peak error, 0.25 V | at most 7.0 mV | 0.86 mV | 4.80 mV | 0.09 mV | pulse |
| Peak error, 0.4 V | at most 10.0 mV | 7.45 mV | 8.54 mV | 4.88 mV | pulse |
| Peak error, 0.4 V (stretch) | at most 1% | 1.86% | 2.13% | 1.22% | pulse |
| Flag delay (0.15, 0.25, 0.4 V) | 0 to 100 ns | 33.5, 44.3, 35.5 ns | 33.8, 44.6, 35.8 ns | 33.4, 44.1, 35.4 ns | pulse |
| Calibration settled | at most 3 us | 2.25 us | 2.25 us | 2.25 us | pulse |
| Trim code, nominal matching | 15 to 21 | 18 | 22 (open) | 18 | pulse |
| Average power | at most 0.8 mW at tt | 0.545 mW | 0.405 mW | 0.724 mW | pulse |
| False flags, 8 mismatch samples | 0 | 0 | not run | not run | ripple |
| Trim code, 8 mismatch samples | 3 to 29 | 18 to 26 (19, 18, 20, 18, 26, 18, 26, 18) | not run | not run | ripple |
| Hold droop over 2 us | at most 2 mV | 0.12 mV | 0.11 mV | 0.16 mV | hold |
| Buffer phase margin, stage on, off | at least 60 deg | 79.2, 95.6 deg | 89.4, 105 deg | 68.9, 87.6 deg | buffer |
| Buffer settling to 0.1 mV, 0.4 V step | at most 180 ns | 119 ns | 137 ns | 93 ns | buffer_settle |
| Buffer offset at 0.7 to 1.1 V (worst) | within 0.5 mV | -0.17 mV | -0.30 mV | -0.10 mV | buffer_settle |
| Buffer open-loop gain | at least 70 dB | 79.0 dB | 76.5 dB | 79.2 dB | buffer_settle |
| Comparator decision at 1 LSB | at most 10 ns | 6.67 ns | 6.88 ns | 6.92 ns | comparator |
| Hold switch resistance | at most 1.8 kOhm | 0.85 kOhm | 1.41 kOhm | 0.38 kOhm | sample_hold |
| Hold injection at 0.7, 0.9, 1.1 V | within 0.5 mV | 0.31, 1.41, -0.06 mV | 0.44, 0.47, -0.12 mV | -0.09, 1.70, 1.85 mV | sample_hold |
| Path gain difference (ramp error beside it) | within 0.5% | -0.84% (-14.4%) | -1.29% (-16.6%) | -1.21% (-23.4%) | core |
| Mirror gain error, 5 to 45 uA | within 1% | -0.12% | -0.57% | -0.09% | mirror |
| Input noise per decision (estimate) | at most 0.5 mV, stretch 0.35 mV | 0.33 mV | 0.26 mV | 0.43 mV | noise |

The trim codes do not follow the offset yet. Cell B's memory gate is still charging during the first calibration step, so code 15 always reads noisy and the search starts from 16 (see the note on calibration start-up). The 0.15 V error at ss_cold has been 5.12 mV since the core was drawn, against 4.12 mV with every block a schematic (pulse bench at ss_cold, `signoff sim --schematic`, 2026-12-23). Both stand open in `signoff/pending`.

The noise figures are estimates from `.noise` on a tracking cell, weighted by the variance of the difference of two samples one period apart and referred to the input. ngspice devices are silent in transient, so no transient run shows them, and the comparator's own noise is not in them.

Rows still missed, and every part not built yet, stand in `signoff/pending`, which `signoff run` prints. The reasons behind each miss are in the notes under `doc/failures/`, the review of the plan and of its revision is in `doc/design_review.rst`, and the crossings of the specification's ranges are in `doc/crossings.md`.

### Drawn blocks

| Block | Size (um) | Row of its own (extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| delay_line | 82.6 x 56.6 | noise per decision, at most 0.5 mV (estimate) | 0.33 mV | 0.26 mV | 0.43 mV |
| path_mirrors | 45.2 x 46.0 | mirror gain error, within 1% | -0.12% | -0.57% | -0.09% |
| comparator | 47.2 x 18.5 | decision at 1 LSB, at most 10 ns | 6.67 ns | 6.88 ns | 6.92 ns |
| sample_hold | 36.5 x 69.4 | hold switch resistance, at most 1.8 kOhm | 0.85 kOhm | 1.41 kOhm | 0.38 kOhm |

The memory devices of cells A and B (four w=20 l=4 units each, with the input dummy's units at the ends) and the two mirror and cascode pairs are drawn in common centroid. The held nodes of sample_hold are shielded from VI, which couples 0.39 fF to each capacitor and 0.23 fF to the buffer input (extracted). The comparator's configuration holds the planted layout fault, a dummy whose connection was left out, which LVS catches. `make plots` writes the pictures in `doc/layout/` with KLayout from the built layouts.

### Sweeps outside CI

These are make targets with the configuration `sweeps/sweeps.toml`, which includes the channel's. They ran on 2026-12-23 with the extracted core, but before the trim DAC was rebuilt from equal units (see the note on the DAC), so their trim codes show the old DAC's step at code 16.

Phase sweep (`make phase`): the 0.15 V and 0.4 V pulses at eight phases of the period, 3.125 ns apart, after calibration, peak error in mV against 5.0 and 10.0 mV.

| Corner, amplitude | Phase 0 to 7 | Worst | Met |
|---|---|---|---|
| tt, 0.15 V | 3.50, 0.51, 0.28, 0.09, 0.42, 0.98, 1.69, 2.47 | 3.50 | 8 of 8 |
| tt, 0.4 V | 3.61, 3.73, 4.17, 5.02, 6.21, 7.79, 4.36, 3.82 | 7.79 | 8 of 8 |
| ss_cold, 0.15 V | 2.03, 2.31, 2.74, 3.26, 3.95, 4.75, 5.70, 6.74 | 6.74 | 6 of 8 |
| ss_cold, 0.4 V | 3.74, 4.02, 4.66, 5.69, 7.11, 8.93, 11.16, 3.79 | 11.16 | 7 of 8 |
| ff_hot, 0.15 V | 2.96, 4.10, 5.40, 6.84, 0.01, 0.52, 1.21, 1.94 | 6.84 | 6 of 8 |
| ff_hot, 0.4 V | 1.65, 1.64, 1.97, 2.70, 3.75, 5.21, 7.05, 1.99 | 7.05 | 8 of 8 |

Every pulse raised a flag 16 to 57 ns after its peak. Whether each raised exactly one was not printed (see below). Five of the 48 errors miss their limit, at ss_cold and ff_hot. The error grows with the phase until the kept sample moves to the next period, and the misses lie at the far end of that range, which the threshold's growth with amplitude (the open path gain difference) stretches. The summary figures of these runs were not printed, because the deck read the amplitude in a way that ngspice's control section cannot, so the table is read from each run's lines. The deck is mended, and the sweep has not been run again since.

Pulse bench over mismatch (`make mismatch`, eight fixed seeds at tt, peak errors in mV against 5.0, 7.0 and 10.0 mV):

| Seed | 0.15 V | 0.25 V | 0.4 V | Trim code | Flag delays (ns) |
|---|---|---|---|---|---|
| nominal | 1.19 | 0.86 | 7.45 | 18 | 33.5, 44.3, 35.5 |
| 1 | 2.70 | 2.27 | 8.87 | 18 | 33.5, 44.3, 35.5 |
| 2 | 4.49 | 4.06 | 8.49 | 18 | 33.5, 44.2, 60.5 |
| 3 | 0.14 | 0.55 | 6.04 | 18 | 33.5, 44.3, 35.5 |
| 4 | 0.15 | 0.21 | 6.35 | 18 | 33.5, 44.3, 35.5 |
| 5 | 3.08 | 2.70 | 7.03 | 26 | 33.5, 44.3, 60.5 |
| 6 | 1.06 | 0.67 | 7.28 | 18 | 33.5, 44.3, 35.5 |
| 7 | 3.62 | 3.21 | 8.13 | 26 | 33.5, 44.3, 60.5 |
| 8 | 14.54 | 14.20 | 10.45 | 18 | 8.5, 19.3, 35.5 |

Every seed captured its three pulses. Seven of eight hold every limit. Seed 8 flagged the 0.15 V and 0.25 V pulses one period early and misses all three limits. Its trim code was 18, the code that the old DAC's 3.4 LSB step below code 16 gave most seeds, so its threshold can have been up to about 3 LSB above the intended two codes of margin. That explanation was not checked by a run. The sweep has not been repeated with the rebuilt DAC, and the gain sigma of the newest-sample path over these seeds was not extracted.

### Run time

The pulse bench at tt with the extracted core took 757 s of CPU for 6.5 us, 116 s per simulated us against a budget of 100 s. It was timed with `/usr/bin/time` on `signoff sim` while a CI run shared the machine, so it reads somewhat high. `.ci/run` on a clean clone took 1560 s (26 minutes) of wall time on 8 cores on 2026-12-23 and ended in SIGNOFF OPEN for the channel and SIGNOFF PASS for each of the four drawn blocks.

## Set-up## Set-up

On a fresh machine, from the project's root:

```
make pulse      # builds cal_fsm for d_cosim and runs the channel's pulse bench at tt (about 15 minutes)
make test       # the tests that CI runs: RTL build, Verilator lint, pytest, stimulus regeneration
make layout     # the four drawn blocks, from layout/*.tcl into build/layout with Magic
make phase      # phase sweep at three corners (about 30 minutes on 8 cores)
make mismatch   # pulse bench over eight mismatch seeds at tt (about 35 minutes on 8 cores)
make crossings  # each block's short bench at four crossings of the ranges
```

`.ci/run` installs what it needs, runs `make test` and `make layout`, and then `signoff run` on every configuration in `signoff/`.

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Verilator, Magic, KLayout, GNU make, patch and Python 3 with pytest. The SKY130 PDK is read from `$PDK_ROOT` (sky130A). Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that what failed is on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top cell `ninlatch` |
| `layout/` | one Magic script a drawn block, and the script that plots them |
| `rtl/cal_fsm.sv` | calibration state machine, run in ngspice through d_cosim |
| `benches/` | ngspice decks, the d_cosim wrapper and the stimulus generator |
| `tests/` | pytest cases, generated stimuli in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the channel's configuration, one configuration a drawn block, the locked limits and the pending list |
| `sweeps/` | the configuration of the sweeps outside CI |
| `doc/` | design review, crossings, notes on design failures, layout plots |

| Bench | Deck | Figures |
|---|---|---|
| pulse | `benches/pulse.sp` | captured, settle_us, peak errors, flag_delay_ns, power_mw, code |
| ripple | `benches/ripple.sp` | false_flags, code, baseline_clocks, cell_ua_done, cell_ua_later |
| hold | `benches/hold.sp` | droop_mv, held_error_mv |
| buffer | `benches/buffer.sp` | phase_margin_deg (stage on and off), ugf_mhz, gain_db |
| buffer_settle | `benches/readout_buffer_settle.sp` | settle_ns, offset_mv, gain_db, current_ua |
| comparator | `benches/comparator_decision.sp` | decision_ns, decision_ok, trip_na |
| sample_hold | `benches/sample_hold_settle.sp` | settle_error_mv, ron_kohm, inject_*_mv |
| core | `benches/core_sample.sp` | offset_na, ramp_error_pct, gain_difference_pct |
| noise | `benches/noise_estimate.sp` | noise_sample_mv, noise_decision_mv (estimates) |
| trip | `benches/trip_code.sp` | trip_code, offset_na, rotation_lsb |
| delay | `benches/delay_sample.sp` | held currents of both paths, cell_difference_pct |
| mirror | `benches/mirror_gain.sp` | gain_error_pct, offset_5ua_na |
| phase | `benches/phase_sweep.sp` | captured, worst_error_mv, min_margin_mv, worst_delay_ns (outside CI) |

The pulse, hold and phase stimuli in `tests/cases/` are written by `benches/make_stimulus.py` (CR-RC4, 250 ns FWHM, 1 ns points); `make test` regenerates them and fails if they differ.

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
