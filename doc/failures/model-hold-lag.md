# Voltage sample of the model too early

The first cut of the real-number model placed its kept samples in the same periods as the transistors at tt (flag delays of 33.5, 44.5 and 35.5 ns in both), but its held errors were -1.49, +0.09 and -5.40 mV against -1.19, -0.86 and -7.45 mV for the channel with the extracted blocks. The agreement was 0.51% at 0.4 V against the 0.5% of model_agreement.

Cause: the model's hold capacitor tracked VI through the 1 kOhm source and the settling bench's switch resistance, a time constant of 1.85 ns, and took its injection from that bench's three steps. A hold-chain run at tt (hold deck with the capacitor, buffer input and VI saved) showed the kept capacitor 2.3 mV below the source when it opened on the 0.4 V pulse's slope of 0.66 mV/ns, and VI itself 1.3 mV below the source. The capacitor is still catching up with the step from two periods before at the end of its window, and the transconductor's input switch adds its resistance in the channel.

Fix: `benches/model_hold.sp` drives the transconductor's input through 1 kOhm with a ramp of 1 mV/ns up and down, with the channel's own phase_gen and flag_logic, and reads each held sample 3 ns after it opens. Its lag is 2.35 ns at 0.75 V and 3.23 ns at 1.1 V (tt), and its injection runs from +1.6 mV at 0.75 V to -2.0 mV at 1.1 V, against +0.3 and -0.1 mV from the settling bench's steps. The model now fits a first-order time constant to that lag in its 10.2 ns window every 50 ns (2.1 ns and 2.5 ns at tt) and takes that injection. Its held errors are -1.68, -1.15 and -8.79 mV, an agreement of 0.34%.

The select of the kept capacitor is still ideal in the model. In the same hold-chain run the kept capacitor lost about 0.4 mV after the select, beyond the buffer offset, through charge sharing with the buffer input (which the follower switch leaves about 8 mV above VI when it opens) and the buffer input's coupling while the output settles back.
