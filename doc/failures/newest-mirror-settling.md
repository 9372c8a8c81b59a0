# Settling of the newest-sample mirror with a driven gate

The coupled candidate (`sweeps/newest_mirror/newest_mirror_coupled.spice`, schematic) settles to 0.1 uA in 9 to 16 ns after the 20 to 30 and 30 to 20 uA steps and in 22 to 30 ns after the 5 to 15 uA step, against about 10 ns (driven step bench, `signoff sim sweeps/newest_mirror/mirror.toml driven_dc driven_step --corner tt,ss_cold,ff_hot --schematic --samples 8`). On the core bench it loses to the present w=12 l=1 mirror at every corner. The worst gain difference is -0.88, -1.00 and -1.08% at tt, ss_cold and ff_hot against -0.16, -0.77 and -0.70%, and the ramp error is -15 to -16% against -6 to -10%.

Cause: the loop has its integrator at PIN and two more lags near the crossover. The follower drives 1.04 pF of gate with 1.1 to 1.2 mS, a pole of 0.9 ns. The l=3 units add their own lag, because the drain charge follows the gate (in an AC run of the mirror alone at 17 uA, the input side's current lags the gate by 16 degrees at 32 MHz and 58 degrees at 126 MHz, with rising magnitude). With both, the crossover can't go much above 40 to 70 MHz with a usable margin, which gives a settling time constant of 3 to 4 ns. The mirror's own gm changes threefold from 10 to 55 uA and the crossover with it, so the compensation set for no ringing at 55 uA leaves the 5 to 15 uA step at about half the speed. The present mirror, diode-connected with a gate of about 0.13 pF, settles within a few nanoseconds and so reads better in the core at nominal, although its gain sigma is 1.65% (note on the newest-sample mirror).

## Status

Not fixed. The candidate stays outside the revision. Faster settling needs a faster gate (more follower current, or a smaller gate that the gain sigma and the ss_cold headroom don't allow at l=3) or cancelling the units' drain-charge lag, for example with a capacitor from an inverted copy of PG into the input side.
