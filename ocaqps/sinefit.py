import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg

from .waveform import WaveformError, check_time, window

POINTS_PER_PERIOD = 512


@dataclass
class Sine:
    amplitude: float
    phase_deg: float  # y = dc + amplitude * sin(w t + phase)
    dc: float
    residual: float  # rms misfit


def resample(time, values, frequency, periods, end=None):
    """Uniform samples over whole periods; ngspice steps are uneven, so fit on a grid."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape:
        raise WaveformError("time and values differ in length")
    check_time(time)
    if not np.all(np.isfinite(values)):
        raise WaveformError("non-finite sample")
    start, stop = window(time, frequency, periods, end)
    count = int(periods) * POINTS_PER_PERIOD
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    return grid, np.interp(grid, time, values)


def harmonic_basis(grid, frequency, harmonics):
    columns = [np.ones_like(grid)]
    for order in range(1, harmonics + 1):
        angle = 2 * math.pi * order * frequency * grid
        columns += [np.sin(angle), np.cos(angle)]
    return np.column_stack(columns)


def fit_harmonics(time, values, frequency, periods, harmonics=1, end=None):
    """Return (dc, amplitudes, phases in degrees, rms residual) for orders 1..harmonics."""
    grid, samples = resample(time, values, frequency, periods, end)
    basis = harmonic_basis(grid, frequency, harmonics)
    coefficients, _, _, _ = linalg.lstsq(basis, samples)
    residual = float(np.sqrt(np.mean((samples - basis @ coefficients) ** 2)))
    sines = coefficients[1::2]
    cosines = coefficients[2::2]
    amplitudes = np.hypot(sines, cosines)
    phases = np.degrees(np.arctan2(cosines, sines))
    return float(coefficients[0]), amplitudes, phases, residual


def fit_sine(time, values, frequency, periods, end=None):
    dc, amplitudes, phases, residual = fit_harmonics(time, values, frequency, periods, 1, end)
    return Sine(float(amplitudes[0]), float(phases[0]), dc, residual)


def misfit(time, values, sine, frequency):
    """values less the fitted sine, at the record's own points."""
    time = np.asarray(time, dtype=float)
    angle = 2 * math.pi * frequency * time + math.radians(sine.phase_deg)
    return np.asarray(values, dtype=float) - (sine.dc + sine.amplitude * np.sin(angle))


def largest_step(time, values, sine, frequency, periods, span, end=None):
    """Largest change of the fit's residual within span over the fitted periods, in volts.

    A repeated kick of the output shows here at its full height, while the fit's harmonics move the
    residual by little within a span much shorter than a period.
    """
    time = np.asarray(time, dtype=float)
    start, stop = window(time, frequency, periods, end)
    inside = (time >= start) & (time <= stop)
    moment, residual = time[inside], misfit(time[inside], np.asarray(values)[inside], sine, frequency)
    if len(moment) < 2:
        raise WaveformError("no samples in the fitted periods")
    last = np.searchsorted(moment, moment + span, side="right")
    step = 0.0
    for first, after in zip(range(len(moment)), last):
        piece = residual[first:after]
        step = max(step, float(piece.max() - piece.min()))
    return step


def wrap_deg(angle):
    """Angle folded into (-180, 180]."""
    folded = math.fmod(angle, 360.0)
    if folded <= -180.0:
        folded += 360.0
    elif folded > 180.0:
        folded -= 360.0
    return folded


def thd_pct(time, values, frequency, periods, harmonics=9, end=None):
    """Total harmonic distortion from a fit of the first nine harmonics."""
    _, amplitudes, _, _ = fit_harmonics(time, values, frequency, periods, harmonics, end)
    if amplitudes[0] <= 0:
        raise WaveformError("no fundamental")
    return 100 * float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def worst_rejection_db(*cases_db):
    """The worse (smaller) of several supply-rejection figures."""
    if not cases_db:
        raise ValueError("no supply-rejection case")
    return min(cases_db)


def settle_time(time, values, start, band, final_span, end=None):
    """Time from start until values stay within band of their mean over the final_span before end.

    end defaults to the record's end. Returns (settle time, settled level).
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    check_time(time)
    end = time[-1] if end is None else end
    if end > time[-1] + 1e-15:
        raise WaveformError("record ends before the settling window")
    tail = (time >= end - final_span) & (time <= end)
    if end - final_span <= start or tail.sum() < 2:
        raise WaveformError("record too short to find the settled level")
    final = float(np.mean(values[tail]))
    slope = np.polyfit(time[tail], values[tail], 1)[0]
    if abs(slope) * final_span > band / 4:  # a level still drifting a quarter band is not settled
        raise WaveformError("output still moving at the end of the record")
    outside = np.nonzero((time >= start) & (time <= end) & (np.abs(values - final) > band))[0]
    if len(outside) == 0:
        return 0.0, final
    last = time[outside[-1]]
    if last >= end - final_span:
        raise WaveformError("output still moving at the end of the record")
    return float(last - start), final
