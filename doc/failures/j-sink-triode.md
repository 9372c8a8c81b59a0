# J sink in triode at ff_hot

On the revised core the cells carried 5.0, 7.1 and 12.1 uA on the baseline at ss_cold, tt and ff_hot (operating point of gm_stage with the revised delay line, cell A tracking, X at 0.88 V, schematic). The cell bias xb3 gave 2.8 to 3.9 uA of that, and the flip output's excess over J the rest.

Cause: at ff_hot the J copies xj1 to xj4 were in triode. IN, the memory gate of the tracking cell, sits at 0.42 V there, and 7 uA through each 46 kOhm degeneration resistor left 0.10 V across a device whose V_DSAT was 0.23 V (nfet_01v8 w=2 l=1 with its source lifted by 0.32 V). J gave 3.48 times the replica's current instead of 4. At tt and ss_cold J was saturated and still 1.4 to 2.8% short, from the difference between IN and the J diode's drain near 1 V. The flip output's own excess over 1.4 times its diode, from its drain at IN against the diode's 1.3 V, added to this.

Fix (the revised core's gm_stage in `sweeps/trim/`): the flip output and the replica's output sit under equal lvt cascodes on one gate, whose level puts both drains near FD. The J devices are nfet_01v8 w=16 l=1 over 24 kOhm, so they keep 0.08 V above V_DSAT at ff_hot, where IN is now 0.39 V. The excess over the cell bias fell to 0.27, 0.16 and 0.51 uA at tt, ss_cold and ff_hot (same operating point, ngspice on the front-end bench's netlist). The note on the trim code on the revised core gives the trip bench's figures.
