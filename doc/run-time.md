# Run time of the channel benches

The channel benches (pulse, ripple, phase sweep and the model bench's transistor run) simulate the whole channel with the four drawn blocks as extracted netlists and cal_fsm in Icarus through d_cosim. The plan allows 100 s of CPU per simulated us. The pulse bench at tt took 675 s of CPU for its 6.5 us with the default Sparse solver (104 s per us), and 533 s with KLU (82 s per us), with every printed figure unchanged. All four channel decks now set `.options klu`.

## Where the CPU goes

The figures below are from ngspice's `rusage all` on a copy of the generated pulse deck at tt with KLU.

| Item | Value |
|---|---|
| Circuit equations | 3948 |
| Non-zeros, of which fill-in | 26208, 2977 |
| Accepted and rejected time points | 67843, 13775 |
| Newton iterations | 351624 (4.3 per time point) |
| Device load | 376 s (72%) |
| LU factor and solve | 66 s and 21 s (17%) |
| Truncation error and the rest (events, output) | 60 s (11%) |

Device evaluation dominates, so the CPU follows the number of Newton iterations. A longer step cap, looser tolerances or fewer devices would reduce it. A faster solver can only win back the 17% spent in the matrix.

## What sets the step

The time points of that run fall as follows within the 25 ns clock period.

- Between the clock edges (4 to 12 ns and 17 to 25 ns after the rising edge) the step sits at the 0.2 ns cap, 5 points a ns. These stretches hold 38% of the accepted points. At about 2.3 iterations a point (the stimulus trial below gives that figure) they take roughly a sixth of the iterations, an estimate.
- The 4 ns after each clock edge take the rest. Phase generation, the latches and flip-flops of flag_logic and the switched cells all move there, and the truncation error holds the step below 50 ps for a third of all accepted points. These edges cost the other five sixths of the iterations.
- While the pulses run (3.4 to 6.6 us) the stimulus's PWL points 1 ns apart are breakpoints. ngspice cuts the step after each breakpoint to a tenth of the last one and drops to first order, so the quiet stretches take 8 points a ns instead of 5. The pulse window has 291 points a period against 226 during calibration.
- Every rejected step failed the truncation-error test. Raising the Newton limit (`itl4=40`) left the step count unchanged to the last point.

## Changes tried

Each change was run at tt on a copy of the generated deck. The figures of the reference are 1.192, 0.8644 and 7.447 mV (peak errors), code 15, 3 captured, 3 flags and 0.54579 mW. The CPU of one run varies by up to 20% with the load on the machine (the same run took 519 s and 621 s), so the iteration count is given as the measure that does not depend on load.

| Change | Iterations | CPU (s) | Peak errors (mV) | Other figures | Kept |
|---|---|---|---|---|---|
| `.options klu` | 351624 | 522 (675 for Sparse in the same hour) | 1.192, 0.8644, 7.447 | unchanged to the last printed digit | yes |
| KLU and `bypass=1` | 352974 | 379 | 1.2078, 0.8844, 7.514 | power +0.02%, flag delays within 0.04 ps | no |
| KLU and a 0.3 ns step cap | 335274 | 578 | 1.1946, 0.8484, 7.444 | 0.4 V flag 2 ps earlier | no |
| KLU and `itl4=40` | 351624 | 624 | unchanged | unchanged | no effect |
| KLU, stimulus as a B source of the same PWL points | 330519 | 574 | 1.2764, 0.8618, 7.444 | power -0.05% | no (not a deck option) |

- KLU gives the same figures to every printed digit at tt, ss_cold and ff_hot, and takes about a fifth less CPU than Sparse. It is the only change kept.
- Bypass skips a device's evaluation while its terminal voltages move less than reltol times the voltage plus vntol, about 0.1 mV at the held node, and keeps its old charges meanwhile. It cut the CPU by a further 27% but raised all three peak errors by 0.016 to 0.067 mV. That is the size of the errors this bench measures, so it was not taken.
- A 0.3 ns cap saves the quiet points only and cut the iterations by 5%. It moved the 0.25 V error by 0.016 mV and the 0.4 V flag by 2 ps, and a 5% gain does not pay for a figure that moves with the cap.
- A B source with `pwl(time, ...)` makes no breakpoints. It cut the accepted points by 14% and the iterations by 6%, and moved the 0.15 V error by 0.084 mV. The held voltages of a run therefore carry a numerical spread near 0.1 mV from the step history alone. The change would belong to the stimulus subcircuit, not to the deck's options.
- Gear order above 2 was not tried, because ngspice's transient never raises the order past 2 whatever `maxord` says.

## Figures before and after

`signoff sim` of the pulse bench on 2026-12-23, Sparse with the decks as they were (the same figures as the clean-clone CI run) and KLU with the decks as they stand.

| Figure | tt, Sparse | tt, KLU | ss_cold, Sparse | ss_cold, KLU | ff_hot, Sparse | ff_hot, KLU |
|---|---|---|---|---|---|---|
| Peak error, 0.15 V (mV) | 1.192 | 1.192 | 5.12 | 5.12 | 0.6937 | 0.6937 |
| Peak error, 0.25 V (mV) | 0.8644 | 0.8644 | 4.8011 | 4.8011 | 0.0864 | 0.0864 |
| Peak error, 0.4 V (mV) | 7.447 | 7.447 | 8.536 | 8.536 | 4.88 | 4.88 |
| Trim code | 15 | 15 | 22 | 22 | 11 | 11 |
| Captured, flags | 3, 3 | 3, 3 | 3, 3 | 3, 3 | 3, 3 | 3, 3 |
| Average power (mW) | 0.54579 | 0.54579 | 0.40522 | 0.40522 | 0.72563 | 0.72563 |
| CPU (s) | 675 | 533 | | 496 | | 521 |
| CPU per simulated us (s) | 104 | 82 | | 76 | | 80 |

The CPU is user and system time of the whole `signoff sim` under `/usr/bin/time`, extraction included (about 10 s). The tt runs were made in the same hour on the shared machine. The Sparse CPU at ss_cold and ff_hot was not measured again.

## What would cut more

The edges of the clock cost most of the run, and no solver option reaches them without loosening the truncation-error or charge tolerance that the switched cells need. A run at the budget with margin needs fewer devices that switch at every edge (the kit flip-flops and latches of phase_gen and flag_logic are the main ones) or a shorter run.
