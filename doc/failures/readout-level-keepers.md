# Resistor keepers on the common gates' sources

In the one-level delay line candidate (`sweeps/revision/`, schematic), each of the three common gates' sources (tracking, newest, previous) first had a res_high_po of about 150 kOhm to VSS as its keeper, about 2 uA, so that no source floats while no cell is on it. With the cells settled on a 5 uA baseline, the newest path then read 0.10 to 0.14 uA above the previous one at every corner (delay bench with 1.5 us of baseline, PIN and X held), and the cells alone contributed -0.42 to -0.54% of gain difference from 5 to 45 uA.

A resistor's current follows its node, and the three sources do not sit at exactly one level: the common gates' drains are at IN, PIN and X, and their drain-induced barrier lowering moves their sources by some millivolts. At 150 kOhm each millivolt is 6.7 nA, so the keepers turned the level differences into path currents.

A standard-Vt NMOS keeper under the common gates' bias was tried next. Its gate at about 0.7 V put it in strong inversion, it took 8 to 11 uA and sat in triode at the sources' level, which was worse.

With no keeper at all, the previous-sample source floats from the end of one compare window to the next. The cells alone then read 72 to 157 nA more on the newest path than on the previous one at 5 uA, and the trip code went to 28.5, 36.5 and 28.5 at tt, ss_cold and ff_hot (delay and trip benches, `make revision`), an offset of 0.6 to 0.8 uA into X. So that source must carry a current while no cell is on it.

Small keepers under the input dummy's gate (nfet_01v8_lvt w=5 l=20, about 1/80 of the input current, on all three sources) behaved like none: the trip codes were 29.5, 36.5 and 28.5, and the newest path read 76 to 166 nA above the previous one at 5 uA (`signoff sim sweeps/revision.toml core trip delay`, schematic). The source must sit near the level that the cell's own current gives it when the cell connects, so its keeper current must be near the cell current, not a fraction of it.

## Fix

The resistor keepers were removed. The tracking source always has a cell or the input dummy on it, and the newest source a cell for the whole period but the make-before-break of the rotation. While a cell tracks, the input dummy is switched onto the previous-sample source and holds its own sample there. With that, the newest path reads 6 nA above the previous one at 5 uA at tt and the trip codes are 10.5, 19.5 and 11.5. The dummy's current then flows from X while the comparator resets, up to the peak current, which the comparator's first stage (15 uA) can't source. What takes over must hold the source near the level of a cell's current without drawing that current from X in the reset, for example the dummy on a source whose drain goes to a dump. The dump at the common gate's drain tried so far upset the trip bench (note on the previous sample steered at the common gate's drain). It stays in `signoff/pending` with the rest of the revision.

That current is now balanced in the reset. The newest-sample mirror's output stays on X in every phase, with no steering switch and no dump, so while the comparator resets X takes the newest cell's current from the mirror and gives the dummy's own sample to the previous-sample common gate. The two differ by the input's change over half a period, which the comparator's reset diode (15 uA) takes. On the schematic the trip codes were then 13.5, 18.5 and 14.5 at tt, ss_cold and ff_hot with rotation differences of 5, 0 and 2 LSB, and the gain difference at ss_cold fell from -1.26 to -0.77%, because the steering switch's drop at the peak is gone (`signoff sim` of the core and trip benches on the schematic, 2026-12-23). Whether the half-period difference, which the comparator's auto-zero stores and which grows with the input's slope, moves the decision threshold in the channel has not been measured.
