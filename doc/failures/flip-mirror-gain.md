# Flip mirror with a gain of 1.6

The operating point of the noise bench at tt (schematic) showed the flip mirror's output xf2 at 24.4 uA against 15.2 uA in its diode xf1, and the replica's copy at 5.5 uA against 3.8 uA. The cells' baseline current of 8.4 uA was mostly this excess over J, so it moved with every corner.

Cause: the pfet_01v8_lvt devices were 0.5 um long. The diode sits at about 0.45 V and the output near 1.3 V, and DIBL at that length turns the difference of drain voltage into 60% more current.

Fix: the flip mirror and the replica's mirror are 1 um long at the same W/L (xf1, xf2 w=80 and xfr1, xfr2 w=20), so J now cancels I0 and the cells carry the bias source's 5 uA on the baseline.
