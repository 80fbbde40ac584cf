import math

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, garbled or too short for the measurement."""


def read_table(path):
    """Return a dict of column name to numpy array from one wrdata file."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data rows")

    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names) or not names or names[0] != "time":
        raise WaveformError(f"{path}: header must start with 'time' and name each column once")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    table = dict(zip(names, data.T))
    check_time(table["time"], path)
    return table


def check_time(time, label="waveform"):
    if len(time) < 16:
        raise WaveformError(f"{label}: only {len(time)} samples")
    if not np.all(np.diff(time) > 0):
        raise WaveformError(f"{label}: time does not increase")


def column(table, name, path="waveform"):
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveformError(f"{path}: no column {name}") from None


def window(time, frequency, periods, end=None):
    """Start and end of the last whole periods ending at end (default: the record's end)."""
    if periods < 1 or periods != math.floor(periods):
        raise WaveformError(f"periods must be a whole number, got {periods}")
    stop = time[-1] if end is None else end
    start = stop - periods / frequency
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise WaveformError(
            f"record spans {time[0]:.4g} to {time[-1]:.4g} s, "
            f"{periods} whole periods need {start:.4g} to {stop:.4g} s"
        )
    return start, stop
