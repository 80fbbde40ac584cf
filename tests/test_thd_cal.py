import math

import numpy as np
import pytest

from conftest import FREQUENCY, measured

PERIOD = 1 / FREQUENCY
VDD = 1.62
START_PERIODS = 24
REST_FROM = 25
STOP_PERIODS = 31


def rest_record(path, second=0.0, second_phase_deg=0.0, third=0.0, peak=0.2, code=11,
                stop_periods=STOP_PERIODS, done_from=23.0, error_from=None, track_at=None,
                strobe_at=None, step=5e-9):
    """A thd_cal record from period 24: vout at peak volts lagging a 20 mV vin by 90 degrees with
    the given second and third harmonics, cal_done high from done_from, cal_err high from
    error_from, and one 30 ns track or strobe pulse at the periods track_at and strobe_at."""
    time = np.linspace(START_PERIODS * PERIOD, stop_periods * PERIOD,
                       int(round((stop_periods - START_PERIODS) * PERIOD / step)) + 1)
    angle = 2 * math.pi * FREQUENCY * time
    vin = 0.81 + 0.02 * np.sin(angle)
    output = angle - math.pi / 2
    vout = 0.81 + peak * (np.sin(output) + second * np.sin(2 * output + math.radians(second_phase_deg))
                         + third * np.sin(3 * output))

    def pulse(at):
        if at is None:
            return 0 * time
        return np.where((time >= at * PERIOD) & (time < at * PERIOD + 30e-9), VDD, 0.0)

    done = np.where(time >= done_from * PERIOD, VDD, 0.0)
    error = np.where(time >= error_from * PERIOD, VDD, 0.0) if error_from is not None else 0 * time
    columns = [time, vin, vout, np.full_like(time, 0.81), done, error, pulse(track_at), pulse(strobe_at)]
    columns += [np.full_like(time, VDD if code >> bit & 1 else 0.0) for bit in range(5)]
    names = "time v(vin) v(vout) v(vcm) v(cal_done) v(cal_err) v(xdut.trk) v(xdut.strobe) " + " ".join(
        f"v(code_out{bit})" for bit in range(5))
    with open(path, "w") as handle:
        handle.write(" " + names + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def run(directory, capsys, rest_from=REST_FROM):
    options = ["thd_cal", "--dir", str(directory), "--stop-periods", str(STOP_PERIODS),
               "--vdd", str(VDD)]
    if rest_from is not None:
        options += ["--rest-from-period", str(rest_from)]
    return measured(capsys, options)


def test_second_harmonic_reads_at_its_size(tmp_path, capsys):
    rest_record(tmp_path / "wave.txt", second=0.012, second_phase_deg=40)
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert float(found["thd_pct"]) == pytest.approx(1.2, abs=0.01)
    assert float(found["vout_peak_mv"]) == pytest.approx(200, abs=0.1)
    assert int(found["code"]) == 11


def test_second_and_third_add_as_powers(tmp_path, capsys):
    rest_record(tmp_path / "wave.txt", second=0.006, third=0.008, code=22)
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert float(found["thd_pct"]) == pytest.approx(1.0, abs=0.01)
    assert int(found["code"]) == 22


# Records that must give no figure: (the record's options, the rest window's start)
NO_FIGURE = {
    "track pulse in the rest window": ({"track_at": 29.75}, REST_FROM),
    "strobe pulse in the rest window": ({"strobe_at": 25.5}, REST_FROM),
    "calibration not done": ({"done_from": 26}, REST_FROM),
    "calibration error": ({"error_from": 30}, REST_FROM),
    "record starting inside the rest window": ({}, 23.5),
    "no rest window given": ({}, None),
    "truncated record": ({"stop_periods": STOP_PERIODS - 0.5}, REST_FROM),
    "dead output": ({"peak": 0.002}, REST_FROM),
}


@pytest.mark.parametrize("case", NO_FIGURE)
def test_record_gives_no_figure(tmp_path, capsys, case):
    options, rest_from = NO_FIGURE[case]
    rest_record(tmp_path / "wave.txt", **options)
    status, found = run(tmp_path, capsys, rest_from=rest_from)
    assert status != 0 and "thd_pct" not in found


def test_strobe_before_the_rest_window_is_allowed(tmp_path, capsys):
    rest_record(tmp_path / "wave.txt", strobe_at=24.5)
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert float(found["thd_pct"]) < 0.01
