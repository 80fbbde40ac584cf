import math
import re
import sys

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, garbled or too short for the measurement."""


# wrdata writes every field as d.ddddde+XX; a cut field loses its exponent or some digits
FIELD = re.compile(r"[-+]?\d\.(\d+)[eE][-+]\d{2,3}")


def read_table(path, stop=None, scale="time"):
    """Return a dict of column name to numpy array from one wrdata file.

    With stop given, the record must end at that time (or frequency), so a run cut short fails.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    if text and not text.endswith("\n"):
        raise WaveformError(f"{path}: last row is cut (no line end)")
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data rows")

    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names) or not names or names[0] != scale:
        raise WaveformError(f"{path}: header must start with '{scale}' and name each column once")

    digits = None
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        matches = [FIELD.fullmatch(field) for field in fields]
        if not all(matches):
            raise WaveformError(f"{path}:{number}: not a number")
        widths = [len(match.group(1)) for match in matches]
        if digits is None:
            digits = widths
        elif widths != digits:
            raise WaveformError(f"{path}:{number}: a field has lost digits")
        rows.append([float(field) for field in fields])

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    table = dict(zip(names, data.T))
    check_time(table[scale], path)
    if stop is not None:
        check_stop(table[scale], stop, path)
    return table


def check_time(time, label="waveform"):
    if len(time) < 16:
        raise WaveformError(f"{label}: only {len(time)} samples")
    if not np.all(np.diff(time) > 0):
        raise WaveformError(f"{label}: time does not increase")


def check_stop(time, stop, label="waveform"):
    """The record must end at the bench's stop time, to ten parts in a million.

    ngspice substitutes a computed stop time ($&tstop) with six digits, so the record may end 2 ppm early.
    """
    if abs(time[-1] - stop) > 1e-5 * stop:
        raise WaveformError(f"{label}: record ends at {time[-1]:.6g} s, the bench stops at {stop:.6g} s")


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


def print_figures(label, measure, notes=()):
    """Print each figure of measure() as 'name = value' and return 0, or the error and 2."""
    try:
        figures = measure()
    except WaveformError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 2
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
