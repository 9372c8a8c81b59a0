# CAL_SAT read in the same step as CAL_DONE

A saturating case of the logic testbench (offset 1075 nA, first quiet code above 30) reported CAL_SAT 0 where 1 was expected, while the line printed at the end of the same calibration showed CAL_SAT 1.

Cause: cal_sat is a continuous assignment on cal_done inside cal_fsm, and the testbench woke on the rise of CAL_DONE before that assignment had been evaluated. The design was right.

Fix: the testbench reads the trim code and CAL_SAT 1 ns after CAL_DONE rises. The time to CAL_DONE is still taken at the rise itself.
