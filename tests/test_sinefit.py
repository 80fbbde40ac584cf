import math

import numpy as np
import pytest

from ocaqps import measure, sinefit
from ocaqps.waveform import WaveformError, read_table

from conftest import FREQUENCY


def lag_of(path, periods=2):
    table = read_table(path)
    lag, _, _ = measure.fit_pair(table["time"], table["v(vin)"], table["v(vout)"] - table["v(vcm)"],
                                 periods)
    return lag


@pytest.mark.parametrize("lag", [45.0, 90.0, 135.0])
def test_known_lag(make_table, lag):
    assert lag_of(make_table(lag_deg=lag)) == pytest.approx(lag, abs=0.01)


def test_sign_slip_is_caught(make_table):
    table = read_table(make_table(lag_deg=90.0, gain=0.9))
    swapped, _, _ = measure.fit_pair(table["time"], table["v(vout)"], table["v(vin)"], 2)
    assert swapped == pytest.approx(-90.0, abs=0.01)


def test_quadrant_slip_is_caught(make_table):
    table = read_table(make_table(lag_deg=90.0))
    quarter = 0.25 / FREQUENCY
    late = np.interp(table["time"] - quarter, table["time"], table["v(vout)"])
    keep = table["time"] > quarter
    lag, _, _ = measure.fit_pair(table["time"][keep], table["v(vin)"][keep], late[keep], 2)
    assert lag == pytest.approx(180.0, abs=0.05) or lag == pytest.approx(-180.0, abs=0.05)


def test_gain_twice_the_nominal(make_table):
    table = read_table(make_table(gain=20.0))
    _, gain, _ = measure.fit_pair(table["time"], table["v(vin)"], table["v(vout)"], 2)
    assert gain == pytest.approx(20 * math.log10(20.0), abs=0.001)


def test_amplitude_and_dc(make_table):
    table = read_table(make_table(gain=10.0, dc=0.81))
    sine = sinefit.fit_sine(table["time"], table["v(vout)"], FREQUENCY, 2)
    assert sine.amplitude == pytest.approx(0.2, rel=1e-4)
    assert sine.dc == pytest.approx(0.81, abs=1e-5)


@pytest.mark.parametrize("phase", [0.0, 90.0])
def test_known_third_harmonic(make_table, phase):
    table = read_table(make_table(third=0.03, third_phase_deg=phase))
    thd = sinefit.thd_pct(table["time"], table["v(vout)"], FREQUENCY, 2)
    assert thd == pytest.approx(3.0, abs=0.01)


def test_harmonics_add_as_root_sum_square(make_table):
    # 3 % third and 4 % fifth harmonic make 5 %, where a plain sum would read 7 %
    def fifth(time):
        return 0.2 * 0.04 * np.sin(5 * (2 * math.pi * FREQUENCY * time - math.radians(90.0)) + 0.4)
    table = read_table(make_table(third=0.03, extra=fifth))
    assert sinefit.thd_pct(table["time"], table["v(vout)"], FREQUENCY, 2) == pytest.approx(5.0, abs=0.01)


def test_pure_sine_has_no_distortion(make_table):
    table = read_table(make_table())
    assert sinefit.thd_pct(table["time"], table["v(vout)"], FREQUENCY, 2) < 0.01


def test_third_harmonic_leaves_the_fundamental_phase(make_table):
    assert lag_of(make_table(lag_deg=90.0, third=0.05, third_phase_deg=90.0)) == pytest.approx(
        90.0, abs=0.01)


@pytest.mark.parametrize("cases", [(31.0, 42.0), (42.0, 31.0)])
def test_worse_rejection_either_order(cases):
    assert sinefit.worst_rejection_db(*cases) == 31.0


def test_no_rejection_case_fails():
    with pytest.raises(ValueError):
        sinefit.worst_rejection_db()


def test_too_few_periods_fail(make_table):
    with pytest.raises(WaveformError, match="whole periods"):
        lag_of(make_table(periods=1.5), periods=2)


def test_fractional_periods_fail(make_table):
    with pytest.raises(WaveformError):
        lag_of(make_table(), periods=1.5)


def test_settle_time_of_known_exponential():
    time = np.linspace(0, 60e-6, 6001)
    values = 0.5 * np.exp(-np.clip(time - 10e-6, 0, None) / 2e-6)
    settle, final = sinefit.settle_time(time, values, 10e-6, 0.01, 5e-6)
    assert settle == pytest.approx(2e-6 * math.log(50), abs=0.02e-6)
    assert final == pytest.approx(0.0, abs=1e-6)


def test_settle_time_still_moving_fails():
    time = np.linspace(0, 60e-6, 6001)
    values = time * 1e3
    with pytest.raises(WaveformError, match="still moving"):
        sinefit.settle_time(time, values, 10e-6, 0.01, 5e-6)
