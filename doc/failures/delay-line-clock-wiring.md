# Clock wiring of the two cells

The drawn delay line took cell A's clock lines up to metal3 over its row and down a six-line metal4 bundle at 0.8 um pitch, while cell B's dropped straight to the bottom edge on metal2. Extracted, A's lines carried 7.9 to 14.0 fF and B's 2.1 to 6.4 fF, and neighbours in A's bundle coupled 4.5 to 5.6 fF (AP to AIN 5.6 fF, against 0.1 fF from BP to BIN). On the trip bench the two rotations tripped 6, 10 and 8 LSB apart at tt, ss_cold and ff_hot.

Cause: A's edges came later and slower than B's because of the extra wire and coupling, and the charge that the rotation leaves on PIN and on the cells' drains depends on those edges.

Fix: both cells' lines and DUM share one metal4 bundle between xsd and xct, B's half the mirror image of A's, with the gate bands mirrored about the channel axis. Every band spans the bundle and every line runs its full height, so each line crosses the same wires as its counterpart (note on the layout of the one-level delay line). Two bundles were drawn, each with every A/B pair within 0.22 fF:

| Bundle | Clock lines (fF) | DUM (fF) | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Before: A's bundle, B's lines straight | 2.1 to 14.0 | 12.8 | 22.5 (6) | 23.5 (10) | 28.5 (8) |
| 0.9 um pitch, 0.4 um lines, VSS shields at both sides, DUM outside | 13.2 to 15.8 | 6.5 | 25.5 (1) | 28.5 (3) | 30.5 (0) |
| 1.4 um pitch, 0.3 um lines, no shields, DUM in the middle (kept) | 10.4 to 14.8 | 13.8 | 21.5 (0) | 23.5 (1) | 27.5 (0) |

The figures are the trip code at code 16 with the rotation difference in LSB in brackets, from `signoff sim` of the trip bench at tt, ss_cold and ff_hot, with the one-level core, the phase generator and 13-unit pedestal of `sweeps/trim/`, the cascoded gm_stage of the note on the trim code on the revised core, the DAC's held off bits and wire loads on X and PIN put in the channel's configuration on a branch (delay line, path mirrors and comparator extracted), with each layout, 2026-12-24. The wire figures come from the delay line's sign-off run of each layout.

The first bundle removed most of the rotation difference but raised the trip code by 2 to 5 codes. The kept one differs from it in the load of the lines (1 to 3 fF less), in the shields and in where DUM runs, and these runs do not tell which of them moved the trip code. With the bands 1.2 um apart, wider pitches (1.6 and 2.0 um against 1.2 um) changed the lines by -0.7 to +0.5 fF in extraction, because the bands grow with the bundle, so they were not kept.

A band order that put AX's band at 41.7 um failed DRC (capm.11 and capm.2b_a, metal3 within 1.34 um of the capacitor's bottom plate). AIN and AX, which reach under the capacitor, keep the two lowest bands.
