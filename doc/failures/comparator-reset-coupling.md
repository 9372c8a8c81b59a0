# Comparator layout missed its row through reset coupling

The first comparator layout passed LVS but missed its row: a trip current of +67 nA, a decision of 10.3 ns at 1 LSB and only two of four decisions latched right (comparator bench, extracted, tt).

Cause: RST and RST_B ran beside the A1, G2 and PB wiring and across X, and coupled about 2 fF into each. The trip moved by about 300 nA for each fF of such coupling at X and 100 nA at A1 and G2.

Fix: every reset-gated device has its gate contact facing outward, RST and RST_B run outside the rails between grounded tracks, X runs only along the outer edge, and a grounded track separates the two signal tracks. The extracted comparator now decides in 6.7 to 7.0 ns with a trip of 13 to 18 nA (comparator bench, the three corners). That is still about twice the schematic's 3.2 to 3.5 ns, from its wiring capacitance and the trip offset, and within the 10 ns row.
