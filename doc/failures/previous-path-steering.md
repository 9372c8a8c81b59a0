# Previous sample steered at the common gate's drain

In the one-level delay line candidate (`sweeps/revision/`, schematic), the previous cell was connected to its common gate from the rotation until it tracked, so that its drain never floated, and the common gate's drain was steered to X in the compare window and to a PMOS dump diode otherwise, as the newest sample's mirror output is. The core bench (X held at the comparator's level) gave a worst gain difference of -0.71, -1.34 and -1.61% at tt, ss_cold and ff_hot, but the trip bench read a trip code of 46.5 at tt, 42.5 at ss_cold and 46.5 at ff_hot, an offset of +1.0 to +1.9 uA into X, far outside the DAC's range. With the dump on the common gate's drain removed again and the cell switch timed by the compare window as before, the trip code came back to 10.5 at tt.

The cause was not isolated. The trip bench differs from the core bench in that X is the comparator's own node, released in each compare phase, so charge that the dump's level (near 1.1 V at tt) leaves on the common gate's drain reaches X when the steering switches close. The charge of that step does not depend on the sample, so it shows as an offset, not as a gain error.

## Fix

The steering at the common gate's drain was taken out, and the previous cell connects to its common gate in the compare window only, through two series switches gated by AX or BX. Its drain floats from the rotation to the window, about 1 ns, and is pulled back to the level before the comparator's release.
