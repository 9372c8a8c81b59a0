# J gate still settling at the start of calibration

The first J low-pass had 1 pF and 150 kOhm. In the trip-code bench at tt (schematic) the J gate was 0.80 V at 300 ns, 0.885 V at 500 ns and 0.922 V at 690 ns, against 0.957 V once settled, although the filter resistor is shorted during reset. The cell current therefore fell from period to period, every comparison saw a negative step, and the trip search found no quiet code.

Cause: during reset the short joins the capacitor to the J diode, which only the replica's few uA can charge. With the supply ramp ending at 50 ns and reset released at 200 ns, 1 pF is not charged in time.

Fix: 0.5 pF with 160 kOhm, a corner near 2 MHz, which the replica charges in under 100 ns. The same filter and short were added to the gate of the cells' bias source. The ripple bench prints the cell current at CAL_DONE and 5 us later to show that nothing drifts after calibration.
