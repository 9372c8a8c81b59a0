# Trim code on the revised core

The trim code follows the net current into X on the baseline, read in the DAC's LSB. On the core revised around one readout level (schematic, `sweeps/revision/`) that current had three parts that did not scale with the LSB: the charge steps of the rotation, still settling when the comparator leaves its reset, a baseline cell current that ran from 5 to 12 uA over the corners, and the mismatch of the two step currents in path_mirrors. We took the baseline cell current from IBIAS in gm_stage, changed the phase generator so that no cell drain or common-gate source floats at the rotation, and raised the DAC's pedestal by three units. The nominal trim code on the revised core then lies near 16.5 to 19.5 and the rotations differ by at most 1 LSB.

The drawn core in the channel needs the opposite switch order at the rotation, since its IN, PIN and X sit at different levels and an overlap shorts them. So the phase generator, the pedestal and the gm_stage of the revised core are kept in `sweeps/trim/` with their configuration `sweeps/trim/trim.toml`. The gm_stage alone spreads the drawn core's trip codes over 5 codes instead of 13, but in the channel it takes one mismatch sample out of the trim code's range (see Drawn core), so the channel keeps its own.

## Results on the revised core

Trip bench, schematic. Before is `signoff sim sweeps/revision.toml trip --corner tt,ss_cold,ff_hot --schematic -j 2` on the previous commit, after is `signoff sim sweeps/trim/trim.toml trip --corner tt,ss_cold,ff_hot --schematic -j 2`. The baseline cell current is the front-end bench's cell_na_700 (VIN at 0.7 V, cell A of the revised delay line tracking), from `signoff sim CFG front noise --corner C --schematic -j 1` one corner at a time, where CFG includes `sweeps/revision.toml` and adds `benches/model_front.sp` and `benches/noise_estimate.sp` as benches (with the previous gm_stage through a scratch copy for the before columns).

| Figure | Before, tt | ss_cold | ff_hot | After, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| trip_code | 13.5 | 18.5 | 14.5 | 14.5 | 16.5 | 17.5 |
| rotation_lsb | 5 | 0 | 2 | 1 | 1 | 0 |
| Baseline cell current (uA) | 7.07 | 5.04 | 12.12 | 5.71 | 4.88 | 6.78 |
| LSB (nA) | 51.35 | 40.95 | 63.93 | 51.35 | 40.94 | 63.93 |
| Cell current over LSB | 138 | 123 | 190 | 111 | 119 | 106 |

The calibration adds two codes to the smallest quiet code, so the trim code would be about 16.5, 18.5 and 19.5, inside 15 to 21. This is an estimate from the trip bench. The pulse bench, which the row trim_code_nominal reads, runs the drawn core and was not run on the revised one.

## What moves the code

We ran the trip bench's circuit at code 16 with no test current for 1 us and averaged each device's current over the last 16 periods, for each rotation and for the reset and compare windows (schematic, revision before the changes).

- The step currents of path_mirrors. The 2.5 uA that xb8 feeds into PIN and the 2.5 uA that xb1 draws through the step resistor come from differently ratioed mirrors. xb1 less xb8 was -194, -3 and -323 nA at tt, ss_cold and ff_hot, and the newest-sample mirror copies it into X, -3.8, -0.1 and -5.1 LSB. This part alone puts ss_cold 4 to 5 codes above tt and ff_hot (note on the step currents of the revised path mirrors).
- The rotation. Gaps and a one-sided glitch in the switch order left the previous-sample common gate's source without a sink for 0.18 ns, and at the release the recovery still moved 0.4 uA more into X than its settled value (tt). This set the rotation difference and much of the remaining offset (note on the switch order at the rotation).
- The baseline cell current. J was in triode at ff_hot and short by 1.4 to 2.8% at the other corners, and the flip output exceeded 1.4 times its diode by 14 to 24%, so the cells carried 12 uA at ff_hot (note on the J sink in triode). On the revised core the trip moves by -19 to -35 nA of offset for each uA of cell bias (attempts below).
- The comparator's reset level and release time. A later release did not move the ff_hot code (note on the later comparator release). The comparator's own trip current is 13 to 18 nA (comparator bench, extracted, in the note on the comparator's reset coupling), under half an LSB.

## Changes

| Cell | Change | Reason |
|---|---|---|
| gm_stage | lvt cascodes (xfc w=60, xfrc w=15, l=0.5) on the flip output and the replica's output, gate PCS from two lvt diodes at 5 uA | both outputs at one drain level near FD, so J follows the flip output |
| gm_stage | flip and replica outputs at 1.5 times their diodes (xf2 w=120, xfr2 w=30) | Gm into the delay line stays near 100 uS with the cascoded output |
| gm_stage | J copies nfet_01v8 w=16 l=1 over 24 kOhm, filter capacitor 0.25 pF | J saturated at ff_hot, filter corner kept with the larger J gates |
| gm_stage | cell bias xb3 w=2, equal to its diode | about 5 uA from IBIAS on the baseline |
| phase_gen, revised core | the cells are steered from the Q outputs of two equal flops (ROT and BNEW) | equal edges for cell A and cell B in both rotations |
| phase_gen, revised core | AP and BP stay on one delay gate after the rotation | the outgoing newest cell is on the previous-sample common gate before it leaves PIN's |
| phase_gen, revised core | TRK falls two delay gates after PS, DUM is the nand of the two delayed copies of PS | the dummy leaves the previous-sample common gate after the new previous cell joins it, and joins the tracking common gate before the sampled cell leaves it |
| phase_gen, revised core | AIN and BIN take the rotation two delay gates late | no glitch of the cell just out of tracking back onto the tracking common gate |
| level_dac, revised core | pedestal of 13 units instead of 10 | trim codes centred near 18 |

The J copies stay nfet_01v8, because the ripple bench reads their currents by the device's model name.

## Drawn core

Trip bench on the drawn core, extracted, `signoff sim signoff/ninlatch.toml trip --corner tt,ss_cold,ff_hot -j 2` with the cells of each row. Trip code (rotation difference in LSB):

| Cells | tt | ss_cold | ff_hot |
|---|---|---|---|
| previous gm_stage, pedestal of 13 units | 13.5 (5) | 21.5 (1) | 8.5 (5) |
| gm_stage of this change, drawn phase_gen, pedestal of 10 units | 14.5 (7) | 18.5 (1) | 13.5 (7) |
| the revised core's phase_gen and pedestal | 46.5 | 46.5 | 46.5 |
| two-flop rotator and late tracking selects, drawn switch order otherwise | 37.5 (0) | 18.5 (1) | 36.5 (0) |

46.5 means that no level of the ramp was quiet. The second row is what `cells/` now holds. Its codes would put the pulse bench's trim code near 16.5, 20.5 and 15.5, against 15, 22 and 11 in the pending list, and the rotation difference grows from 5 to 7 LSB at tt and ff_hot. The last two rows are in the note on the shared phase generator.

With this gm_stage and nothing else changed, the pulse bench at three corners, the model bench at tt and the ripple bench with 8 mismatch samples at tt on the channel with only this gm_stage changed (`signoff sim signoff/ninlatch.toml`, extracted core, 2026-12-24) the channel trimmed to 18, 26 and 17 at tt, ss_cold and ff_hot (15, 22 and 11 before), held the three pulses within 1.62, 1.38 and 7.87 mV at tt, 4.30, 3.85 and 8.19 mV at ss_cold and 1.52, 1.11 and 6.22 mV at ff_hot, and kept model_agreement at 0.471%. Over the 8 mismatch samples it trimmed to 19, 21, 12, 15, 26, 2, 14 and 18 with no false flag, and a final code of 2 is outside 3 to 29, a row that the channel meets today (5 to 23). So the gm_stage was taken back out of `cells/`.

## Attempts

The attempts on the rotation and on the comparator's release are in their failure notes. The cell bias was also varied. Those runs used the trip deck with its test ramp shortened to 30 levels from +12 LSB, in ngspice on the netlist of the trip command above with one cell swapped (schematic). On the unchanged revision that deck read 12.5 (rotation 4) at tt against 13.5 (5) for the full ramp, so its codes carry about one code of uncertainty.

| Cell bias, with the two-flop rotator without the hold on AP and BP and the flip output at 1.6 times its diode | tt | ss_cold | ff_hot |
|---|---|---|---|
| xb3 w=2 (5.4 uA at tt), full trip bench | 12.5 (0) | 13.5 (1) | 17.5 (0) |
| xb3 w=3 | 11.5 (0) | 11.5 (1) | 16.5 (1) |
| xb3 w=4 | 10.5 (0) | 9.5 (0) | 14.5 (0) |

A larger cell bias moves every corner down, ss_cold most, and leaves ff_hot 4 to 5 codes above tt, so the cell current alone was not what set the ff_hot code. The hold on AP and BP was.

## Front end

Front-end and noise benches, schematic, revised delay line, with the commands of the first table. Gm is the slope of the cell current from 0.7 to 1.1 V, and the linearity the largest departure from that line as a fraction of the span.

| Figure | Before, tt | ss_cold | ff_hot | After, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| Gm (uS) | 106.3 | 95.9 | 112.7 | 104.1 | 96.7 | 110.6 |
| Linearity, 0.7 to 1.1 V (%) | 1.38 | 1.68 | 2.41 | 1.54 | 2.03 | 0.80 |
| Front-end lag at 0.7 V, 1.1 V (ns) | 2.79, 1.94 | 3.04, 1.70 | 2.07, 2.06 | 3.53, 2.26 | 3.64, 1.92 | 3.32, 2.52 |
| Cell lag at the baseline (ns) | 16.9 | 19.2 | 13.1 | 19.3 | 19.6 | 19.1 |
| Noise per decision (mV) | 0.211 | 0.164 | 0.301 | 0.192 | 0.167 | 0.206 |

Gm holds within 3%. The linearity is 0.35% worse at ss_cold and three times better at ff_hot, where J no longer loads IN. The front end lags 0.6 to 1.3 ns more at the baseline and 0.2 to 0.5 ns more at 1.1 V, which we attribute to the lower baseline current, since the tracking cell's input impedance rises with it, and to the wider J copies at IN. No run separated the two. The noise per decision falls at ff_hot, where the gain to the memory gate rose from 0.46 to 0.80 with J saturated.

Two more figures come from the operating point and a transient of gm_stage with the revised delay line, run in ngspice on the front-end bench's netlist. At tt the cells carry 5.53, 5.71 and 5.85 uA at 1.62, 1.8 and 1.98 V, and the flip output exceeds J by 0.28, 0.27 and 0.26 uA, so J follows it over the supply. With the wider J gates, JG reaches its level in about 200 ns of reset at ss_cold (the trip bench releases RST_N at 200 ns) and is within 2 mV of it 400 ns after the release. The input switch was not changed and its benches were not rerun.

## Open

- The revised core needs its own phase generator and pedestal, which `sweeps/trim/trim.toml` adds to the revision's configuration. They join the channel with the drawn revised core.
- The step currents of the revised path mirrors. Built from equal units they move every corner up by 6 codes and keep the spread at 3 codes, so the pedestal would go back to 7 units.
- The drawn core's rotation difference of 7 LSB at tt and ff_hot with the new gm_stage, and the mismatch sample that it trims to 2.
- The front end's larger lag at the baseline in the model's parameters.
- The phase generator of `sweeps/trim/` costs gain difference on the core bench. With it, the schematic delay line and the extracted path mirrors read -0.71, -0.37 and -0.35% at 22, 45 and 55 uA at tt, with a ramp error of -9.8% (`signoff sim` of the core bench at tt, 2026-12-23). The channel's phase generator gives -0.09, -0.12 and -0.17% and -5.9% on the drawn delay line (`make revision`), which the note on the delay line's layout shows within 0.03% of its schematic. Holding AP and BP one delay gate past the rotation puts the outgoing newest cell on two common gates at once. With the drawn delay line the same circuit read -1.09% at 22 uA, and trip codes of 22.5, 23.5 and 28.5 with rotation differences of 6, 10 and 8 LSB, because cell A's clock lines carry more wire than cell B's.
- With this phase generator neither cell tracks while RST_N is low, so the core bench's ideal input current had no sink in reset and its run stopped. DUM is now also held high in reset (a nand3 in place of the nand2), so the dummy holds IN until the rotator runs. The trip figures above were taken before that change.
