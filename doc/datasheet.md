# Ninlatch peak-detect channel

Ninlatch is one channel of a SKY130 photon-counting readout chip. It takes the shaped pulse of a CdTe pixel, finds its peak in the current domain, holds the peak amplitude for the chip's 2 pF sampling stage and raises FLAG. It calibrates its own threshold at power-up and runs from a 40 MHz clock at 1.62 to 1.98 V and -40 to 85 C.

A degenerated transconductor turns the input into a current. Two switched-current cells keep the last two samples on their gate capacitance, and a rotator sends the newest through a PMOS mirror into X and the previous one through the cells' own NMOS path out of X. A 5-bit DAC sinks I_level at X, so the comparator sees I_C(n) = I_in(n) - I_in(n-1) - I_level once a clock. ARM is set after three RISE, and the first !RISE while armed freezes the capacitor that holds the voltage of t(n-1) and switches it to the readout buffer. At power-up cal_fsm holds the input at VBL and finds the smallest quiet DAC code by a 5-step binary search, then adds two codes of margin.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | input | shaped pulse, 0.7 V baseline, 0.15 to 0.4 V peaks, 1 kOhm source |
| VBL | input | 0.7 V baseline, connected to the input during calibration |
| IBIAS | input | 10 uA from the chip's bias generator (bandgap voltage over res_high_po) |
| CLK | input | 40 MHz clock |
| RST_N | input | active-low reset; its release starts calibration |
| CLR | input | clears FLAG and re-arms the channel after readout |
| FLAG | output | high while a peak is held |
| VOUT | output | held peak, buffered into the 2 pF sampling stage |
| CAL_DONE | output | calibration finished and the code fixed |
| CAL_SAT | output | the trim saturated at code 31 |

## Timing

| Item | Value |
|---|---|
| Clock | 40 MHz, T = 25 ns, one sampling instant of current and voltage at each rising edge |
| Compare phase | from the comparator's release, 5.2 to 7.4 ns after the rising edge, to RISE's latch one delay gate after the falling edge (0.7 to 1.2 ns) |
| Sample phase | second half of the period; one cell and one hold capacitor track the input |
| Flag | first !RISE after three RISE; 31.8 to 66.4 ns after the true peak over both phase sweeps, and up to 69.5 ns in the mismatch runs |
| Readout | the sampling stage may close 20 ns after FLAG; CLR re-arms the channel |
| Calibration | 16 clocks of start, then 5 steps of 2 settle and 16 observe clocks; final code = smallest quiet code + 2, CAL_SAT at 31; 2.63 us from reset release |
| Blocking | ARM, FREEZE and FLAG are held clear during calibration and for two clocks after it |

The start wait lets both cells track the baseline before the first trial, because the rotator is held in reset and the second cell's gate would otherwise still be charging.

The trim holds near the supply and temperature at reset release. A typical die trimmed at -40 C and 1.62 V (code 11) and then run at 85 C and 1.98 V with that code, where calibration would set 18, raises RISE on every baseline clock and so stays armed between pulses. In that run it raised no FLAG without a pulse and held a 0.15 V pulse within 0.01 mV, but without ripple and with silent devices, and its threshold lies 7 codes below the one that calibration sets there, so RST_N should be pulsed to trim again after a change as large as this. A die trimmed at 27 C and 1.8 V (code 15) and warmed to 85 C at 1.8 V kept RISE low on every baseline clock and held the same pulse 0.68 mV low (`make held-code`, extracted, 2026-12-24).

## Performance

Every figure below names its source. "Extracted" means the channel with delay_line, path_mirrors, comparator and sample_hold simulated from their extracted layouts (capacitance only), the kit's logic cells from the extracted netlists of the kit's own cell layouts, and the other blocks as schematics with estimated wire loads. All figures are at nominal matching unless stated. Unless noted, the run is `signoff run signoff/ninlatch.toml` in the clean-clone CI run of 2026-12-24 on the commit "Run the phase, crossing, voltage-path and model sweeps on the reordered phase_gen and bring the documents in line with the extracted logic cells".

| Specification row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Held peak error, 0.15 V pulse | 2% + 2 mV = 5.0 mV | 0.62 mV | 1.81 mV | 0.58 mV | pulse bench, extracted |
| Held peak error, 0.25 V pulse | 7.0 mV | 1.43 mV | 4.55 mV | 1.02 mV | pulse bench, extracted |
| Held peak error, 0.4 V pulse | 10.0 mV | 6.11 mV | 5.67 mV | 5.34 mV | pulse bench, extracted |
| Held peak error, 0.15 V peak 1 ns before a sampling edge | 5.0 mV | | 1.83 mV | | late bench, extracted |
| Flag after the true peak (0.15, 0.25, 0.4 V) | at most 100 ns | 58.7, 44.5, 60.8 ns | 59.3, 45.0, 61.3 ns | 58.6, 44.3, 60.6 ns | pulse bench, extracted |
| False flags over 200 baseline clocks with 5 mV 1 MHz ripple, after trim, 8 mismatch samples | 0 | 0 | not run | not run | ripple bench, extracted |
| Calibration settled after reset release | at most 3 us | 2.63 us | 2.63 us | 2.63 us | pulse bench, extracted |
| Hold droop over 2 us | at most 2 mV | 0.12 mV | 0.11 mV | 0.16 mV | hold bench, extracted sample_hold |
| Average power at 1 Mcount/s | at most 0.8 mW at tt | 0.589 mW | 0.440 mW | 0.780 mW | pulse bench, extracted |
| Peak error above 0.3 V (stretch) | at most 1% | 1.53%, not met | 1.42% | 1.34% | pulse bench, extracted |
| 125 ns pulses at 80 MHz (stretch) | none missed | 16 of 16 missed | 16 of 16 | 3 of 16 | model bench, model |
| Model against transistors on peak error | at most 0.5% of the peak | 0.276% | | | model bench, model and extracted |

The held error is negative: the channel holds the voltage sample of a clock edge next to the peak, the last one before it or, past a phase that depends on the corner, the first one after it, plus the injection of the hold switch and the buffer offset. The worst case lies next to the phase where the kept sample moves from one to the other. The pulse bench puts the 0.15 V and 0.4 V peaks 17 and 15 ns after a clock edge, which is not the worst phase, and the late bench puts one 0.15 V peak 1 ns before an edge at ss_cold. Over sixteen phases of two periods, so in both rotations of the delay line (`make phase`, extracted, 2026-12-24), all 96 captures hold their limits, and so do the 60 captures in 0.5 ns steps after each rotation's last phase before the kept sample moves a period (`make phase-fine`). The error is largest next to that move, which lies 9.4 to 19.3 ns after a rising edge depending on the corner, amplitude and rotation, and the worst figures over both sweeps are 1.77, 3.52 and 1.85 mV at 0.15 V and 7.61, 7.47 and 6.54 mV at 0.4 V at tt, ss_cold and ff_hot. Where the move falls inside a 0.5 ns step the true worst lies between two runs and was not sampled. Over 64 amplitudes at random phases the model holds 64 of 64 at every corner, at worst 7.32 mV at 0.384 V at tt (`make linearity`, model, 2026-12-24).

![Held peak against amplitude](plots/linearity.png)

![Peak error against clock phase](plots/phase.png)

Other figures of the blocks, all from the same run:

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Buffer phase margin, sampling stage connected and open | at least 60 deg | 79.2, 95.6 deg | 89.4, 105 deg | 68.9, 87.6 deg | buffer bench, schematic |
| Buffer settling to 0.1 mV after a 0.4 V step | at most 180 ns | 119 ns | 137 ns | 93 ns | buffer_settle bench, schematic |
| Buffer offset, worst of 0.7, 0.9, 1.1 V | within 0.5 mV | -0.17 mV | -0.29 mV | -0.10 mV | buffer_settle bench, schematic |
| Comparator decision at 1 LSB (50 nA) | at most 10 ns | 6.72 ns | 6.94 ns | 6.96 ns | comparator bench, extracted |
| Hold switch resistance | at most 1.8 kOhm | 0.85 kOhm | 1.41 kOhm | 0.38 kOhm | sample_hold bench, extracted |
| Hold injection at 0.9 V and 1.1 V | within 0.5 mV | 1.34, -0.06 mV | 0.47, -0.10 mV | 1.55, 1.74 mV | sample_hold bench, extracted |
| Path gain difference, worst of 22, 45 and 55 uA with X at the comparator's level | within 0.5% | -1.05% | -1.50% | -2.68% | core bench, extracted |
| Trim code, nominal matching | 15 to 21 | 15 | 21 | 18 | pulse bench, extracted |
| CAL_SAT at the end of calibration, nominal matching | low | low | low | low | pulse bench, extracted |

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so no transient figure above includes noise. The decision noise is an estimate from `.noise` on a tracking cell, weighted by 4 sin^2(pi f T), the variance of the difference of two samples one period apart, and referred to the input through Gm. It is 0.33, 0.26 and 0.43 mV rms at tt, ss_cold and ff_hot (noise bench, extracted delay_line). The comparator's own noise is not in it. The model carries it as one seeded Gaussian draw a decision, and over 100,026 baseline clocks with the 5 mV 1 MHz ripple it raised no FLAG at any of the three corners (`make falseflags`, model, seed 1).

## Mismatch and calibration spread

The offset at the baseline is trimmed at power-up, so mismatch shows as a spread of trim codes and of peak errors. Over eight fixed mismatch seeds at tt:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Trim code, transistors (ripple bench, CI) | 16 | 18 | 15 | 14 | 26 | 15 | 22 | 8 |
| Trim code, model (`make calspread`) | 18 | 17 | 16 | 15 | 25 | 15 | 22 | 8 |
| 0.15 V peak error, transistors (`make mismatch`) | 2.61 mV | 1.52 mV | 1.12 mV | 2.32 mV | 3.61 mV | 3.71 mV | 1.48 mV | 1.81 mV |
| 0.25 V peak error, transistors (`make mismatch`) | 3.75 mV | 3.17 mV | 0.35 mV | 3.36 mV | 8.28 mV | 4.72 mV | 6.23 mV | 1.48 mV |
| 0.4 V peak error, transistors (`make mismatch`) | 8.13 mV | 4.12 mV | 4.41 mV | 7.80 mV | 9.20 mV | 9.18 mV | 7.12 mV | 8.04 mV |
| Path gain difference at 45 uA (`make calspread`, core bench) | -0.60% | -4.04% | 0.90% | 1.25% | -1.57% | -0.20% | 0.13% | -0.10% |

Every run is extracted (core, sample_hold and the kit's logic cells, 2026-12-24), and the model takes its parameters from block runs with each seed. No seed saturates the trim, none raised a false flag, and every seed captured its three pulses. Seven of eight seeds hold every peak-error limit. Seed 5 holds the 0.25 V pulse 8.28 mV off against 7.0 mV: it flags that pulse one period later than the nominal die, as seeds 2 and 7 do; what makes its error larger than theirs was not measured. The nominal trim code is 15 at tt, 21 at ss_cold and 18 at ff_hot, and the seeds spread from 8 to 26 about the tt code, so every corner keeps range inside 3 to 29 for a spread like this one. The model's codes follow the transistors' within two codes. The path gain difference spreads with a sigma of 1.66% about -0.53%. In the model at tt a gain difference of +4.42% (3 sigma of the earlier spread) raised the 0.4 V error to 20.5 mV (`make calspread` parameters of 2026-12-23, the earlier phase_gen), and that case has not been rerun. A sensitivity run on that earlier circuit put about 97% of the offset variance in the newest-sample PMOS mirror (`make contributors` at tt, 2026-12-23, see the note on the offset contributors).

![Calibration spread](plots/calspread.png)

## Real-number model

The model in `model/` forms I_C(n) from two sampled cell currents with the path gain difference, the offset and the alternating difference between the two rotations, and runs the unchanged cal_fsm. Every parameter comes from block runs that the model bench makes at its own corner. Its agreement with the extracted channel at tt is 0.276% of the peak at the worst of the three pulses (0.25 V), against 0.5%. Every pulse is held low, by the amounts below in mV (model bench, same run as Performance):

| Pulse | Model, tt | Extracted channel, tt | Model, ss_cold | Model, ff_hot |
|---|---|---|---|---|
| 0.15 V | 0.32 | 0.62 | 0.84 | 0.62 |
| 0.25 V | 2.12 | 1.43 | 3.18 | 2.07 |
| 0.4 V | 5.33 | 6.11 | 9.60 | 8.58 |
| Trim code | 15 | 15 | 19 | 19 |

The model trims to 19 at ss_cold and ff_hot, where the extracted channel trims to 21 and 18. That difference is not explained yet and stands open, and agreement is judged at tt only. At 80 MHz the model misses all 16 of the 125 ns pulses at tt (each counts as missed when it is not flagged once within 100 ns or is held outside 2% + 2 mV). phase_gen's delays are fixed, and the comparator's release alone, 7.4 ns after the edge at tt, takes more than half of the 12.5 ns period. The fast capture is a stretch row and gates nothing.

## Calibration logic

cal_fsm goes through the stock OpenROAD flow on sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, a 40 MHz clock and a 5% derate. The routed block has 170 instances, 20 of them flip-flops, in 1441 um2.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Worst setup slack, slow | at least 0 ns | 10.85 ns | flow bench, CI |
| Worst hold slack, fast | at least 0 ns | 0.28 ns | flow bench, CI |
| Routing and antenna violations | 0 | 0 | flow bench, CI |
| Failed checks of the self-checking bench around the model | 0 | 0 of 135 checks in 12 cases | logic bench, CI |
| Outputs unknown after reset | 0 | 0 | logic bench, CI |

## Layout

| Block | Size (um) | Row of its own (extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| delay_line | 82.6 x 56.6 | noise per decision, at most 0.5 mV (estimate) | 0.33 mV | 0.26 mV | 0.43 mV |
| path_mirrors | 45.2 x 46.0 | mirror gain error, within 1% | -0.12% | -0.57% | -0.09% |
| comparator | 47.2 x 18.5 | decision at 1 LSB, at most 10 ns | 6.72 ns | 6.94 ns | 6.96 ns |
| sample_hold | 36.5 x 69.4 | hold switch resistance, at most 1.8 kOhm | 0.85 kOhm | 1.41 kOhm | 0.38 kOhm |

Each passes DRC with zero errors and LVS in its own configuration. The memory devices of cells A and B and the two mirror and cascode pairs are drawn in common centroid with dummies at the ends, and the held nodes of sample_hold are shielded from VI.

![delay_line](layout/delay_line.png) ![path_mirrors](layout/path_mirrors.png)

![comparator](layout/comparator.png) ![sample_hold](layout/sample_hold.png)

## Verification run time

The clean-clone CI (`.ci/run`, 8 cores, 2026-12-24) of the commit named under Performance took 3306 s (55 minutes) of wall time and 18937 s of CPU, against the 30 minutes that CI aims at. The pulse bench cost 154 to 189 s of CPU per simulated us and the ripple samples 141 to 172 s, against a budget of 100 s at tt. The README gives the breakdown.

## Open items

These are not met yet, and each stands in `signoff/pending` with its figure. No limit has been eased for any of them.

- The pulse bench keeps its 0.15 V and 0.4 V peaks 17 and 15 ns after a clock edge, which is not the worst phase. Over all phases every capture holds its limit, at worst 1.77, 3.52 and 1.85 mV at 0.15 V and 7.61, 7.47 and 6.54 mV at 0.4 V at tt, ss_cold and ff_hot (see Performance), and the phase sweep is not part of CI.
- Over eight mismatch seeds at tt, seed 5 holds the 0.25 V pulse 8.28 mV off against 7.0 mV (see Mismatch and calibration spread). The other seeds and that seed's 0.15 V and 0.4 V captures hold their limits.
- The path gain difference of the newest-sample path is -1.05 to -2.68% against 0.5% (worst of 22, 45 and 55 uA). It makes the threshold grow with the pulse amplitude, which is why the 0.4 V errors are larger than the 0.15 V ones.
- The hold switch's injection at 0.9 V and 1.1 V reaches 1.55 and 1.74 mV at ff_hot against 0.5 mV. The peak-error rows above include it.
- The compare phase, from the comparator's release to RISE's latch, is 6.1, 7.4 and 8.0 ns at tt, ss_cold and ff_hot (model bench's timing runs, extracted), and at tt it is shorter than the comparator's 6.72 ns decision at 1 LSB, so a current within about one LSB of the trip reads quiet there. The plan budgets a valid RISE at 1 LSB within the compare phase.
- At the crossings of the ranges the channel trims to 24, 14, 26 and 19 with nominal matching (`make crossings`, extracted, 2026-12-24). At ss with -40 C, 1.62 V and low resistors and capacitors three codes are left below 29, less than the spread of the eight mismatch seeds at tt; no mismatch run was made there.
- The clean-clone CI takes 55 minutes against its 30-minute aim, and the pulse bench 154 to 189 s of CPU per simulated us against 100 s (see Verification run time).
- The decision noise estimate is 0.43 mV rms at ff_hot against the 0.35 mV aim, and the 0.5 mV project row is met at every corner.
- The peak error above 0.3 V is 1.53% at tt against the 1% stretch row, and the fast capture misses 16 of 16 pulses at tt. Both are stretch rows and gate nothing.
