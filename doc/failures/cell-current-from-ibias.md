# Baseline cell current from IBIAS alone, on the drawn core

The baseline cell current runs from 5.3 uA (ss_cold) to 10.8 uA (ff_hot), because the flip mirror's output at IN and its replica's output at the J diode sit at different drain levels, and the trip code moves with the cell current. We tried making J equal to the flip output at every corner while keeping the drawn core as it is: an lvt PMOS cascode on the flip output (w=112 l=0.5) and one on the replica's output (w=28 l=0.5), both with their gate about 1.1 V under VDD from two lvt diodes at 5 uA, and the cell bias xb3 at 5 uA, so that the cells carry the bias alone.

| Trip bench, extracted core | tt | ss_cold | ff_hot |
|---|---|---|---|
| as drawn, trip code (rotation difference in LSB) | 11.5 (6) | 18.5 (1) | 3.5 (7) |
| cascoded flip and replica, 5 uA bias | 10.5 (6) | 17.5 (1) | 5.5 (5) |

`signoff sim signoff/ninlatch.toml trip` at each corner. The spread fell from 15 to 12 codes, and tt moved down by one code, which takes the pulse bench's code at tt below 15. On the drawn core the rotation's charge steps, not the cell current, set most of the spread, so the change was not kept. It belongs with the one-level delay line, where the rotation no longer moves charge, and is listed with it in `signoff/pending`.

## On the revised core

On the core revised around one readout level the same aim was met in gm_stage: cascodes on the flip output and the replica's output on one gate, J copies that stay saturated, and the cell bias xb3 equal to its diode. The baseline cell current follows IBIAS within 6% of the LSB over the corners, and the rotation's charge steps, the other part of the spread, were removed in the revised core's phase generator. The figures are in the note on the trim code on the revised core, and the J sink's triode region at ff_hot, which had set most of the 12 uA there, in the note on the J sink.

The same gm_stage on the drawn core (extracted, drawn phase_gen, pedestal of 10 units, `signoff sim signoff/ninlatch.toml trip`) reads 14.5, 18.5 and 13.5 at tt, ss_cold and ff_hot, a spread of 5 codes. In the channel it trimmed to 18, 26 and 17 and one of 8 mismatch samples to 2, outside 3 to 29, so it was not kept there and stands in `sweeps/trim/gm_stage.spice` for the revised core (note on the trim code on the revised core).
