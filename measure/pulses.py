from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError

BASELINE = 0.7
WINDOW_BEFORE = 300e-9  # a pulse owns the flag edges from 300 ns before its peak
WINDOW_AFTER = 400e-9  # to 400 ns after it
HOLD_AFTER = 250e-9  # the sampling stage is closed from 20 to 200 ns after FLAG
RESET_RELEASE = 200e-9


@dataclass
class Pulse:
    peak: float  # true peak of the source (V)
    peak_time: float
    edges: np.ndarray  # rising FLAG edges in the pulse's window
    held: float  # held voltage after the first edge, nan without one
    error: float  # held amplitude minus true amplitude (V)
    delay: float  # first flag edge minus true peak (s)
    captured: bool


def true_peak(time, source, start=None, stop=None):
    inside = np.ones(len(time), dtype=bool)
    if start is not None:
        inside &= time >= start
    if stop is not None:
        inside &= time <= stop
    if not np.any(inside):
        raise ValueError("no source sample lies in the window of the peak")
    index = np.nonzero(inside)[0][np.argmax(source[inside])]
    return float(source[index]), float(time[index])


def held_value(time, hold, flag_edge, after=HOLD_AFTER):
    moment = flag_edge + after
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"the held voltage at {moment:.4g} s lies outside the waveform")
    return float(np.interp(moment, time, hold))


def edges(time, values, threshold, rising=True):
    above = values >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    fraction = (threshold - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def flag_order(flag_edges, peak_times, before=WINDOW_BEFORE, after=WINDOW_AFTER, start=RESET_RELEASE):
    """Split the flag edges into those of each pulse's window and the stray ones."""
    flag_edges = np.asarray(flag_edges, dtype=float)
    peak_times = np.asarray(peak_times, dtype=float)
    if np.any(np.diff(np.sort(peak_times)) < before + after):
        raise ValueError("the windows of two pulses overlap, so their flag edges cannot be told apart")
    windows = [(flag_edges > peak - before) & (flag_edges < peak + after) for peak in peak_times]
    claimed = np.any(windows, axis=0) if windows else np.zeros(len(flag_edges), dtype=bool)
    stray = flag_edges[~claimed & (flag_edges > start)]
    return [flag_edges[inside] for inside in windows], stray


def delay(flag_edge, peak_time):
    return flag_edge - peak_time


def peak_errors(wave, peak_times, threshold=None, baseline=BASELINE):
    """Pulses of a train as the pulse bench counts them, and the stray flag edges."""
    missing = [name for name in ("time", "src", "flag", "hold") if name not in wave]
    if missing:
        raise WaveformError(f"the waveform has no column {', '.join(missing)}")
    time, source, flag, hold = wave["time"], wave["src"], wave["flag"], wave["hold"]
    if threshold is None:
        threshold = 0.5 * np.max(flag)
    owned, stray = flag_order(edges(time, flag, threshold), peak_times)

    pulses = []
    for nominal, found in zip(peak_times, owned):
        peak, peak_time = true_peak(time, source, nominal - WINDOW_BEFORE, nominal + WINDOW_AFTER)
        amplitude = peak - baseline
        held = error = lag = np.nan
        if len(found):
            lag = delay(found[0], peak_time)
            held = held_value(time, hold, found[0])
            error = held - peak
        captured = bool(len(found) == 1 and abs(error) < 0.1 * amplitude)
        pulses.append(Pulse(peak, peak_time, found, held, error, lag, captured))
    return pulses, stray


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite, so the worst cannot be picked")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index
