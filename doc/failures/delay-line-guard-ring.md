# Block guard ring over the resistor's ring

The first draw of the one-level delay line had four errors in Magic's full DRC (mcon.2, licon.1 and licon.2, and a contact that partly overlapped between subcells), all at the foot of the res_high_po.

Cause: the resistor had been moved 0.35 um down, so that its own ring would clear the block's guard ring at the top. Its bottom ring then lay over the block's guard ring at the bottom, and the two rings' contact rows fell on different grids.

Fix: the resistor keeps its height of the drawn delay line before, with its ring on the VSS rail like the devices' rings, and the top side of the block's guard ring moves 0.25 um up, 0.29 um clear of the resistor's ring.
