import math

import numpy as np
import pytest

from ocaqps import measure

FREQUENCY = 159e3


def sine_table(path, periods=4.0, lag_deg=90.0, gain=10.0, third=0.0, third_phase_deg=0.0,
               points=4000, dc=0.9, late_lag_deg=None, late_period=None, extra=None, lags=()):
    """Write a wrdata table of vin and a delayed, amplified vout; return its path.

    From late_period on, the lag is late_lag_deg, and from each (period, lag) of lags on, that lag.
    extra(time) is added to vout.
    """
    time = np.linspace(0, periods / FREQUENCY, points)
    angle = 2 * math.pi * FREQUENCY * time
    vin = dc + 0.02 * np.sin(angle)
    lag = np.full_like(time, math.radians(lag_deg))
    if late_period is not None:
        lag[time >= late_period / FREQUENCY] = math.radians(late_lag_deg)
    for start, value in lags:
        lag[time >= start / FREQUENCY] = math.radians(value)
    output_angle = angle - lag
    vout = dc + 0.02 * gain * (np.sin(output_angle)
                               + third * np.sin(3 * output_angle + math.radians(third_phase_deg)))
    if extra is not None:
        vout = vout + extra(time)
    vcm = np.full_like(time, dc)
    with open(path, "w") as handle:
        handle.write(" time v(vin) v(vout) v(vcm)\n")
        for row in zip(time, vin, vout, vcm):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


@pytest.fixture
def make_table(tmp_path):
    def make(name="wave.txt", **options):
        return sine_table(tmp_path / name, **options)
    return make


def measured(capsys, options):
    """Run the measurement command; return its exit status and the figures it printed."""
    status = measure.main(options)
    printed = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
