# Input dummy's tracks on one side of the channel

The first cut of the one-level delay line passed its sign-off with eleven channel tracks: the input dummy's TD outermost at the top, next to TA, and its GD outermost at the bottom, next to TB. The extracted couplings (the delay line's sign-off run, C only) were then TA to TD 5.95 fF against TB to TD 0.33 fF, TB to GD 3.33 fF against TA to GD 0.41 fF, and GA to TD 0.84 fF against GB to TD 0.75 fF. The GA/GB pairs to the other nets were already within 0.05 fF.

Cause: TD and GD each lay on one side of a channel that is otherwise mirrored, so the two cells' drains had different neighbours over their whole length. The dummy's units in column 5 also crossed the whole channel to reach them.

Fix: TD and GD run on both sides (thirteen tracks, GD, TD, TA ... TB, TD, GD), and the two halves of each meet in column 0, where no track of A or B reaches. TA and TB to TD are now 5.98 and 5.95 fF, GA and GB to GD 1.38 and 1.31 fF, and the total wiring of TA and TB is 38.3 and 38.1 fF.
