# Trim code reversed at the DAC

In the first channel run the DAC received the trim code with its bits reversed, so the binary search stepped through the wrong levels.

Cause: the d_cosim bridge maps the first port of its list to the highest bit of the vector.

Fix: the wrapper `cal_fsm_cosim` packs the outputs highest bit first, and the top cell lists the code bridges from C4 to C0.
