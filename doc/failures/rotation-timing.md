# Rotation difference and the edges of the phase generator

On the drawn one-level core with the delay line's first layout, the two rotations tripped 4 to 7 LSB apart (trip bench, extracted), and calibration has to clear the worse one. The difference moves with changes of a few tens of picoseconds in phase_gen, as four runs of the trip bench on the extracted one-level core showed on 2026-12-23 (`signoff sim` of the trip bench, with phase_gen replaced in a scratch configuration):

| phase_gen | tt | ss_cold | ff_hot |
|---|---|---|---|
| without the unused PX, PX_B, PD, PD_B, AP_B and BP_B buffers | 15.5 (4) | 20.5 (7) | 20.5 (7) |
| previous-sample window opened at the clock edge (XW from CK and CL) | 15.5 (8) | 22.5 (7) | 19.5 (10) |
| rotator clocked one delay cell after the clock | 16.5 (2) | 32.5 (11) | 21.5 (3) |
| AP and BP re-timed by two equal flip-flops, AX and BX from them, AIN and BIN from the sampling phases | 17.5 (7) | 18.5 (7) | 23.5 (10) |

The figures are the trip code at code 16 with the rotation difference in LSB in brackets. In every row the buffers that drive only the present core's steering and p-switches (PX, PX_B, PD, PD_B, AP_B and BP_B) were removed, since the one-level core does not use them. With them in place, as the revision runs now, the figures are those of the note on one readout level. On the schematic, removing them together with the DAC's pull-ups took the rotation difference at ss_cold from 0 to 7 LSB.

A run of phase_gen alone with the drawn delay line's extracted clock loads (ngspice, 2026-12-23) shows the edges that differ. At ss_cold, AX rises 1.29 ns after the clock edge and BX 0.94 ns, because AX follows the rotator's Q_N and cell A's lines carry more wire (7.9 to 14.0 fF against 2.1 to 6.4 fF for cell B). PIN is left without a cell for 0.41 ns in one rotation and 0.14 ns in the other. At tt, BIN pulses for 0.1 ns at one rotation only, because ROT changes while TRK is still high, and that connects the newest cell to the tracking common gate while the sampled cell is still on it.

Cause: the rotation moves three path switches and a sampling switch within about 1 ns of the clock edge, and the charge each move leaves on PIN and on the cells' drains depends on the order of the edges, which differ between the rotations. Re-timing AP and BP with equal flip-flops removed the Q and Q_N difference but not the wire difference, and put the newest path on before the tracking path was off.

Fix: each variant above was taken back. The wire was matched next: with cell B's clock lines the mirror image of cell A's in one bundle, the channel's phase_gen gives 3, 2 and 0 LSB (`make revision`, note on the clock wiring of the two cells). The logic is matched in the phase generator of `sweeps/trim/` (note on the trim code on the revised core). The rotation difference stays in `signoff/pending` until both are in the channel. On the drawn core, with the logic cells extracted, the rotation is now ordered by construction in phase_gen and the two rotations agree within 2 ps (note on the logic cells' edges).
