# Step currents of the revised path mirrors

In the revised path_mirrors (`sweeps/revision/path_mirrors.spice`) the cascode step is a resistor from PIN to PCAS, fed by xb8 into PIN and drained by xb1 from PCAS. Any difference between the two flows through the newest-sample mirror into X. On the trip bench's circuit at code 16 (schematic, revision before the changes of the note on the trim code on the revised core) xb8 carried 3.008, 2.513 and 3.421 uA and xb1 2.814, 2.510 and 3.097 uA at tt, ss_cold and ff_hot, so X lost 194, 3 and 323 nA (3.8, 0.1 and 5.1 LSB).

Cause: the two 2.5 uA currents are ratioed differently, xb8 as a pfet_01v8 w=1 l=2 from a w=2 diode, xb1 as an nfet_01v8 l=4 from an l=2 diode, and each ratio moves with the corner. The drains of xb8 and xb1 also sit far from their diodes' levels.

An ideal copy of xb1 in place of xb8 read 16.5, 18.5 and 19.5 on the trip bench instead of 13.5, 18.5 and 14.5 (full ramp, schematic, netlist of `signoff sim sweeps/revision.toml trip --schematic` with xb8 replaced by a current-controlled source).

A scratch copy with both currents built from equal units (`sweeps/trim/path_mirrors.spice`: the IB diode as two nfet_01v8 w=1 l=4, xb1 and xb6 one such unit each, xb5 and xb8 equal pfet_01v8 w=2 l=4) was run with the changed gm_stage, phase_gen and level_dac: 20.5, 22.5 and 23.5 (rotation 1, 1, 0), against 14.5, 16.5 and 17.5 with the path mirrors as they are (`signoff sim CFG trip --corner tt,ss_cold,ff_hot --schematic`, CFG the revision's configuration with this path_mirrors). Every corner moved up by 6 codes, so the spread stays at 3 codes and the pedestal would go back to 7 units.

Not fixed here, since the revised path mirrors are outside this change.
