# Layout of the one-level delay line

The delay line with one readout level is drawn in `sweeps/revision/layout/delay_line.tcl` from the kit's device generators and wired by hand, device for device as in `sweeps/revision/delay_line.spice`. `make revision` builds it into `build/revision`. The block is 89.1 x 56.8 um (5057 um2, the LVS figure). It passes its sign-off, `signoff run sweeps/revision/delay_line.toml`: zero DRC errors, 38 devices and 21 ports matched, C-only extraction and the noise row at three corners.

## Floor plan

The memory array fills the left half. Cells A and B have four lvt units of w=20 l=4 each, placed as DABBAD in the upper row and DBAABD in the lower row, and the input dummy's four units close both ends of both rows. Every unit has its own ring, with its source tied to it. The upper row hangs from the VSS rail at the top, the lower row stands on the rail at the bottom, and their gates and drains face the channel between them.

The channel has thirteen metal3 tracks, mirrored about its axis (top to bottom):

| Track | GD | TD | TA | VSS | GA | VSS | IN | VSS | GB | VSS | TB | TD | GD |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| y (um) | 32.9 | 32.0 | 31.1 | 30.2 | 29.3 | 28.4 | 27.5 | 26.6 | 25.7 | 24.8 | 23.9 | 23.0 | 22.1 |

The upper row drops to its tracks on metal4 and the lower row rises on metal2. GA, GB, TA and TB start at the same column and the risers of A and B cross the same kinds and numbers of tracks, so that, but for the metal of the risers, a swap of the rows together with a swap of A and B maps the channel onto itself. The four shields are tied at the left spine and run to past the ends of GA and GB. The dummy's two GD tracks and two TD tracks meet in column 0, which no track of A or B reaches.

Right of the array, cell A's switches stand on a VSS shelf over the channel with their gates up, and cell B's hang from a shelf under it with their gates down, each row the mirror of the other:

- The sampling switches and their half-size dummies come first, so GA and GB end about 4 um past the array. The third place of each row holds one of the input dummy's switches (xsd over the channel, xgd under it).
- Each pair of series switches stands over (or under) the common gate of its path, with the cell's drain tap on the outer side. TA and TB reach no further than the third common gate (70 um).
- The three common gates (xct, xcn, xcp) are drawn alike: eight fingers of w=5 l=0.5 on the channel axis, each in its own ring, 8.6 um apart. The sources are the outer strip and every other one, joined by a metal2 bar at each end, where the switches above and below land. The drains are joined on a metal3 bar along the axis. ST, SN and SP are therefore each two 6.6 um bars and two drops of about 4 um, and ST runs another 8.4 um to xsd.
- The gate contacts at both ends of the common gates carry IB out to a riser right of xcp, which goes down to the replica (xnc) at the bottom and up to the MIM capacitor at the top right. The res_high_po stands along the right edge.

Cell B's clock lines drop straight to the bottom edge on metal2. Cell A's gates face up to metal3 lines over their row, and six metal4 lines bring those down to the bottom edge between the sampling switches and the common gates, clear of GA and GB. That bundle crosses TA and TB once each.

## Ports

Positions are in the cell's own um, with the bottom rail at y = 0. The outline runs from (-0.8, -0.8) to (88.3, 55.96). Every port but IN, X and PIN is on the bottom edge (y = -0.8).

| Port | Edge | Layer | Position |
|---|---|---|---|
| IN | left | metal3 | y = 27.5 |
| X | right | metal3 | y = 27.5 |
| PIN | right | metal3 | y = 29.3 |
| IB | bottom | metal2 | x = 78.4 |
| AG, AG_B, DUM, AIN, AP, AX | bottom | metal4 | x = 47.8, 48.6, 49.4, 50.2, 51.0, 51.8 |
| BG_B, BG | bottom | metal2 | x = 40.5, 42.98 |
| BIN, BP, BX | bottom | metal2 | x = 56.5, 65.1, 72.46 |
| VDD, AX_B, AP_B, BX_B, BP_B | bottom | metal2 | x = 1.5, 2.3, 3.1, 3.9, 4.7 |
| VSS | all | metal1 | rails and spines round the block, guard ring under them |

No device of the revision uses VDD, AX_B, AP_B, BX_B or BP_B. They are short stubs, kept so that the port list stays that of the channel while the present core is in it.

## Couplings

Extracted wiring capacitance in fF between two nets, summed over the coupling capacitors of the extracted netlist (Magic, C only) from the delay line's sign-off run. "Own" is the net of the same cell (TA or AG for GA, TB or BG for GB), "other" the net of the other cell.

| Net | GA | GB | TA | TB |
|---|---|---|---|---|
| X | 0.000 | 0.000 | 0.000 | 0.000 |
| IN | 0.413 | 0.454 | 0.565 | 0.700 |
| PIN | 0.000 | 0.000 | 0.253 | 0.166 |
| SP | 0.000 | 0.000 | 0.038 | 0.038 |
| SN | 0.000 | 0.000 | 0.327 | 0.332 |
| ST | 0.000 | 0.000 | 0.384 | 0.228 |
| Own gate or drain (GA-TA, GB-TB) | 7.625 | 7.915 | 7.625 | 7.915 |
| Other gate or drain (GA-TB, GB-TA) | 0.583 | 0.562 | 0.562 | 0.583 |
| Own sampling clock (AG, BG) | 0.031 | 0.026 | 0.085 | 0.000 |
| Own dummy clock (AG_B, BG_B) | 0.067 | 0.064 | 0.065 | 0.000 |
| Own input clock (AIN, BIN) | 0.000 | 0.000 | 0.155 | 0.065 |
| Own newest clock (AP, BP) | 0.000 | 0.000 | 0.131 | 0.065 |
| Own previous clock (AX, BX) | 0.000 | 0.000 | 0.155 | 0.064 |
| Other cell's clocks, largest | 0.000 | 0.004 (AG) | 0.000 | 0.089 (AX) |
| DUM | 0.000 | 0.000 | 0.065 | 0.065 |
| Input dummy TD, GD | 0.562, 1.376 | 0.575, 1.306 | 5.983, 0.532 | 5.948, 0.489 |
| Total wiring | 33.42 | 33.42 | 38.32 | 38.13 |

GA and GB couple 0.505 fF to each other, TA and TB 0.484 fF. Every GA/GB pair is within 0.05 fF or 4%. The largest difference is IN (0.041 fF), because the lower row crosses the IN track on metal2 and the upper row on metal4. The drawn delay line before this one had 0.19 fF from GB to X against 0.005 fF from GA, and 3.3 fF from GA to cell B's drain against 0.6 fF from GB to cell A's.

TA and TB differ by up to 0.16 fF. Cell A's clock lines cross both drains in the bundle (0.065 to 0.089 fF each), which cell B's straight lines don't, so TA carries that on its own clocks. IN (TB +0.135 fF) and ST (TA +0.156 fF) come from the input dummy's two switches, which sit in mirrored places but are not alike. PIN steps up by two tracks to pass over xcp, which puts it 1.8 um from the end of TA. PIN and X couple 0.85 fF where they run side by side to the right edge.

## Results on the extracted layout

Noise row (the delay line's sign-off run, extracted):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Noise per decision, at most 0.5 mV | 0.208 mV | 0.162 mV | 0.298 mV |
| Gain from the source to the memory gate | 0.645 | 0.672 | 0.461 |

The noise bench closes cell A as a diode from IN through its sampling switch, with its drain on the tracking common gate through AIN, which is the revised cell's tracking loop. Its fixed levels fit the revision: X and PIN are held, cell B's gate switch is closed with no path switch on, and the dummy is off. AIN also closes xsa, so the dummy's drain sits on the previous-sample common gate into the held X, which does not reach the memory gate.

The core and trip benches at tt were run with the drawn delay line and the revision's path mirrors as a schematic (`signoff sim` of `sweeps/revision.toml` with only the delay line's layout given), and with both as schematics (`--schematic`) on the same commit:

| Figure, tt | Extracted | Schematic, same commit | Schematic, note on one readout level |
|---|---|---|---|
| Gain difference at 22, 45, 55 uA (%) | -0.105, -0.136, -0.174 | -0.127, -0.125, -0.160 | -0.08, -0.13, -0.18 |
| Slope from 45 to 55 uA (%) | -0.33 | -0.30 | -0.38 |
| Ramp error (%) | -5.55 | -5.73 | -5.5 |
| Trip code at code 16 (rotation difference, LSB) | 13.5 (5) | 13.5 (5) | 10.5 (2) |

The drawn delay line moves the gain difference by at most 0.022% against its schematic, and the trip code and rotation difference not at all. The schematic's trip code moved from 10.5 to 13.5 when the newest-sample mirror's output was kept on X through the reset, a change outside the delay line (note on one readout level).

## Not done

- The core and trip benches ran at tt only, and the delay and mirror benches did not run on the extracted layout.
- Wire resistance was not extracted, and no antenna check was run.
- The wire loads between the blocks of the top cell are not in the channel yet. The port positions above give the estimates in the note on one readout level.
