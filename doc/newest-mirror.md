# Newest-sample mirror with a driven gate

The newest-sample mirror copies the current I (5 to 55 uA) that the NMOS common gate sinks from PIN into X, which the comparator holds between 0.88 and 0.95 V. We wanted a copy that matches to 0.5% over mismatch and corners and whose gate settles within the 12.5 ns compare phase. The mirror in `sweeps/newest_mirror/newest_mirror.spice` is a cascoded lvt PMOS mirror of eight w=6 l=4 units a side. Its gate PG is driven by a small amplifier and a PMOS source follower. It is a schematic only and stands outside CI. **The gate loop is not stable yet (see Open problems), so the block cannot replace the present mirror.**

## Circuit

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IB | input | 5 uA sunk into the block from the bias block's PMOS mirror, diode-connected by an nfet_01v8 w=1 l=2 |
| PIN | input | input node, the common gate's drain sinks I from it |
| X | output | copy of I, sourced into the comparator node |

- The input units (xin1 to xin8) and the output units (xout1 to xout8) are equal lvt units of w=6 l=4, ready for a common-centroid layout. Both sides have an equal w=48 l=1 cascode (xcin, xcout), and both cascode gates come from VC. As a result, A and B sit at the same level and the mirror's DC gain does not depend on the level of PIN.
- The amplifier is a PMOS pair (xpa, xpb) with a 10 uA tail and an lvt NMOS mirror load. It compares PIN with VREF. VREF lies one lvt V_SG below VDD (0.61 V at ss_cold, 0.94 V at tt, 1.28 V at ff_hot), so PIN stays above the 0.55 V that the common gate needs and below the input cascode's drain limit at every corner.
- The amplifier output Y drives PG through the follower xfol (w=240 l=0.35, 40 uA, own well tied to PG). The follower's gm of 0.66 to 0.72 mS, against the 1.3 to 2.2 pF of the gate, sets the gate time constant.
- Every bias comes from IB. There are three 5 uA branches (PB, VC, VREF), and the tail and follower sources are repeated 5 uA pfet_01v8 units.

We started with a driver made of two followers (an NMOS follower down from PIN, then the PMOS follower up to PG). That driver needs no amplifier, but its level shift (the NMOS V_GS less the PMOS V_SG) grows from about 0.1 V at ss_cold to 0.6 V at ff_hot. This is because the short lvt PMOS follower's V_SG falls from 0.5 V to almost zero. At tt and ff_hot, PIN therefore rises into the input cascode, and the gain fails (candidate `_followers` below). A single NMOS follower from PIN to PG fails for the same reason, since its body effect puts PIN within 0.05 V of A. The amplifier removes the level problem, because PIN is held at VREF.

## Candidates

Each figure is from the schematic. The runs are:

- dc: `signoff sim -j 3 -D candidate=C --out build/signoff/newest_mirrorT.dc sweeps/newest_mirror/mirror.toml dc --corner tt,ss_cold,ff_hot --samples 8`, deck `sweeps/newest_mirror/mirror_dc.sp`.
- step: the same command with bench `step` and `--samples 0`, deck `sweeps/newest_mirror/mirror_step.sp`.
- gate: `sh sweeps/newest_mirror/gate_tau.sh CELL`, which runs `sweeps/newest_mirror/gate_tau.sp` in ngspice directly at 5, 25 and 55 uA, because the devices' cgg, gm and V_DSAT need the schematic's instance names. V_DSAT is the BSIM value.

C is empty for the chosen cell, `_wide` or `_followers` for the others. X is held at 0.9 V and the common gate's source sits near 0.25 V in every deck.

| | 48/4, amplifier (chosen) | 96/4, amplifier (`_wide`) | 96/4, two followers (`_followers`) |
|---|---|---|---|
| Output cascode V_SD less V_DSAT, ss_cold 55 uA, X at 0.9 (0.95) V (gate; V_SD from dc) | 0.25 (0.20) V, V_SD 0.40 V | 0.25 (0.20) V, V_SD 0.40 V | V_SD 0.53 V (dc), V_DSAT not run |
| Mirror unit V_SD less V_DSAT at 55 uA, ss_cold, tt, ff_hot (gate) | 0.03, 0.02, -0.001 V | 0.11, 0.11, 0.11 V | V_SD 0.19 V at ss_cold (dc) |
| PIN at ss_cold 55 uA (dc) | 0.589 V | 0.600 V | 0.758 V |
| Gate time constant, diode-connected, 5 to 55 uA (gate) | 7.1 to 28.7 ns (12.1 ns at tt 25 uA) | 9.5 to 41.3 ns (16.5 ns at tt 25 uA) | as `_wide` |
| Gate time constant, driven, 5 to 55 uA (gate) | 1.7 to 3.3 ns (2.8 ns at tt 25 uA) | 2.9 to 6.2 ns (4.9 ns at tt 25 uA) | not run (same follower and gate as `_wide`) |
| Driver current | 10 uA tail, 40 uA follower | 10 uA tail, 40 uA follower | 10 uA follower down, 40 uA follower up |
| Added power at tt, without the mirror's own 2I and IB (dc) | 110 uW | 110 uW | 106 uW |
| Gain error 5 to 55 uA, tt (slope 45 to 55 uA) (dc) | +0.03% (+0.08%) | +0.01% (+0.03%) | +3.14% (+4.85%) |
| Gain error, ss_cold (dc) | -0.22% (-0.52%) | -0.10% (-0.21%) | -0.86% (-2.51%) |
| Gain error, ff_hot (dc) | +0.48% (+1.22%) | +0.19% (+0.45%) | -24.9% (-31.3%) |
| Gain sigma, 8 seeds, tt (ss_cold, ff_hot) (dc) | 0.18% (0.24, 0.15%) | 0.23% (0.30, 0.19%) | 0.40% (0.57, 1.73%) |
| Offset at 5 uA, nominal, tt (dc) | 0.2 nA | 0.3 nA | 651 nA |
| Step 20 to 30 uA, overshoot at tt, ss_cold, ff_hot (step) | 103, 2507, 271%, oscillates | 113, 32, 61%, oscillates | 68%, oscillates at tt and ss_cold, 4.9% at ff_hot from a wrong operating point |

We chose the 48/4 mirror with the amplifier. It is the only candidate whose driven gate comes close to the 3 ns target with a 40 uA follower (the 96/4 gate needs about twice that current), and it holds the DC gain within 0.5% at every corner with a gain sigma of 0.18% at tt. Its margins are thin in two places. At ff_hot the gain error is +0.48%, with a slope of +1.2% from 45 to 55 uA, because the mirror units reach V_DSAT at 55 uA there. At tt and ss_cold 55 uA they keep only 0.02 and 0.03 V above it. A lower VC (a longer xvc) would give the units more V_SD, but it takes the same amount from the output cascode, which keeps 0.20 V at ss_cold with X at 0.95 V. The 96/4 mirror has more margin at both points but twice the gate capacitance. The step figures of every candidate are oscillations, and the settling times printed by the step deck (98 to 145 ns) only mean that the output never settled in the 150 ns window.

## Open problems

- The gate loop oscillates. PIN is a high-impedance node and so is the amplifier output Y, so the loop has two integrators, and the gate pole of the follower follows them. In exploratory runs that were not kept, a MIM capacitor from Y to PIN (0.3 to 1 pF, alone or with 5 to 20 kOhm in series) did not stop the oscillation. That capacitor, together with the non-inverting amplifier, also closes a local positive loop from PIN to Y and back. Capacitance at PIN alone only slows the loop. The loop needs a driver that is flat (not integrating) near the crossover, with the amplifier correcting only the level. One way is a fast path through a follower from PIN and a capacitor into Y, with the amplifier made slow. We have not tried it.
- In the same exploratory runs, the two-follower driver with 48/4 units and about 1.8 pF (a 30 x 30 um MIM) at PIN was stable at tt and ss_cold (0.1% overshoot), but it settled to 1% only after 33 to 39 ns. This is because the compensation makes the closed loop about twice as slow as the gate. A 1% settling within the 12.5 ns phase needs a gate time constant well under 3 ns, which means more follower current than the 40 uA here or a smaller gate.
- With both drivers, the follower runs in weak inversion at 40 uA, so its gm is close to its limit. A lower driven time constant costs current nearly in proportion.
- The step deck holds X with a voltage source and models the common gate as one nfet_01v8_lvt (w=20 l=0.5 nf=2) with its gate at 0.8 V. It has no comparator load and no steering switches.
- `signoff sim` runs the eight mismatch samples at every corner given with `--corner`, though the gain_sigma row names tt only. The ss_cold and ff_hot sigmas above come from those extra samples.
