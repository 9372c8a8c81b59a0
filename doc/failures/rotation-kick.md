# Charge kick at the rotation

When the rotator swapped the cells between the PMOS mirror and X, the mirror input node jumped between the two cells' drain levels, and the charge moved by that step disturbed the newest sample at the start of each compare phase.

Fix: path_mirrors takes its input through a common-gate nfet_01v8_lvt (`xcg`) whose gate sits at two lvt diode drops, so PIN stays near the level at which a cell tracks and the rotation moves little charge.
