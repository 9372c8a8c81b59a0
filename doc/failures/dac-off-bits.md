# DAC bits that fall out of saturation

In the channel's calibration trace at ss_cold (the pulse deck run to 3 us with RISE and the code saved, one-level core, schematic), the step from code 15 to 23 raised RISE in the first clock that calibration observes, and 23 read as not quiet although it was quiet in every later clock of that trial. A DAC bench at ss_cold with X held at 0.9 V showed the cause: after the step the DAC sank 3.8 LSB too much in the first clock and 0.56, 0.77 and 0.42 LSB too little in the next three.

Cause: a bit that is off leaves its drain to its own units, which pull it to VSS, so the w=1 l=7 units go into triode. When the bank is switched back on, its drain rises to X and the gate-drain charge of the triode channels lands on IB, whose diode (5 uA) restores it over several clocks.

Fix: a minimum pfet_01v8 on each bit, gated by the bit's own code line, holds an off bit's drain at VDD, so its units stay saturated and the bank's gate charge does not change when it is switched. The same step then sinks 0.45 LSB too little in the first clock, 0.06 LSB in the second and less than 0.01 LSB after. The fix is in the revision's level_dac (`sweeps/revision/level_dac.spice`). It has not been run with the present core, so the channel's DAC is unchanged, and the calibration trace at ss_cold with the fix still trimmed to 26 on the one-level core, because of the rotation difference (note on the rotation difference).
