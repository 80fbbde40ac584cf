import math

import numpy as np
import pytest

from ocaqps import servo
from ocaqps.waveform import WaveformError

F = servo.EXCITATION_HZ
PERIOD = 1 / F


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def arguments(directory, **extra):
    values = dict(dir=str(directory), stop_periods=16, step_periods=3, fit_periods=6, stop_us=70,
                  vdd=1.8)
    values.update(extra)
    return type("Arguments", (), values)


def step_record(tmp_path, fast_tau, slow_unity, step=0.03):
    time = np.arange(0, 16 * PERIOD + 1e-12, 10e-9)
    time[-1] = 16 * PERIOD
    sine = 0.2 * np.sin(2 * np.pi * F * time)
    after = np.clip(time - 3 * PERIOD, 0, None)
    moved = (time >= 3 * PERIOD) * step
    columns = {"time": time}
    for speed, rate in (("fast", 1 / fast_tau), ("slow", 2 * np.pi * slow_unity)):
        columns[f"v(vout_{speed})"] = 0.9 + sine + moved * np.exp(-rate * after)
        columns[f"v(vcm_{speed})"] = np.full_like(time, 0.9)
        columns[f"v(vout_{speed}_ref)"] = 0.9 + sine
        columns[f"v(vcm_{speed}_ref)"] = np.full_like(time, 0.9)
    write_table(tmp_path / "wave.txt", columns)


def test_step_reads_known_decays(tmp_path):
    step_record(tmp_path, 10e-6, 500)
    figures = servo.step(arguments(tmp_path))
    # period means of an exponential sit a little off its value at the period centre
    assert figures["fast_tau_us"] == pytest.approx(10, rel=0.1)
    assert figures["slow_unity_hz"] == pytest.approx(500, rel=0.05)


def test_step_that_never_decays_fails(tmp_path):
    step_record(tmp_path, 1, 500)
    with pytest.raises(WaveformError, match="fast loop left"):
        servo.step(arguments(tmp_path))


def test_dead_output_fails(tmp_path):
    time = np.linspace(0, 16 * PERIOD, 4000)
    columns = {"time": time}
    for name in ("fast", "slow", "fast_ref", "slow_ref"):
        columns[f"v(vout_{name})"] = np.full_like(time, 0.9)
        columns[f"v(vcm_{name})"] = np.full_like(time, 0.9)
    write_table(tmp_path / "wave.txt", columns)
    with pytest.raises(WaveformError, match="dead"):
        servo.step(arguments(tmp_path))


def test_loop_margin_from_integrator(tmp_path):
    freq = np.logspace(1, 8, 141)
    s = 2j * np.pi * freq
    # leaky integrator crossing near 16 kHz with a pole at 40 kHz
    gain = 100 / (1 + s / (2 * np.pi * 160)) / (1 + s / (2 * np.pi * 40e3))
    slow = 200 / (1 + s / (2 * np.pi * 3.5)) / (1 + s / (2 * np.pi * 40e3))
    columns = {"frequency": freq, "slow_re": slow.real, "slow_im": slow.imag,
               "fast_re": gain.real, "fast_im": gain.imag}
    write_table(tmp_path / "servo_loop.txt", columns)
    figures = servo.loop(arguments(tmp_path))
    unity = figures["unity_fast_hz"]
    assert unity == pytest.approx(14.9e3, rel=0.05)
    assert figures["pm_fast_deg"] == pytest.approx(90 - math.degrees(math.atan(unity / 40e3)), abs=1.5)
    assert figures["unity_slow_hz"] == pytest.approx(700, rel=0.05)
    assert figures["pm_slow_deg"] == pytest.approx(89, abs=1.5)


def frame_record(tmp_path, fast_end, frame_start, levels):
    """A check-frame record: a 200 mV sine on DC levels that change at whole periods from
    frame_start - PERIOD, one level a period; servo_fast and the bank's top bit fall where given."""
    time = np.linspace(0, 70e-6, 7001)
    shift = np.clip(np.floor((time - frame_start) / PERIOD).astype(int) + 1, 0, len(levels) - 1)
    columns = {"time": time, "v(vout)": 0.9 + np.asarray(levels)[shift] + 0.2 * np.sin(2 * np.pi * F * time),
               "v(vcm)": np.full_like(time, 0.9),
               "v(xdut.servo_fast)": np.where(time < fast_end, 1.8, 0.0),
               "v(xdut.c4)": np.where(time < frame_start, 1.8, 0.0)}
    write_table(tmp_path / "wave.txt", columns)


def test_check_frame_reads_the_frame_after_the_bank_edge(tmp_path):
    frame_start = 8 * PERIOD + 2e-6
    frame_record(tmp_path, frame_start - PERIOD, frame_start, [0.004, -0.020, -0.012, 0.030])
    figures = servo.check_frame(arguments(tmp_path))
    assert figures["frame_start_us"] == pytest.approx(1e6 * frame_start, abs=0.02)
    assert figures["settle_last_mv"] == pytest.approx(4, abs=0.1)
    assert figures["frame_offset_mv"] == pytest.approx(20, abs=0.1)
    assert figures["frame_drift_mv"] == pytest.approx(8, abs=0.2)


def test_check_frame_needs_the_fast_speed_off_a_period_before(tmp_path):
    frame_start = 8 * PERIOD + 2e-6
    frame_record(tmp_path, frame_start, frame_start, [0.0, -0.020, -0.012, 0.0])
    with pytest.raises(WaveformError, match="not a period before"):
        servo.check_frame(arguments(tmp_path))


def test_check_frame_needs_one_fall(tmp_path):
    frame_start = 8 * PERIOD + 2e-6
    frame_record(tmp_path, 1.0, frame_start, [0.0, 0.0, 0.0, 0.0])
    with pytest.raises(WaveformError, match="fell 0 times"):
        servo.check_frame(arguments(tmp_path))


def test_check_frame_needs_a_bank_edge(tmp_path):
    frame_start = 8 * PERIOD + 2e-6
    frame_record(tmp_path, frame_start - PERIOD, 1.0, [0.0, 0.0, 0.0, 0.0])
    with pytest.raises(WaveformError, match="top bit never fell"):
        servo.check_frame(arguments(tmp_path))
