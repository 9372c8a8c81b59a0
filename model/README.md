# Real-number model of the channel

`ninlatch_model` is a SystemVerilog model of the channel with real-valued currents and voltages around the unchanged `rtl/cal_fsm.sv`. It runs in Icarus (`iverilog -g2012`). Each period it forms the comparator current from two sampled cell currents,

    I_C(n) = I(n) - I(n-1) + e (I(n) - I_0) + I_off +- I_rot / 2 + I_ped - code I_LSB + noise

where I(n) is the current held by the cell that sampled at t(n), I_0 the cell current on the baseline, e the path gain difference of the newest-sample path and I_rot the difference between the two rotations (the sign follows the rotator, plus while cell A holds the newest sample). RISE is latched after the falling edge, and the flag logic, the capacitor select and the calibration engine follow the channel's gates clock by clock. Every parameter comes from a block run at the same corner (see below), never from the model's source.

## Signals and state

| Part | Model |
|---|---|
| Transconductor | static cell current against VI from 0.7 to 1.2 V in 0.1 V steps, first-order lag whose time constant falls with the current as a power law between its values at 0.7 and 1.1 V |
| Cells A and B | each tracks the transconductor's current in its own window (from `track_start_ns` after the falling edge to `track_end_ns` after the next rising edge) through a first-order lag fitted in the same way, and holds otherwise |
| Comparator | integrates from `release_ns` after the rising edge to the latch at `latch_ns` after the falling edge; RISE is high when the current exceeds `trip_na` by enough to decide within that window at `decision_ns` for 1 LSB (an undecided comparator reads low) |
| Decision noise | one Gaussian draw a decision, xorshift64 and Box-Muller from `seed`, at `noise_na_rms` |
| Flag logic | RISE history of three, FREEZE on the first !RISE while armed, FLAG from the register at the next rising edge plus `flag_ns`, all cleared by CLR, by the calibration's block output and by RST_N |
| Hold capacitors | track VI in the cell windows shifted to `hold_start_ns` and `hold_end_ns`, through a first-order lag; injection is added when a switch opens; the frozen one droops |
| Readout | the buffer input follows VI in every sample phase until the freeze and then takes the kept capacitor; VOUT adds the buffer offset |

The testbench `tb_channel` drives `vin` from a stimulus file (two columns, ns and V), runs the clock at `+clock_ns` (25 by default) with edges at multiples of the period, releases reset at 200 ns and models the bench's 2 pF sampling stage (closed from 20 to 200 ns after FLAG, CLR from 300 to 350 ns after it). It writes `+wave=PATH` every 1 ns in the layout of ngspice's `wrdata` with `wr_singlescale` and `wr_vecnames`, with the columns time, src, flag, hold, cal_done, cal_sat, code and vout. Readers find the columns by name.

```
iverilog -g2012 -o build/tb_channel model/tb_channel.sv model/ninlatch_model.sv rtl/cal_fsm.sv
vvp -n build/tb_channel +params=PARAMS +stimulus=STIMULUS +end_ns=6500 +wave=WAVE [+clock_ns=25] [+KEY=VALUE]
```

The model bench and the model sweeps build and run the testbench through `model/run.py`. Its `compile_model` writes `tb_channel` and `tb_channel.log` into a run folder, and its `run_model` passes the parameter file, stimulus, wave path, end time, clock period and any further keys as plusargs, keeps the run's output beside the wave (`WAVE.log`) and returns the waveform by column name. A failed build, a non-zero exit, a FATAL or ERROR line in the output or a missing wave raises `ModelError`. A wave left by an earlier run is removed first, to avoid reading it after a failed run.

## Parameters

The model reads `+params=PATH` at time zero (lines `name value`, `#` starts a comment). A plusarg `+name=value` overrides a key, and a key missing from both stops the run. `benches/model_bench.py` writes the file from these runs, all at the corner of the bench.

| Key | Unit | Source |
|---|---|---|
| cell_na_700 ... cell_na_1200 | nA | `benches/model_front.sp`, operating points of the transconductor into a tracking cell |
| front_tau_ns, front_tau_high_ns | ns | same deck, phase of the cell current against the source at 10 MHz, at 0.7 and 1.1 V |
| cell_tau_low_ns, cell_tau_high_ns | ns | same deck, phase of the memory gate against the cell current at 10 MHz |
| gain_difference_pct | % | core bench (`benches/core_sample.sp`) |
| offset_na, rotation_na | nA | `benches/model_trip.sp`, the trip current of each rotation at code 16 by successive approximation, less the comparator's own threshold, referred to code 0 |
| lsb_na, pedestal_na | nA | `benches/model_dac.sp`, operating points of the DAC at codes 0 and 31 with X at 0.84 V |
| trip_na, decision_ns | nA, ns | comparator bench (`benches/comparator_decision.sp`) |
| noise_na_rms | nA | noise bench's input noise per decision (an estimate from `.noise`) times the transconductance on the baseline |
| track_start_ns, track_end_ns, hold_start_ns, hold_end_ns, latch_ns, release_ns, flag_ns | ns | `benches/model_timing.sp`, phase_gen and flag_logic after the bench's clock edges |
| hold_tau_750_ns, hold_tau_1100_ns | ns | `benches/model_hold.sp`, the held sample's lag behind a 1 mV/ns ramp, matched by a first-order lag in the tracking window |
| inject_750_mv, inject_900_mv, inject_1100_mv | mV | same deck, the part of the held error that keeps its sign when the ramp turns |
| buffer_offset_700_mv, buffer_offset_900_mv, buffer_offset_1100_mv | mV | buffer settling bench (`benches/readout_buffer_settle.sp`) |
| droop_700_mv_per_us, droop_1100_mv_per_us | mV/us | `benches/model_leak.sp`, current out of the held node with the select and the buffer on |
| seed | | `SIGNOFF_SEED`, 1 when none is set |

The file also carries figures that the model does not read (the core bench's offset and ramp error, the settling bench's switch resistance and injection, the trip code) so that the parameter runs can be compared.

## Model bench

`benches/model_bench.py` is the command of the bench `model`. It runs the block decks one after another through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes `model_params.txt` into `$SIGNOFF_DIR` and runs the model on the pulse bench's three pulses (`tests/cases/pulse_train.spice`). Its figures are measured by the package `measure`, as the pulse bench defines them.

| Figure | Meaning |
|---|---|
| peak_error_150_mv, peak_error_250_mv, peak_error_400_mv | model, absolute held error of each pulse |
| flag_delay_150_ns ... | model, first FLAG edge after the true peak |
| captured, code | model, pulses captured as the pulse bench counts them, final trim code |
| fast_misses | model, 16 pulses of 125 ns FWHM from 0.15 to 0.4 V at random phases of an 80 MHz clock, missed, flagged more than once, before the peak or more than 100 ns after it, or held outside 2% plus 2 mV, plus every stray flag edge |
| transistor_peak_error_*_mv | tt only, the channel deck `benches/model_channel.sp` (extracted drawn blocks) on the same pulses |
| agreement_pct | tt only, worst over the three pulses of the difference of the signed held errors of model and transistors, in percent of the amplitude |

With `--params-only` the command stops after the parameters (the bench `model_params` of `sweeps/model.toml`). The stimulus is read from the PWL source of the pulse bench's subcircuit, whose times must be in ns and increase. A pair that does not read as a time and a voltage stops the bench. The measurements of the bench (fast_misses, the PWL reader, the hold's tracking fit and agreement_pct) have their cases in `tests/test_model_bench.py`.

## Limits of the model

- The select of the kept capacitor is ideal. In a hold-chain run at tt, the kept capacitor lost about 0.4 mV after the select, beyond the buffer offset, through charge sharing with the buffer input and its coupling back while the buffer settles.
- The sampling stage's own charge injection is left out.
- The comparator's decision time is taken as inversely proportional to its current, which sets only its effective threshold, and the trip deck calibrates the sum.
- The cells' incremental gain is that of a first-order lag, so the core bench's ramp error is not used.
