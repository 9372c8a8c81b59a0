import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import make_stimulus  # noqa: E402
import model_bench as bench  # noqa: E402
from model.run import ModelError, compile_model, run_model  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "logic_params.txt"


# FAST CAPTURE
def flag_pulse(time_ns, moment):
    return np.interp(time_ns, moment + np.array([-1, 1, 10, 12]), [0, 1.8, 1.8, 0], left=0, right=0)


def fast_wave(pulses, flags, errors, stray=(), end_ns=6000):
    """Waveform of triangle pulses at whole ns, a FLAG edge at each given time (none for None) and
    the hold stepping to the true peak plus the given error 20 ns after the pulse's first flag."""
    time_ns = np.arange(0.0, end_ns + 1)
    source = np.full_like(time_ns, make_stimulus.BASELINE)
    flag = sum((flag_pulse(time_ns, moment) for moment in stray), np.zeros_like(time_ns))
    hold = np.full_like(time_ns, make_stimulus.BASELINE)
    for (peak, amplitude), moments, error in zip(pulses, flags, errors):
        source += amplitude * np.clip(1 - np.abs(time_ns - peak) / 60, 0, None)
        moments = [] if moments is None else np.atleast_1d(moments)
        for moment in moments:
            flag += flag_pulse(time_ns, moment)
        if len(moments):
            hold = np.where(time_ns >= moments[0] + 20, make_stimulus.BASELINE + amplitude + error, hold)
    return {"time": time_ns * 1e-9, "src": source, "flag": flag, "hold": hold}


TRAIN = [(3000.0, 0.15), (4000.0, 0.4)]


def misses(flags, errors, stray=()):
    return bench.fast_misses(fast_wave(TRAIN, flags, errors, stray), TRAIN)


def test_fast_all_met():
    assert misses([3040, 4040], [0, 0]) == 0


@pytest.mark.parametrize("flags", [[None, 4040], [3040, None]])
def test_fast_missed_pulse(flags):
    assert misses(flags, [0, 0]) == 1


@pytest.mark.parametrize("delay, expected", [(99, 0), (101, 1), (-5, 1)])
def test_fast_flag_delay(delay, expected):
    assert misses([3040, 4000 + delay], [0, 0]) == expected
    assert misses([3000 + delay, 4040], [0, 0]) == expected


def test_fast_two_flags():
    assert misses([[3040, 3100], 4040], [0, 0]) == 1


def test_fast_stray_flag():
    assert misses([3040, 4040], [0, 0], stray=[5000]) == 1


# 2% + 2 mV is 5 mV at 0.15 V, where the 2 mV term weighs most, and 10 mV at 0.4 V.
@pytest.mark.parametrize("error_mv, expected", [(4.7, 0), (-4.7, 0), (5.3, 1), (-5.3, 1)])
def test_fast_tolerance_small_pulse(error_mv, expected):
    assert misses([3040, 4040], [error_mv * 1e-3, 0]) == expected


@pytest.mark.parametrize("error_mv, expected", [(9.5, 0), (-9.5, 0), (10.5, 1), (-10.5, 1)])
def test_fast_tolerance_large_pulse(error_mv, expected):
    assert misses([3040, 4040], [0, error_mv * 1e-3]) == expected


def test_fast_counts_each_miss():
    assert misses([None, 4200], [0, 0]) == 2
    assert misses([3040, 4040], [6e-3, -11e-3], stray=[5000]) == 3


# PWL STIMULUS
def write_pwl(path, body):
    path.write_text(f"* test stimulus\n.subckt test OUT VSS\nvtest OUT VSS pwl(\n{body}\n+ )\n.ends\n")
    return path


def test_pwl_known_points(tmp_path):
    path = write_pwl(tmp_path / "train.spice", "+ 0n 0.700000 10n 0.750000 12.5n 0.800000\n+ 2e1n 0.7")
    assert bench.pwl_points(path) == [(0.0, 0.7), (10.0, 0.75), (12.5, 0.8), (20.0, 0.7)]


def test_pwl_pulse_train_matches_generator():
    points = bench.pwl_points(ROOT / "tests" / "cases" / "pulse_train.spice")
    expected = list(make_stimulus.points(make_stimulus.TRAINS["pulse_train"], 8000))
    assert [time for time, _ in points] == [time for time, _ in expected]
    assert np.allclose([volts for _, volts in points], [volts for _, volts in expected], rtol=0, atol=5.1e-7)
    assert points[0] == (0.0, 0.7) and points[-1] == (8000.0, 0.7)
    peak = max(points, key=lambda point: point[1])
    assert peak[0] == 5615.0 and peak[1] == pytest.approx(1.1, abs=1e-4)


def test_pwl_round_trip(tmp_path):
    points = [(0.0, 0.7), (3.25, 0.712345), (1000.0, 0.7)]
    bench.write_stimulus(points, tmp_path / "stimulus.txt")
    read = [tuple(map(float, line.split())) for line in (tmp_path / "stimulus.txt").read_text().splitlines()]
    assert read == points


def test_pwl_missing_file(tmp_path):
    with pytest.raises(bench.BenchError, match="no such stimulus file"):
        bench.pwl_points(tmp_path / "absent.spice")


def test_pwl_empty_file(tmp_path):
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(bench.BenchError, match="no PWL source"):
        bench.pwl_points(tmp_path / "empty.spice")


@pytest.mark.parametrize("body, message", [
    ("+ 0n 0.7 10n abc", "'10n abc' is not a time"),
    ("+ 0n 0.7 10u 0.8", "'10u 0.8' is not a time"),
    ("+ 0n 0.7 10n", "odd number of fields"),
    ("+ 0n 0.7 10n 0.8 10n 0.9", "does not increase at 10n"),
    ("+ 0n 0.7", "fewer than two PWL points"),
])
def test_pwl_garbled(tmp_path, body, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.pwl_points(write_pwl(tmp_path / "garbled.spice", body))


def test_pwl_unclosed(tmp_path):
    (tmp_path / "open.spice").write_text("vtest OUT VSS pwl(\n+ 0n 0.7 10n 0.8\n")
    with pytest.raises(bench.BenchError, match="closing parenthesis"):
        bench.pwl_points(tmp_path / "open.spice")


# The testbench interpolates between the points, which lie off its 1 ns wave grid here.
def test_model_interpolates_stimulus(tmp_path):
    source = write_pwl(tmp_path / "ramp.spice", "+ 0n 0.7 150.5n 0.7 333.3n 0.9 480n 0.75 700n 0.75")
    points = bench.pwl_points(source)
    bench.write_stimulus(points, tmp_path / "stimulus.txt")
    wave = run_model(compile_model(tmp_path), PARAMS, tmp_path / "stimulus.txt", tmp_path / "wave.txt", 700)
    time_ns = wave["time"] * 1e9
    expected = np.interp(time_ns, *zip(*points))
    # vin is refreshed every 0.05 ns, so it may trail by one step of the steepest slope.
    assert np.max(np.abs(wave["src"] - expected)) < 0.06 * 0.2 / 182.8 + 1e-6
    assert wave["src"][np.argmin(np.abs(time_ns - 242))] == pytest.approx(0.8, abs=1e-3)


# TRACKING LAG
def ramp_lag(tau, window, interval, step=1e-3, periods=8):
    """Lag behind a unit ramp of a first-order tracker that closes for window ns every interval ns,
    at the end of its last window, by explicit steps."""
    held = 0.0
    time = 0.0
    for _ in range(periods):
        for _ in range(round(window / step)):
            held += (time + step / 2 - held) * (1 - math.exp(-step / tau))
            time += step
        lag = time - held
        time += interval - window
    return lag


@pytest.mark.parametrize("tau, window", [(2.1, 9.8), (2.5, 9.8), (6.0, 9.8), (1.0, 4.0)])
def test_tracking_tau_recovered(tau, window):
    lag = ramp_lag(tau, window, 50.0)
    assert bench.tracking_tau(lag, window, 50.0) == pytest.approx(tau, rel=2e-3)


def test_tracking_tau_tells_double():
    lag = ramp_lag(2.5, 9.8, 50.0)
    assert bench.tracking_tau(lag, 9.8, 50.0) != pytest.approx(5.0, rel=0.2)
    assert bench.tracking_tau(ramp_lag(5.0, 9.8, 50.0), 9.8, 50.0) == pytest.approx(5.0, rel=2e-3)


@pytest.mark.parametrize("lag", [0.0, -1.0, 50.0, 60.0])
def test_tracking_tau_impossible_lag(lag):
    with pytest.raises(bench.BenchError, match="cannot be matched"):
        bench.tracking_tau(lag, 9.8, 50.0)


# AGREEMENT WITH THE TRANSISTORS
def held(errors):
    return {f"held_error_{label}_mv": error for (_, _, label), error in zip(bench.PULSES, errors)}


@pytest.mark.parametrize("model, channel, expected", [
    ([1.0, 0.0, 0.0], [0.0, 0.0, 2.0], 1 / 1.5),
    ([0.0, 0.0, 2.0], [1.0, 0.0, 0.0], 1 / 1.5),
    ([0.0, 0.0, 4.0], [1.0, 0.0, 0.0], 1.0),
    ([1.0, 0.0, 0.0], [0.0, 0.0, 4.0], 1.0),
    ([-1.0, 0.5, 3.0], [1.0, 0.5, 3.0], 2 / 1.5),
    ([1.0, 0.5, 3.0], [-1.0, 0.5, 3.0], 2 / 1.5),
])
def test_agreement_worst(model, channel, expected):
    assert bench.agreement(held(model), held(channel), bench.PULSES) == pytest.approx(expected, rel=1e-9)


# MODEL RUNNER
def test_runner_reports_a_failed_run(tmp_path):
    binary = compile_model(tmp_path)
    with pytest.raises(ModelError, match="cannot open the stimulus"):
        run_model(binary, PARAMS, tmp_path / "absent.txt", tmp_path / "wave.txt", 100)
    with pytest.raises(ModelError, match="neither in the parameter file nor a plusarg"):
        (tmp_path / "params.txt").write_text("seed 1\n")
        (tmp_path / "stimulus.txt").write_text("0 0.7\n100 0.7\n")
        run_model(binary, tmp_path / "params.txt", tmp_path / "stimulus.txt", tmp_path / "wave.txt", 100)
    assert not (tmp_path / "wave.txt").exists()


def test_runner_reports_a_nonzero_exit(tmp_path):
    (tmp_path / "garbled").write_text("not a vvp file\n")
    with pytest.raises(ModelError, match="exit 1"):
        run_model(tmp_path / "garbled", PARAMS, tmp_path / "stimulus.txt", tmp_path / "wave.txt", 100)


def test_runner_reports_a_missing_wave(tmp_path):
    (tmp_path / "idle.sv").write_text("module idle;\n  initial $finish;\nendmodule\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "idle"), str(tmp_path / "idle.sv")], check=True)
    (tmp_path / "wave.txt").write_text("time src\n1e-9 0.7\n")
    with pytest.raises(ModelError, match="wrote no waveform"):
        run_model(tmp_path / "idle", PARAMS, tmp_path / "stimulus.txt", tmp_path / "wave.txt", 100)


def test_runner_reports_a_failed_compile(tmp_path, monkeypatch):
    monkeypatch.setattr("model.run.SOURCES", [tmp_path / "absent.sv"])
    with pytest.raises(ModelError, match="iverilog failed"):
        compile_model(tmp_path)


def test_cal_sat_column(tmp_path):
    binary = compile_model(tmp_path)
    (tmp_path / "stimulus.txt").write_text("0 0.7\n4000 0.7\n")
    codes = {}
    for offset in (0, 1075):
        wave = run_model(binary, PARAMS, tmp_path / "stimulus.txt", tmp_path / f"wave_{offset}.txt", 4000,
                         offset_na=offset)
        assert wave["cal_done"][-1] == 1
        codes[offset] = (int(wave["code"][-1]), int(wave["cal_sat"][-1]))
    assert codes[0][1] == 0 and codes[0][0] < 31
    assert codes[1075] == (31, 1)


# DECK ASSEMBLY
# A kit cell that the netlist does not carry must stop the bench, since no plain
# library netlist may stand in for the extracted one.
DECK = "Title\nx1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\nx2 y 0 0 vdd vdd z sky130_fd_sc_hd__buf_2\n.end\n"


def test_assemble_takes_kit_cells_from_netlist(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
                       ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    text = bench.assemble(str(deck), "header.spice", str(netlist), set())
    assert text.splitlines()[:3] == ["Title", ".include header.spice", f".include {netlist}"]


def test_assemble_refuses_missing_kit_cell(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(bench.BenchError, match="sky130_fd_sc_hd__buf_2"):
        bench.assemble(str(deck), "header.spice", str(netlist), set())
