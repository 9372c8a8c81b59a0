# Scenario choice stopped in Icarus

The first run of the logic testbench printed `VVP ERROR: %cmp/u operand width mismatch` at the start of the case, went on with the right scenario and exited with code 0. A bench that reads only the exit code would have passed such a run.

Cause: Icarus 13 compiles a `case` statement over a `string` variable into a vector compare of the wrong width.

Fix: the testbench chooses its scenario with `if` and string equality, and the logic bench's script counts a `VVP ERROR` or `FATAL` line in a run's output as a run error, whatever the exit code.
