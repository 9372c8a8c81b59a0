import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))
import phase  # noqa: E402

# tt at 0.4 V, phases 0 to 7 from the sweep over one rotation, flag delays of phases 8 to 15
TT_400 = [4.04, 4.15, 4.59, 5.44, 6.63, 8.21, 4.80, 4.25]
TT_400_LATE_DELAYS = [50.5183, 47.3932, 44.2665, 41.1415, 38.018, 59.8917, 56.7682, 53.6431]


def log_text(errors, delays, captured):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 123456"]
    lines += [f"phase {k}: error {error} mV, flag {delay} ns" for k, (error, delay) in enumerate(zip(errors, delays))]
    lines += [f"captured = {captured:e}", "worst_error_mv = 8.21", "min_margin_mv = 1.79"]
    return "\n".join(lines) + "\n"


def as_phases(first, errors):
    return {first + k: error for k, error in enumerate(errors)}


# LOG PARSING
def test_parse_known_log():
    text = log_text(TT_400, [35.5] * 5 + [60.5] * 3, 8)
    errors, delays, captured = phase.parse_log(text, 8)
    assert errors == TT_400
    assert delays == [35.5] * 5 + [60.5] * 3
    assert captured == 8


def test_parse_numbers_as_ngspice_prints_them():
    text = "phase 0: error 4.041234e+00 mV, flag 3.55e+01 ns\nphase 1: error 0.5 mV, flag 1000 ns\ncaptured = 1.000000e+00\n"
    errors, delays, captured = phase.parse_log(text, 2)
    assert errors == [pytest.approx(4.041234), 0.5]
    assert delays == [35.5, 1000.0]
    assert captured == 1


@pytest.mark.parametrize("text", [
    "",
    "phase 0: error 4.0 mV, flag 35.5 ns\ncaptured = 2\n",
    "phase 0: error 4.0 mV, flag 35.5 ns\nphase 1: error nan mV, flag 35.5 ns\ncaptured = 2\n",
    "phase 0: error 4.0 mV, flag 35.5 ns\nphase 1: error  mV, flag 35.5 ns\ncaptured = 2\n",
    "phase 0: error 4.0 mV, flag 35.5 ns\nphase 0: error 4.1 mV, flag 35.5 ns\ncaptured = 2\n",
    "phase 0: error 4.0 mV, flag 35.5 ns\nphase 2: error 4.1 mV, flag 35.5 ns\ncaptured = 2\n",
    "phase 0: error 4.0 mV, flag 35.5 ns\nphase 1: error 4.1 mV, flag 35.5 ns\n",
    "phase 0: error 4.0 mV, flag 35.5 ns\nphase 1: error 4.1 mV, flag 35.5 ns\ncaptured = failed\n",
])
def test_parse_missing_or_garbled_fails(text):
    with pytest.raises(phase.PhaseError):
        phase.parse_log(text, 2)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(phase.PhaseError):
        phase.read_run(phase.coarse_run("tt", 0.4, 0), tmp_path)


# WORST PHASE
def test_worst_phase_known_answers():
    assert phase.worst_phase(as_phases(8, TT_400_LATE_DELAYS), 1) == 12
    assert phase.worst_phase(as_phases(0, [35.5, 32.4, 29.3, 26.1, 23.0, 19.9, 41.8, 38.6]), 0) == 5


@pytest.mark.parametrize("rotation", [0, 1])
def test_worst_phase_unequal_values_in_both_orders(rotation):
    first = rotation * phase.PHASES
    assert phase.worst_phase({first: 30.0, first + 1: 52.0}, rotation) == first
    with pytest.raises(phase.PhaseError):
        phase.worst_phase({first: 52.0, first + 1: 30.0}, rotation)


def test_worst_phase_wraps_to_the_other_rotation():
    falling = [50.0 - 3.125 * k for k in range(8)]
    delays = as_phases(0, falling) | as_phases(8, falling)
    assert phase.worst_phase(delays, 0) == 7
    assert phase.worst_phase(delays, 1) == 15


def test_worst_phase_without_the_other_rotation_fails():
    with pytest.raises(phase.PhaseError):
        phase.worst_phase(as_phases(0, [50.0 - 3.125 * k for k in range(8)]), 0)


@pytest.mark.parametrize("delays", [
    {},
    {0: 30.0},
    as_phases(0, [35.5, 32.4, 29.3, 26.1, 23.0, 19.9, 1000.0, 38.6]),
    as_phases(0, [35.5, 57.4, 54.3, 51.1, 23.0, 44.9, 41.8, 38.6]),
])
def test_worst_phase_missing_or_garbled_fails(delays):
    with pytest.raises(phase.PhaseError):
        phase.worst_phase(delays, 0)


# FINE DECK
def test_fine_deck_includes_its_own_train(tmp_path):
    phases = [5 * phase.STEP_NS + step for step in phase.FINE_STEPS_NS]
    deck = phase.write_fine_deck(tmp_path, phases).read_text()
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    assert str(tmp_path / "phase_train.spice") in includes
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    train = (tmp_path / "phase_train.spice").read_text()
    assert train.splitlines()[1] == ".subckt phase_train OUT VSS delay=0"


# SAMPLE MOVE IN THE FINE STEPS
def test_move_interval_known_answers():
    assert phase.move_interval(23.0, [43.0, 42.5, 42.0, 41.5, 41.0], 41.8) == (0.0, 0.5)
    assert phase.move_interval(38.0, [37.5, 62.0, 61.5, 61.0, 60.5], 59.9) == (0.5, 1.0)
    assert phase.move_interval(38.0, [37.5, 37.0, 36.5, 36.0, 35.5], 59.9) == (2.5, phase.STEP_NS)


@pytest.mark.parametrize("fine", [[37.5, 37.0, 1000.0, 36.0, 35.5], [37.5, 62.0, 36.5, 61.0, 60.5], [37.5, 37.0]])
def test_move_interval_missing_or_garbled_fails(fine):
    with pytest.raises(phase.PhaseError):
        phase.move_interval(38.0, fine, 34.9 if len(fine) == 2 else 59.9)
