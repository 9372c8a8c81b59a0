import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

NS = 1e-9


def write_wave(path, names, rows):
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def triangle(time, peak_time, amplitude, half_width=200 * NS):
    return 0.7 + amplitude * np.clip(1 - np.abs(time - peak_time) / half_width, 0, None)


def train(peaks, flags, held, end=4000 * NS):
    """Source of triangle pulses, a 10 ns FLAG pulse crossing 0.9 V at each flag time and
    a hold that ramps to each held value from 20 to 200 ns after its flag."""
    time = np.arange(0, end, 1 * NS)
    source = 0.7 + sum(triangle(time, peak, amplitude) - 0.7 for peak, amplitude in peaks)
    flag = np.zeros_like(time)
    hold = np.full_like(time, 0.7)
    for moment, value in zip(flags, held):
        flag += np.interp(time, moment + np.array([-0.5, 0.5, 10, 11]) * NS, [0, 1.8, 1.8, 0], left=0, right=0)
        closing = np.clip((time - moment - 20 * NS) / (180 * NS), 0, 1)
        hold = np.where(time > moment, hold + closing * (value - hold), hold)
    return {"time": time, "src": source, "flag": flag, "hold": hold}


# READING
def test_read_columns_by_name(tmp_path):
    path = write_wave(tmp_path / "wave.txt", ["time", "src", "flag"],
                      [[0, 0.7, 0], [1e-9, 0.75, 1.8], [2e-9, 0.8, 0.9]])
    wave = measure.read_waveform(path)
    assert list(wave) == ["time", "src", "flag"]
    assert wave["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert wave["src"] == pytest.approx([0.7, 0.75, 0.8])
    assert wave["flag"] == pytest.approx([0, 1.8, 0.9])


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.WaveformError, match="no such waveform file"):
        measure.read_waveform(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file_fails(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(measure.WaveformError, match="empty"):
        measure.read_waveform(path)


@pytest.mark.parametrize("text, message", [
    ("time src\n0 0.7\n1e-9 0.7x\n", "line 3 holds a field that is not a number"),
    ("time src\n0 0.7\n1e-9\n", "line 3 has 1 fields, the header has 2"),
    ("time src\n0 0.7 0.1\n", "line 2 has 3 fields"),
    ("0 0.7\n1e-9 0.7\n", "not a header"),
    ("time src\n", "no data rows"),
    ("time src src\n0 0.7 0.7\n", "repeats a vector name"),
    ("time src\n0 0.7\n2e-9 0.7\n1e-9 0.7\n", "time does not increase at data row 3"),
    ("time src\n0 0.7\n0 0.8\n", "time does not increase at data row 2"),
    ("time src\n0 0.7\n1e-9 nan\n", "data row 2 holds a value that is not finite"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(measure.WaveformError, match=message):
        measure.read_waveform(path)


# PEAK AND HOLD
def test_true_peak_of_a_pulse_at_1_ns_points():
    time = np.arange(0, 2000, 1.0) * NS
    source = triangle(time, 1003 * NS, 0.25)
    assert measure.true_peak(time, source) == pytest.approx((0.95, 1003 * NS))


def test_true_peak_inside_a_window():
    time = np.arange(0, 3000, 1.0) * NS
    source = triangle(time, 700 * NS, 0.4) + triangle(time, 2100 * NS, 0.15) - 0.7
    assert measure.true_peak(time, source) == pytest.approx((1.1, 700 * NS))
    assert measure.true_peak(time, source, 1800 * NS, 2500 * NS) == pytest.approx((0.85, 2100 * NS))
    with pytest.raises(ValueError, match="no source sample"):
        measure.true_peak(time, source, 4000 * NS, 5000 * NS)


def test_held_value_read_250_ns_after_the_flag():
    time = np.arange(0, 1000, 1.0) * NS
    hold = 0.7 + 1e6 * time  # 1 mV a ns, so a wrong delay shows
    assert measure.held_value(time, hold, 300 * NS) == pytest.approx(0.7 + 0.55)
    with pytest.raises(ValueError, match="outside the waveform"):
        measure.held_value(time, hold, 800 * NS)


# EDGES
def test_edges_interpolated_and_by_direction():
    time = np.array([0, 10, 20, 30, 40, 50]) * NS
    values = np.array([0, 1.8, 1.8, 0, 0, 0.9])
    assert measure.edges(time, values, 0.45) == pytest.approx([2.5 * NS, 45 * NS])
    assert measure.edges(time, values, 0.9) == pytest.approx([5 * NS, 50 * NS])
    assert measure.edges(time, values, 0.45, rising=False) == pytest.approx([27.5 * NS])


def test_flag_edges_against_peaks():
    peaks = [1000 * NS, 2000 * NS, 3000 * NS]
    flags = [150 * NS, 1040 * NS, 1980 * NS, 2060 * NS, 2500 * NS]
    owned, stray = measure.flag_order(flags, peaks)
    assert [list(found) for found in owned] == [[1040 * NS], [1980 * NS, 2060 * NS], []]
    assert list(stray) == [2500 * NS]


def test_flag_order_follows_the_given_peaks():
    owned, stray = measure.flag_order([2030 * NS, 1020 * NS], [2000 * NS, 1000 * NS])
    assert [list(found) for found in owned] == [[2030 * NS], [1020 * NS]]
    assert len(stray) == 0


def test_overlapping_windows_refused():
    with pytest.raises(ValueError, match="overlap"):
        measure.flag_order([], [1000 * NS, 1500 * NS])


def test_delay_sign():
    assert measure.delay(1035 * NS, 1000 * NS) == pytest.approx(35 * NS)
    assert measure.delay(990 * NS, 1000 * NS) == pytest.approx(-10 * NS)


# PULSE TRAIN
def test_peak_errors_of_a_train():
    peaks = [(1000 * NS, 0.15), (2000 * NS, 0.4), (3000 * NS, 0.25)]
    wave = train(peaks, flags=[1030 * NS, 1990 * NS, 3040 * NS], held=[0.852, 1.097, 0.9])
    pulses, stray = measure.peak_errors(wave, [1000 * NS, 2000 * NS, 3000 * NS])
    assert len(stray) == 0
    assert [pulse.peak for pulse in pulses] == pytest.approx([0.85, 1.1, 0.95])
    assert [pulse.error for pulse in pulses] == pytest.approx([2e-3, -3e-3, -0.05])
    assert [pulse.delay for pulse in pulses] == pytest.approx([30 * NS, -10 * NS, 40 * NS], abs=0.01 * NS)
    assert [pulse.captured for pulse in pulses] == [True, True, False]


def test_two_flags_or_none_is_no_capture():
    peaks = [(1000 * NS, 0.15), (2000 * NS, 0.4)]
    wave = train(peaks, flags=[1030 * NS, 1100 * NS, 2600 * NS], held=[0.85, 0.85, 0.7])
    pulses, stray = measure.peak_errors(wave, [1000 * NS, 2000 * NS])
    assert [len(pulse.edges) for pulse in pulses] == [2, 0]
    assert [pulse.captured for pulse in pulses] == [False, False]
    assert np.isnan(pulses[1].error)
    assert stray == pytest.approx([2600 * NS], abs=0.01 * NS)


def test_peak_errors_needs_its_columns():
    with pytest.raises(measure.WaveformError, match="no column hold"):
        measure.peak_errors({"time": np.zeros(2), "src": np.zeros(2), "flag": np.zeros(2)}, [])


# WORST
@pytest.mark.parametrize("values, expected", [
    ([1.0, -3.0, 2.0], (-3.0, 1)),
    ([-1.0, 3.0, -2.0], (3.0, 1)),
    ([2.0, -5.0], (-5.0, 1)),
    ([-5.0, 2.0], (-5.0, 0)),
    ([4.0, 0.5], (4.0, 0)),
    ([0.5, 4.0], (4.0, 1)),
])
def test_worst_by_magnitude_in_both_orders(values, expected):
    assert measure.worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_refuses_empty_or_unknown(values):
    with pytest.raises(ValueError):
        measure.worst(values)
