import math

import numpy as np
import pytest

FREQUENCY = 159e3


def sine_table(path, periods=4.0, lag_deg=90.0, gain=10.0, third=0.0, third_phase_deg=0.0,
               points=4000, dc=0.9):
    """Write a wrdata table of vin and a delayed, amplified vout; return its path."""
    time = np.linspace(0, periods / FREQUENCY, points)
    angle = 2 * math.pi * FREQUENCY * time
    vin = dc + 0.02 * np.sin(angle)
    output_angle = angle - math.radians(lag_deg)
    vout = dc + 0.02 * gain * (np.sin(output_angle)
                               + third * np.sin(3 * output_angle + math.radians(third_phase_deg)))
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
