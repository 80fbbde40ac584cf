import cmath
import math

import pytest

from ocaqps import gain_ac

CODES = gain_ac.CODES


def write_points(folder, lags, gains_db, frequency=159e3, skip=None):
    for code, lag, gain_db in zip(CODES, lags, gains_db):
        if code == skip:
            continue
        response = 10 ** (gain_db / 20) * cmath.exp(-1j * math.radians(lag))
        with open(folder / f"gain_ac_code{code}", "w") as handle:
            handle.write(" frequency h_re h_im\n")
            handle.write(f" {frequency:.15e} {response.real:.15e} {response.imag:.15e}\n")
    return str(folder)


def run(folder, capsys):
    status = gain_ac.main(["--dir", folder])
    captured = capsys.readouterr()
    return status, dict(line.split(" = ") for line in captured.out.splitlines()), captured.err


def test_interpolates_the_gain_at_90_degrees(tmp_path, capsys):
    folder = write_points(tmp_path, (70, 85, 95, 105, 115), (19.0, 19.2, 19.6, 19.8, 20.0))
    status, found, _ = run(folder, capsys)
    assert status == 0
    assert float(found["gain_db"]) == pytest.approx(19.4, abs=1e-4)
    assert float(found["code_at_90"]) == pytest.approx(12, abs=1e-4)
    assert float(found["lag_code16_deg"]) == pytest.approx(95, abs=1e-4)
    assert float(found["gain_code16_db"]) == pytest.approx(19.6, abs=1e-4)


def test_lag_past_180_degrees_is_read_as_a_lag(tmp_path, capsys):
    folder = write_points(tmp_path, (60, 80, 120, 170, 190), (19, 19, 20, 20, 20))
    status, found, _ = run(folder, capsys)
    assert status == 0
    assert float(found["gain_db"]) == pytest.approx(19.25, abs=1e-4)


@pytest.mark.parametrize("lags, gains_db, reason", [
    ((91, 95, 100, 105, 110), (19,) * 5, "lies outside"),
    ((60, 65, 70, 75, 80), (19,) * 5, "lies outside"),
    ((70, 95, 85, 105, 115), (19,) * 5, "does not rise"),
    ((70, 85, 95, 105, 115), (19, 19, -3, 19, 19), "the chain is dead"),
])
def test_gives_no_figure(tmp_path, capsys, lags, gains_db, reason):
    status, found, error = run(write_points(tmp_path, lags, gains_db), capsys)
    assert status == 2 and not found and reason in error


def test_missing_code_gives_no_figure(tmp_path, capsys):
    status, found, error = run(write_points(tmp_path, (70, 85, 95, 105, 115), (19,) * 5, skip=24), capsys)
    assert status == 2 and not found and "cannot read" in error


def test_point_at_another_frequency_gives_no_figure(tmp_path, capsys):
    status, found, error = run(write_points(tmp_path, (70, 85, 95, 105, 115), (19,) * 5, frequency=1e6), capsys)
    assert status == 2 and not found and "the bench reads" in error


def test_cut_row_gives_no_figure(tmp_path, capsys):
    folder = write_points(tmp_path, (70, 85, 95, 105, 115), (19,) * 5)
    path = tmp_path / "gain_ac_code8"
    path.write_text(path.read_text()[:-12])
    status, found, error = run(folder, capsys)
    assert status == 2 and not found
