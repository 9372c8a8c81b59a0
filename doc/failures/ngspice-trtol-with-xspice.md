# Channel run too slow with XSPICE devices

The first whole-channel pulse bench at tt ran into its 40-minute limit under `signoff sim`, at about 350 s of CPU per simulated us.

Cause: when a netlist holds XSPICE devices (the d_cosim engine, its bridges and the bench's readout timing), ngspice lowers the truncation-error tolerance `trtol` from 7 to 1, so every step is about three times shorter than the circuit needs. The 0.1 ns step cap of the first decks bound as well.

Fix: the channel decks set `xtrtol=7` before `run`, use Gear integration with `chgtol=1e-13` and `reltol=1e-4`, and cap the step at 0.2 ns. On the core bench at tt (schematic) this keeps the baseline offset, ramp error and path gain difference within 0.3 nA, 0.1% and 0.01% of a run at a 0.05 ns cap and `chgtol=1e-15`. Looser settings (0.5 ns cap, or `reltol=1e-3`) moved the offset by 6 to 19 nA, so they were not taken.
