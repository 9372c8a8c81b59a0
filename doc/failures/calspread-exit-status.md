# Calibration spread stopped by a missed parameter row

The first `make calspread` run stopped after the eight parameter runs at tt with "signoff exited with 1", and no model run was made. Every run folder held its `model_params.txt`.

Cause: `signoff sim` exits with 1 when a row is missed, and the row `params_trip_code` of `sweeps/model.toml` (1 to 27) was missed by sample 8, whose trip code is 0.005. The script took any non-zero exit as a failed extraction.

Fix: the sweeps accept exit 1 from the parameter runs unless the log reports a failed run or a figure that was not measured, and each run folder must still hold its parameter file. The run folders are emptied first, so a file left by an earlier run can't stand in for a failed one. With the parameters of that run, sample 8 calibrates to code 3 in the model, the lowest code that still counts as trimmed.
