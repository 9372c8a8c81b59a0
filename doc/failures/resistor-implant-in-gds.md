# Poly resistors extracted as generic poly

LVS of path_mirrors and delay_line first read their res_high_po resistors back as res_generic_po.

Cause: after `drc style drc(full)` and `drc check`, Magic's `gds write` leaves the resistor implant (layer 86/20) out of the GDS.

Fix: the layout scripts write the GDS before Magic's own DRC pass. The comparator and sample_hold scripts write after it, and their GDS was checked to hold the same layers either way, because neither has a poly resistor.
