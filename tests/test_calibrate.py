import math

import numpy as np
import pytest

from ocaqps import sinefit

from conftest import FREQUENCY, measured

PERIOD = 1 / FREQUENCY
VDD = 1.8
RESET_AT = 0.875 * PERIOD
STOP_PERIODS = 28


def calibration_record(path, done_period=24.0, error_period=None, code=12, lag_deg=90.0,
                       stop_periods=STOP_PERIODS, kick=0.0, extra=None, step=5e-9):
    """A calibrate testbench record from period 4: cal_done rising at done_period, cal_err at
    error_period, code_out holding code, and vout lagging vin by lag_deg with a kick of kick volts
    for 30 ns at every 0 degree edge."""
    time = np.linspace(4 * PERIOD, stop_periods * PERIOD, int(round((stop_periods - 4) * PERIOD / step)) + 1)
    angle = 2 * math.pi * FREQUENCY * time
    vin = 0.9 + 0.02 * np.sin(angle)
    vout = 0.9 + 0.2 * np.sin(angle - math.radians(lag_deg))
    vout = vout + kick * ((time % PERIOD) < 30e-9)
    if extra is not None:
        vout = vout + extra(time)
    done = np.where(time >= done_period * PERIOD, VDD, 0.0) if done_period is not None else 0 * time
    error = np.where(time >= error_period * PERIOD, VDD, 0.0) if error_period is not None else 0 * time
    columns = [time, vin, vout, np.full_like(time, 0.9), done, error]
    columns += [np.full_like(time, VDD if code >> bit & 1 else 0.0) for bit in range(5)]
    names = "time v(vin) v(vout) v(vcm) v(cal_done) v(cal_err) " + " ".join(
        f"v(code_out{bit})" for bit in range(5))
    with open(path, "w") as handle:
        handle.write(" " + names + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


def run(directory, capsys, stop_periods=STOP_PERIODS):
    return measured(capsys, ["calibrate", "--dir", str(directory), "--stop-periods", str(stop_periods),
                             "--vdd", str(VDD)])


def test_calibration_gives_lag_done_time_and_code(tmp_path, capsys):
    calibration_record(tmp_path / "wave.txt", lag_deg=89.4, code=13)
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert float(found["lag_deg"]) == pytest.approx(89.4, abs=0.01)
    assert float(found["done_us"]) == pytest.approx(1e6 * (24 * PERIOD - RESET_AT), abs=0.01)
    assert int(found["code"]) == 13
    assert int(found["cal_done"]) == 1 and int(found["cal_err"]) == 0
    assert float(found["vout_step_mv"]) < 0.5


def test_kick_on_vout_reads_as_a_step(tmp_path, capsys):
    calibration_record(tmp_path / "wave.txt", kick=0.053)
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert float(found["vout_step_mv"]) == pytest.approx(53, abs=3)
    assert float(found["lag_deg"]) == pytest.approx(90, abs=0.5)


def test_cal_err_after_cal_done_gives_no_lag(tmp_path, capsys):
    calibration_record(tmp_path / "wave.txt", error_period=25.0)
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert int(found["cal_err"]) == 1
    assert "lag_deg" not in found and "vout_step_mv" not in found


def test_cal_done_never_rising_gives_no_lag_or_time(tmp_path, capsys):
    calibration_record(tmp_path / "wave.txt", done_period=None)
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert int(found["cal_done"]) == 0
    assert "lag_deg" not in found and "done_us" not in found and "vout_step_mv" not in found


def test_truncated_record_fails(tmp_path, capsys):
    calibration_record(tmp_path / "wave.txt", stop_periods=26.5)
    status, found = run(tmp_path, capsys)
    assert status != 0 and not found


def test_cal_done_too_late_for_the_fit_fails(tmp_path, capsys):
    calibration_record(tmp_path / "wave.txt", done_period=26.5)
    status, found = run(tmp_path, capsys)
    assert status != 0


def test_ringing_window_fails(tmp_path, capsys):
    # A 30 mV ring at 1 MHz from cal_done, decaying over 20 us, is still 16 to 8 mV in the fitted periods
    def ring(time):
        since = np.clip(time - 24 * PERIOD, 0, None)
        return 0.03 * np.sin(2 * math.pi * 1e6 * since) * np.exp(-since / 20e-6) * (since > 0)
    calibration_record(tmp_path / "wave.txt", extra=ring)
    status, found = run(tmp_path, capsys)
    assert status != 0 and "lag_deg" not in found


def test_drifting_window_fails(tmp_path, capsys):
    # vout still moving by 40 mV over the two fitted periods
    calibration_record(tmp_path / "wave.txt", extra=lambda time: 0.04 * (time - 26 * PERIOD) / (2 * PERIOD))
    status, found = run(tmp_path, capsys)
    assert status != 0 and "lag_deg" not in found


def test_harmonics_pass_the_misfit_check(tmp_path, capsys):
    # 2 % third harmonic, twice the THD row's limit, is distortion and not a failed window
    def third(time):
        return 0.004 * np.sin(3 * (2 * math.pi * FREQUENCY * time - math.pi / 2))
    calibration_record(tmp_path / "wave.txt", extra=third)
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert float(found["lag_deg"]) == pytest.approx(90, abs=0.01)


def test_largest_step_of_a_clean_sine_is_small():
    time = np.linspace(0, 2 * PERIOD, 4001)
    values = 0.2 * np.sin(2 * math.pi * FREQUENCY * time)
    sine = sinefit.fit_sine(time, values, FREQUENCY, 2)
    assert sinefit.largest_step(time, values, sine, FREQUENCY, 2, 50e-9) < 1e-6
