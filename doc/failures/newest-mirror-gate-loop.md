# Oscillating gate loop of the newest-sample mirror

The first driven candidate (`sweeps/newest_mirror/newest_mirror_amplifier.spice`, schematic) oscillated at every corner on the 20 to 30 uA step. PIN is a high-impedance node, so it integrates the difference between the cell current and the input units' current. The PMOS-pair amplifier loaded only by its mirror was a second integrator at Y, and the follower's pole at PG came on top. Two integrators and a pole leave no phase margin, and a MIM from Y to PIN also closed a local positive loop through the non-inverting amplifier.

A unity-gain OTA as the gate driver was tried next, so that PG follows PIN with no level shift (exploratory deck, tt, 6 units of w=6 l=3 a side). Its PMOS pair (w=20 l=0.5, 60 uA tail) gave only 0.27 mS at 24 uA a side, a 4 ns pole against about 1.1 pF of gate, and the loop phase at crossover was -229 to -253 degrees from 5 to 55 uA. A 0.6 ns pole would need about 1.9 mS, more than 130 uA of tail. The OTA's input range also has to span PG from 0.53 V (ss_cold peak) to 1.57 V (ff_hot baseline), which a PMOS or an NMOS pair reaches only at one end each.

## Fix

The driver of the coupled candidate (`sweeps/newest_mirror/newest_mirror_coupled.spice`) is a PMOS source follower at 70 uA whose gate Y is coupled to PIN by a 0.45 pF MIM, so the path from PIN to PG is flat near the crossover and PIN stays the loop's single integrator. A series 3.5 kOhm and 0.5 pF at PIN set the crossover and put a zero under the follower's pole. The loop is stable at the three corners with an overshoot of at most a few percent (driven step bench). Its settling is slower than the compare phase needs, which is the subject of the note on the mirror's settling.
