import warnings
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    # HEADER
    with open(path) as handle:
        number, names = 0, []
        for number, line in enumerate(handle, start=1):
            names = line.split()
            if names:
                break
        if not names:
            raise WaveformError(f"{path}: the waveform file is empty")
        if names[0] != "time":
            raise WaveformError(f"{path}: line {number} is not a header of vector names starting with 'time'")
        if len(set(names)) != len(names):
            raise WaveformError(f"{path}: the header repeats a vector name")

        # DATA ROWS
        # numpy reads a long run quickly but names a bad line vaguely, so a file that it
        # refuses is read again line by line for the message.
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                data = np.loadtxt(handle, ndmin=2, comments=None)
        except ValueError:
            data = None
    if data is None:
        data = scan(path, names, number)
    if data.size == 0:
        raise WaveformError(f"{path}: the header has no data rows under it")
    if data.shape[1] != len(names):
        raise WaveformError(f"{path}: line {number + 1} has {data.shape[1]} fields, the header has {len(names)}")

    # VALUES
    rows = np.nonzero(~np.all(np.isfinite(data), axis=1))[0]
    if len(rows):
        raise WaveformError(f"{path}: the data row {rows[0] + 1} holds a value that is not finite")
    steps = np.nonzero(np.diff(data[:, 0]) <= 0)[0]
    if len(steps):
        raise WaveformError(f"{path}: time does not increase at data row {steps[0] + 2}")
    return {name: data[:, column] for column, name in enumerate(names)}


def scan(path, names, header_line):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if number <= header_line or not fields:
                continue
            if len(fields) != len(names):
                raise WaveformError(f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WaveformError(f"{path}: line {number} holds a field that is not a number") from None
    return np.array(rows, dtype=float).reshape(-1, len(names))
