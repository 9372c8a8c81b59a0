# Newest-sample mirror with a driven gate

The newest-sample mirror copies the current I (5 to 55 uA) that the revised core's newest-sample common gate sinks from PIN into X, which the comparator holds between 0.86 and 0.95 V. The revision's present mirror (lvt w=12 l=1, diode at PIN) settles within a few nanoseconds but has a gain sigma of about 1.65% over mismatch. We wanted a copy that matches to 0.5% over mismatch and corners and whose gate settles within the 12.5 ns compare phase. The best candidate so far, `sweeps/newest_mirror/newest_mirror_coupled.spice`, matches to 0.25% and is stable at every corner, but it settles in 9 to 37 ns, and on the core bench it loses to the present mirror. **The revision keeps the present mirror** (see Choice). Everything here is schematic.

## Coupled candidate

The cell has the port list of path_mirrors (PX, PX_B, PD and PD_B unused), so it can stand in `sweeps/revision/path_mirrors.spice` as it is.

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IB | input | 5 uA sunk into the block, diode-connected by an nfet_01v8 w=1 l=2 |
| PIN | input | the common gate's drain sinks I from it |
| X | output | copy of I, sourced into the comparator node |
| PX, PX_B, PD, PD_B | input | kept for the drawn block, not connected |

- The mirror has six lvt units of w=6 l=3 a side (xin1 to xin6, xout1 to xout6). In exploratory runs over 24 seeds the gain sigma fell about as 1/L and hardly with W (0.30 to 0.39% for 12 to 48 um at l=3), so L sets the matching and W the headroom. Six units keep PG at 0.59 V at the ss_cold peak, above the follower's V_SG.
- Both sides have an equal w=48 l=0.5 cascode (xcin, xcout) on VC, so A and B sit at one level. VC hangs 0.24 V below PG on res_high_po (xrd1, xrd2) with a 5 uA sink, so the units' V_SD grows with their overdrive.
- PG is driven by a PMOS source follower (xfol, w=480 l=0.35, 70 uA, own well on PG). Its gate Y is coupled to PIN by a 0.45 pF MIM (xcc). PIN is the loop's only integrator, and nothing at PIN takes DC current, so the input side carries I exactly.
- A symmetric OTA with a 0.26 uA tail and a 1:19 output mirror (about 0.2 uS) sets the DC level of Y so that PIN sits at PT, a tap 0.12 V below PG. PIN therefore follows PG for every current, and the OTA only trims what the capacitive divider loses and the corner.
- 3.5 kOhm and 0.5 pF in series at PIN (xrz, xcx) set the crossover and put a zero under the follower's pole.

## Results

Schematic. The runs are:
- driven: `signoff sim sweeps/newest_mirror/mirror.toml driven_dc driven_step --corner tt,ss_cold,ff_hot --schematic -j 2 --samples 8 --out build/signoff/newest_mirror_driven`. The decks `driven_dc.sp` and `driven_step.sp` put the revised common gate (nfet_01v8_lvt w=40 l=0.5) under PIN, with its gate from a copy of the delay line's level (an eighth of a common gate over 40 kOhm at 5 uA, which gives 0.86, 0.91 and 0.82 V at tt, ss_cold and ff_hot). Margins are V_DS less the BSIM V_DSAT.
- core and mirror: `signoff sim sweeps/revision.toml core mirror --corner tt,ss_cold,ff_hot --schematic -j 2`, with the candidate in place of `sweeps/revision/path_mirrors.spice` (`build/sweeps/mirror_rev`) and with the present mirror (`build/sweeps/mirror_rev_base`).
- mirror samples: `signoff sim sweeps/revision.toml mirror --corner tt --schematic --samples 8` with the candidate in place (`build/sweeps/mirror_rev_samples`).
- trip: `signoff sim sweeps/revision.toml trip --corner tt,ss_cold,ff_hot --schematic -j 2`, with the candidate (`build/sweeps/mirror_rev_trip`) and with the present mirror (`build/sweeps/mirror_rev_base_trip`).

| Figure (driven run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gain error 5 to 45 uA, worst of X at 0.86, 0.9, 0.95 V (%) | -0.09 | -0.24 | +0.16 |
| Gain error 5 to 55 uA, same (%) | -0.11 | -0.26 | +0.15 |
| Slope 45 to 55 uA, same (%) | -0.21 | -0.38 | +0.08 |
| Gain sigma 5 to 55 uA, 8 seeds (%) | 0.25 | 0.29 | 0.21 |
| Offset at 5 uA, X at 0.9 V, nominal (nA) | +4.7 | -4.5 | +15.2 |
| PIN at 5 and 55 uA (V) | 1.10, 0.78 | 0.72, 0.46 | 1.47, 1.10 |
| Output unit margin at 55 uA, X at 0.95 V (V) | 0.137 | 0.152 | 0.113 |
| Output cascode margin at 55 uA, X at 0.95 V (V) | 0.211 | 0.121 | 0.322 |
| Input cascode margin at 5 and 55 uA (V) | 0.270, 0.379 | 0.502, 0.607 | 0.067, 0.176 |
| Common gate margin at 55 uA (V) | 0.455 | 0.134 | 0.780 |
| Y at 55 uA (V) | 0.66 | 0.094 | 1.21 |
| Gate capacitance at 22 uA (pF) | 1.04 | 1.03 | 1.03 |
| Gate time constant at 22 uA, driven and diode-connected (ns) | 0.87, 6.8 | 0.88, 5.5 | 0.93, 7.8 |
| Added power at 22 uA, supply less 2I (uW) | 131 | 106 | 146 |
| Settling to 0.1 uA, 20 to 30, 30 to 20 uA (ns) | 12.2, 9.3 | 15.8, 16.1 | 19.1, 22.0 |
| Settling to 0.1 uA, 5 to 15, 15 to 5 uA (ns) | 22.4, 34.9 | 25.4, 37.1 | 29.5, 27.5 |
| Overshoot, 20 to 30, 30 to 20, 5 to 15 uA (%) | 0.3, 0.4, 0.2 | 0.1, 0.1, 0.1 | 6.5, 7.7, 1.7 |

The added power is the follower's 70 uA and the three 5 uA bias branches. The IB input's 5 uA comes from the bias block as before. The channel's 0.546 mW at tt (datasheet) would grow by about 0.12 mW less the present mirror's three 2.5 uA branches, within the 0.8 mW limit.

The rows of `mirror.toml` give the same verdict: gain error, gain sigma and the three headroom rows are met, and the offset (15.2 nA at ff_hot), settling (worst 29.5 ns) and overshoot (6.5% at ff_hot) rows are missed. The offset at ff_hot comes from PIN sitting 0.57 V above X at the baseline, which the 0.5 um cascodes pass to A and B as a few millivolts.

| Figure (core, trip and mirror runs) | Present, tt | ss_cold | ff_hot | Coupled, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| Gain difference at 22, 45, 55 uA (%) | -0.13, -0.12, -0.16 | -0.40, -0.64, -0.77 | -0.70, +0.02, +0.14 | -0.88, -0.63, -0.64 | -0.72, -0.83, -1.00 | -1.08, -0.45, -0.33 |
| Slope from 45 to 55 uA (%) | -0.30 | -1.31 | +0.62 | -0.65 | -1.66 | +0.17 |
| Ramp error (%) | -5.7 | -6.6 | -10.1 | -15.3 | -15.2 | -16.1 |
| Offset at the baseline, core (nA) | -132 | -2 | -43 | +165 | +39 | +290 |
| Mirror bench gain error, 5 to 45 uA, X at 0.88 V (%) | -0.07 | -0.30 | -0.06 | -0.05 | -0.20 | +0.10 |
| Mirror bench offset at 5 uA (nA) | -175 | -3 | -152 | +4.7 | -3.9 | +12.9 |
| Mirror bench gain sigma, 8 seeds, tt (%) | | | | 0.27 | | |
| Trip code at code 16 (rotation difference, LSB) | 13.5 (5) | 18.5 (0) | 14.5 (2) | 16.5 (2) | -13.5 (0) | 19.5 (2) |

The present mirror's -175 and -152 nA of offset come from the difference between its 2.5 uA feed into PIN and the 2.5 uA that its cascode-gate step takes back out of PIN. The coupled candidate has no current into PIN and reads a few nanoamperes. Its gain difference in the core, though, is the settling error. The core bench reads I_C from 5 to 12 ns after each clock, and the coupled mirror is still 1 to 3% away from its final value there, which the 5 uA to 45 uA ramp shows as -15% of ramp error.

## Candidates

| | 36/3, coupled follower (`_coupled`) | 48/4, amplifier (`newest_mirror.spice`) | 96/4, amplifier (`_wide`) | 96/4, two followers (`_followers`) |
|---|---|---|---|---|
| Output cascode margin, ss_cold 55 uA, X at 0.95 V | 0.12 V (driven) | 0.20 V (gate) | 0.20 V (gate) | not run |
| Mirror unit margin at 55 uA, ss_cold, tt, ff_hot | 0.15, 0.14, 0.11 V (driven, X at 0.95 V) | 0.03, 0.02, -0.001 V (gate) | 0.11, 0.11, 0.11 V (gate) | V_SD 0.19 V at ss_cold (dc) |
| Gate time constant, driven | 0.87 to 0.93 ns at 22 uA (driven) | 1.7 to 3.3 ns (gate) | 2.9 to 6.2 ns (gate) | not run |
| Driver current | 70 uA follower, 0.26 uA OTA | 10 uA tail, 40 uA follower | 10 uA tail, 40 uA follower | 10 uA down, 40 uA up |
| Added power at tt | 131 uW (driven) | 110 uW (dc) | 110 uW (dc) | 106 uW (dc) |
| Gain error 5 to 55 uA, tt, ss_cold, ff_hot | -0.11, -0.26, +0.15% (driven) | +0.03, -0.22, +0.48% (dc) | +0.01, -0.10, +0.19% (dc) | +3.14, -0.86, -24.9% (dc) |
| Gain sigma, 8 seeds, tt | 0.25% (driven) | 0.18% (dc) | 0.23% (dc) | 0.40% (dc) |
| Offset at 5 uA, nominal, tt | 4.7 nA (driven) | 0.2 nA (dc) | 0.3 nA (dc) | 651 nA (dc) |
| Step response | stable, settles in 9 to 37 ns, up to 7.7% overshoot at ff_hot (driven) | oscillates (step) | oscillates (step) | oscillates at tt and ss_cold (step) |

The figures of the last three columns are from the earlier decks, which hold X at 0.9 V and put an nfet_01v8_lvt w=20 l=0.5 nf=2 with its gate at 0.8 V under PIN:
- dc: `signoff sim -j 3 -D candidate=C --out build/signoff/newest_mirrorT.dc sweeps/newest_mirror/mirror.toml dc --corner tt,ss_cold,ff_hot --samples 8`, deck `mirror_dc.sp`, with C empty for the 48/4 amplifier cell.
- step: the same with bench `step` and `--samples 0`, deck `mirror_step.sp`.
- gate: `sh sweeps/newest_mirror/gate_tau.sh CELL`, deck `gate_tau.sp`, at 5, 25 and 55 uA.

The amplifier candidates oscillate because PIN and the amplifier's output were both integrators (note on the oscillating gate loop). The two-follower driver's level shift grows from 0.1 V at ss_cold to 0.6 V at ff_hot, which pushes PIN into the input cascode at tt and ff_hot.

## Choice

The coupled candidate is the first driven mirror that is stable at every corner and holds the gain within 0.3% with a sigma of 0.25%. It does not replace the present mirror, because it settles 2 to 4 times slower than the compare phase allows, and in the core its settling error (-0.9 to -1.1% of gain difference at 22 uA) is larger than the present mirror's whole error at nominal (-0.16 to -0.77%). At ss_cold the trip bench also starts it from an operating point that it leaves only slowly (see below).

## Open problems

- Settling. The loop can't cross over much above 40 to 70 MHz, because the follower's pole (0.9 ns) and the l=3 units' own lag sit close to it, and the units' gm changes threefold over the current range (note on the settling of the mirror). Ways not tried yet: more follower current, cancelling the units' drain-charge lag with a capacitor from an inverted copy of PG into the input side, or a mirror whose speed does not depend on the matched devices.
- Start-up. The level of Y lives on xcc and is trimmed by a 7 nA OTA. From zero current the core bench at tt brings the mirror to its baseline level within about 300 ns (exploratory run of the core deck), but PIN then drifts for microseconds. On the trip bench at ss_cold the candidate gave an offset of -1.2 uA (trip code -13.5), so it had not reached its level there. Its level needs a start that does not rest on the slow OTA.
- Offset at ff_hot. 15 nA at the baseline from PIN's distance to X. Longer cascodes (l=1.5, w=96) halve it at the cost of the input side's speed.
- The driven benches hold X with a voltage source. There is no comparator load on X and no switch at SN, the common gate's source.
- `signoff sim` runs the eight mismatch samples at every corner given with `--corner`, and on the step bench too, though only the gain_sigma row names samples. The ss_cold and ff_hot sigmas above come from those extra samples.
