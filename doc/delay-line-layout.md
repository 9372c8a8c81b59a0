# Layout of the one-level delay line

The delay line with one readout level is drawn in `sweeps/revision/layout/delay_line.tcl` from the kit's device generators and wired by hand, device for device as in `sweeps/revision/delay_line.spice`. `make revision` builds it into `build/revision`. The block is 100.9 x 56.8 um (5727 um2, the LVS figure). It passes its sign-off, `signoff run sweeps/revision/delay_line.toml`: zero DRC errors, 38 devices and 21 ports matched, C-only extraction and the noise row at three corners.

## Floor plan

The memory array fills the left half. Cells A and B have four lvt units of w=20 l=4 each, placed as DABBAD in the upper row and DBAABD in the lower row, and the input dummy's four units close both ends of both rows. Every unit has its own ring, with its source tied to it. The upper row hangs from the VSS rail at the top, the lower row stands on the rail at the bottom, and their gates and drains face the channel between them.

The channel has thirteen metal3 tracks, mirrored about its axis (top to bottom):

| Track | GD | TD | TA | VSS | GA | VSS | IN | VSS | GB | VSS | TB | TD | GD |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| y (um) | 32.9 | 32.0 | 31.1 | 30.2 | 29.3 | 28.4 | 27.5 | 26.6 | 25.7 | 24.8 | 23.9 | 23.0 | 22.1 |

The upper row drops to its tracks on metal4 and the lower row rises on metal2. GA, GB, TA and TB start at the same column and the risers of A and B cross the same kinds and numbers of tracks, so that, but for the metal of the risers, a swap of the rows together with a swap of A and B maps the channel onto itself. The four shields are tied at the left spine and run to past the ends of GA and GB. The dummy's two GD tracks and two TD tracks meet in column 0, which no track of A or B reaches.

Right of the array, cell A's switches stand on a VSS shelf over the channel with their gates up, and cell B's hang from a shelf under it with their gates down, each row the mirror of the other:

- The sampling switches and their half-size dummies come first, so GA and GB end about 4 um past the array. The third place of each row holds one of the input dummy's switches (xsd over the channel, xgd under it).
- The clock lines cross the channel in a bundle 16.8 um wide between xsd and xct (see below), which sets where the common gates start.
- Each pair of series switches stands over (or under) the common gate of its path, with the cell's drain tap on the outer side. TA and TB reach no further than the third common gate (82 um).
- The three common gates (xct, xcn, xcp) are drawn alike: eight fingers of w=5 l=0.5 on the channel axis, each in its own ring, 8.6 um apart. The sources are the outer strip and every other one, joined by a metal2 bar at each end, where the switches above and below land. The drains are joined on a metal3 bar along the axis. ST, SN and SP are therefore each two 6.6 um bars and two drops of about 4 um, and ST runs another 20.2 um over the bundle to xsd.
- The gate contacts at both ends of the common gates carry IB out to a riser right of xcp, which goes down to the replica (xnc) at the bottom and up to the MIM capacitor at the top right. The res_high_po stands along the right edge.

## Clock lines

Both cells' clock lines and DUM come down to the bottom edge in one bundle of eleven metal4 lines, 0.3 um wide at a pitch of 1.4 um. From left to right they are AX, AP, AIN, AG_B, AG, DUM, BG, BG_B, BIN, BP and BX, so that B's half is the mirror image of A's about DUM. DUM has two free pitches on each side.

A's gates reach metal3 bands over their row and B's gates reach bands under theirs, at heights mirrored about the channel axis:

| Band | AIN, BIN | AX, BX | AG, BG | AP, BP | AG_B, BG_B | DUM (xsd, xgd) |
|---|---|---|---|---|---|---|
| y over A's row (um) | 39.3 | 40.5 | 42.5 | 44.5 | 46.5 | 48.5 |
| y under B's row (um) | 15.7 | 14.5 | 12.5 | 10.5 | 8.5 | 6.5 |

Every band spans the whole bundle, and every line runs its full height, from the bottom edge to 48.7 um. Each line therefore crosses the same bands, tracks, shelves and source wire as its counterpart in the other cell. B's lines run on past their own bands, unconnected, to the top of the bundle, and A's lines run on past B's bands to the edge. AIN and AX reach past xcp, under the capacitor, so their bands are the two lowest.

Extracted wiring of the clock lines in fF, summed over the coupling capacitors of the extracted netlist (Magic, C only) from the delay line's sign-off run. "Own lines" are the other four lines of the same cell, with the largest of them in brackets, and "other nets" are everything but VSS, the ten clock lines and DUM.

| Line | Total | VSS | Own lines | Other cell's lines | DUM | Other nets |
|---|---|---|---|---|---|---|
| AG | 10.43 | 2.05 | 5.06 (AG_B 3.20) | 0.81 | 1.98 | 0.52 |
| BG | 10.42 | 2.03 | 5.02 (BG_B 3.20) | 0.85 | 2.01 | 0.51 |
| AG_B | 12.04 | 2.36 | 7.15 (AG 3.20) | 0.79 | 1.11 | 0.62 |
| BG_B | 12.03 | 2.37 | 7.12 (BG 3.20) | 0.82 | 1.11 | 0.62 |
| AIN | 14.84 | 3.37 | 8.98 (AP 3.07) | 0.82 | 0.26 | 1.40 |
| BIN | 14.81 | 3.37 | 9.02 (BP 3.07) | 0.78 | 0.25 | 1.39 |
| AP | 12.82 | 2.96 | 8.03 (AX 3.28) | 0.82 | 0.26 | 0.76 |
| BP | 12.81 | 2.96 | 8.06 (BX 3.31) | 0.79 | 0.25 | 0.76 |
| AX | 13.04 | 3.89 | 7.11 (AP 3.28) | 0.77 | 0.35 | 0.91 |
| BX | 12.93 | 3.86 | 7.10 (BP 3.31) | 0.77 | 0.21 | 0.99 |

DUM carries 13.83 fF: 5.42 fF to VSS, 3.97 fF to A's lines, 3.82 fF to B's and 0.63 fF to other nets.

The totals of each pair differ by 0.010 (AG), 0.007 (AG_B), 0.023 (AIN), 0.011 (AP) and 0.104 fF (AX). No coupling of an A line to one net differs from its B counterpart's by more than 0.143 fF. The largest differences are at the bundle's outer lines: AX and BX to DUM (0.350 and 0.207 fF), to ST (0.034 and 0.107 fF) and to IB (0.008 and 0.069 fF), because BX passes nearer to xct than AX does to xsd.

The lines of the drawn delay line before this one had 7.9 to 14.0 fF on cell A, which went up to metal3 over its row and down a six-line metal4 bundle at 0.8 um pitch, and 2.1 to 6.4 fF on cell B, which dropped straight to the edge on metal2. AP coupled 5.6 fF to AIN there against 0.1 fF from BP to BIN, and DUM carried 12.8 fF.

## Ports

Positions are in the cell's own um, with the bottom rail at y = 0. The outline runs from (-0.8, -0.8) to (100.1, 55.96). Every port but IN, X and PIN is on the bottom edge (y = -0.8).

| Port | Edge | Layer | Position |
|---|---|---|---|
| IN | left | metal3 | y = 27.5 |
| X | right | metal3 | y = 27.5 |
| PIN | right | metal3 | y = 29.3 |
| IB | bottom | metal2 | x = 90.2 |
| AX, AP, AIN, AG_B, AG | bottom | metal4 | x = 47.4, 48.8, 50.2, 51.6, 53.0 |
| DUM | bottom | metal4 | x = 55.8 |
| BG, BG_B, BIN, BP, BX | bottom | metal4 | x = 58.6, 60.0, 61.4, 62.8, 64.2 |
| VDD, AX_B, AP_B, BX_B, BP_B | bottom | metal2 | x = 1.5, 2.3, 3.1, 3.9, 4.7 |
| VSS | all | metal1 | rails and spines round the block, guard ring under them |

No device of the delay line uses VDD, AX_B, AP_B, BX_B or BP_B. They are short stubs, kept so that the port list stays that of the channel.

## Couplings of the memory nets

Extracted wiring capacitance in fF between two nets, from the same netlist as the clock table. "Own" is the net of the same cell (TA or AG for GA, TB or BG for GB), "other" the net of the other cell.

| Net | GA | GB | TA | TB |
|---|---|---|---|---|
| X | 0.000 | 0.000 | 0.000 | 0.000 |
| IN | 0.413 | 0.454 | 0.814 | 0.950 |
| PIN | 0.000 | 0.000 | 0.253 | 0.166 |
| SP | 0.000 | 0.000 | 0.038 | 0.038 |
| SN | 0.000 | 0.000 | 0.327 | 0.332 |
| ST | 0.000 | 0.000 | 0.514 | 0.231 |
| Own gate or drain (GA-TA, GB-TB) | 7.625 | 7.915 | 7.625 | 7.915 |
| Other gate or drain (GA-TB, GB-TA) | 0.583 | 0.562 | 0.562 | 0.583 |
| Own sampling clock (AG, BG) | 0.026 | 0.026 | 0.083 | 0.083 |
| Own dummy clock (AG_B, BG_B) | 0.064 | 0.064 | 0.077 | 0.077 |
| Own input clock (AIN, BIN) | 0.000 | 0.000 | 0.167 | 0.167 |
| Own newest clock (AP, BP) | 0.000 | 0.000 | 0.142 | 0.142 |
| Own previous clock (AX, BX) | 0.005 | 0.000 | 0.153 | 0.157 |
| Other cell's clocks, largest | 0.000 | 0.005 (AX) | 0.091 (BX) | 0.086 (AX) |
| DUM | 0.000 | 0.000 | 0.089 | 0.089 |
| Input dummy TD, GD | 0.562, 1.376 | 0.575, 1.306 | 7.074, 0.532 | 7.039, 0.489 |
| Total wiring | 33.42 | 33.42 | 40.57 | 40.30 |

GA and GB couple 0.505 fF to each other, TA and TB 0.484 fF. Every GA/GB pair is within 0.05 fF or 4%. The largest difference is IN (0.041 fF), because the lower row crosses the IN track on metal2 and the upper row on metal4.

TA and TB differ by up to 0.28 fF. Both drains now see their own clocks alike, since every line crosses both tracks once. ST (TA +0.28 fF) comes from xsd's source wire, which runs to xct along the channel 1.3 um from TA's track and has nothing like it near TB's, and IN (TB +0.14 fF) from the input dummy's two switches, which sit in mirrored places but are not alike. The bundle made TA, TB, TD and IN 12 um longer than on the drawn delay line before this one, which put 2.2 fF more on TA and TB (38.3 and 38.1 fF before) and 1.1 fF more from each drain to TD. PIN steps up by two tracks to pass over xcp, which puts it 1.8 um from the end of TA. PIN and X couple 0.85 fF where they run side by side to the right edge.

## Results on the extracted layout

Noise row (the delay line's sign-off run, extracted):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Noise per decision, at most 0.5 mV | 0.190 mV | 0.166 mV | 0.203 mV |
| Gain from the source to the memory gate | 0.765 | 0.686 | 0.799 |

The noise bench closes cell A as a diode from IN through its sampling switch, with its drain on the tracking common gate through AIN, which is the cell's tracking loop. X and PIN are held, cell B's gate switch is closed with no path switch on, and the dummy is off. AIN also closes xsa, so the dummy's drain sits on the previous-sample common gate into the held X, which does not reach the memory gate. The row reads the same on the drawn delay line before this one.

Trip bench with this layout and with the one before it (`signoff sim` of the trip bench at tt, ss_cold and ff_hot, with the one-level core, the phase generator and 13-unit pedestal of `sweeps/trim/`, the cascoded gm_stage of the note on the trim code on the revised core, the DAC's held off bits and wire loads on X and PIN put in the channel's configuration on a branch (delay line, path mirrors and comparator extracted), 2026-12-24):

| Trip code at code 16 (rotation difference, LSB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| A's lines in a bundle, B's straight (before) | 22.5 (6) | 23.5 (10) | 28.5 (8) |
| Mirrored bundle (this layout) | 21.5 (0) | 23.5 (1) | 27.5 (0) |

The trip code moves with the load of the clock lines as well as with their balance. A first balanced bundle with heavier lines (13.2 to 15.8 fF) read 25.5, 28.5 and 30.5 (note on the clock wiring of the two cells).

## Not done

- The core, delay, mirror and pulse benches did not run with this layout.
- Wire resistance was not extracted, and no antenna check was run.
- The wire loads between the blocks of the top cell are not in the channel yet. X and PIN moved 11.8 um right with this layout, so their estimate is to be taken again.
