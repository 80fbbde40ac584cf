import math
import os

import numpy as np
import pytest

from ocaqps import measure
from ocaqps.waveform import WaveformError, read_table

from conftest import FREQUENCY

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_garbled_table_fails():
    with pytest.raises(WaveformError, match="not a number"):
        read_table(os.path.join(CASES, "garbled_wave.txt"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_table(str(tmp_path / "absent.txt"))


def test_cut_row_fails(make_table):
    path = make_table()
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text[: len(text) // 2].rsplit(" ", 1)[0])
    with pytest.raises(WaveformError, match="fields"):
        read_table(path)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text(" time v(vin)\n")
    with pytest.raises(WaveformError, match="no data rows"):
        read_table(str(path))


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "backwards.txt"
    rows = "".join(f" {1e-6 * (20 - index)} 0.9\n" for index in range(20))
    path.write_text(" time v(vout)\n" + rows)
    with pytest.raises(WaveformError, match="time does not increase"):
        read_table(str(path))


def test_gain_bench_figures(make_table, capsys):
    directory = os.path.dirname(make_table(lag_deg=88.0, gain=10.0))
    assert measure.main(["gain", "--dir", directory]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lag_deg"]) == pytest.approx(88.0, abs=0.01)
    assert float(printed["gain_db"]) == pytest.approx(20.0, abs=0.01)


def test_sweep_bench_figures(make_table, capsys):
    directory = os.path.dirname(make_table(periods=11, lag_deg=80.0, late_lag_deg=101.0,
                                           late_period=6.5, points=24000))
    assert measure.main(["sweep", "--dir", directory]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lag_code0_deg"]) == pytest.approx(80.0, abs=0.01)
    assert float(printed["lag_code31_deg"]) == pytest.approx(101.0, abs=0.01)


def ripple_response(fixed_peak, derived_peak, phase_deg=30.0):
    """Output ripple whose sign follows the psrr bench's segments (+, -, -, +)."""
    def extra(time):
        segment = np.floor(time * FREQUENCY / 4).clip(0, 3).astype(int)
        peak = np.where(segment < 2, fixed_peak, derived_peak)
        sign = np.array([1, -1, -1, 1])[segment]
        return sign * peak * np.sin(2 * math.pi * FREQUENCY * time + math.radians(phase_deg))
    return extra


@pytest.mark.parametrize("fixed_peak, derived_peak", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_psrr_bench_takes_the_worse_case(make_table, capsys, fixed_peak, derived_peak):
    directory = os.path.dirname(make_table(
        periods=16, points=64000, extra=ripple_response(fixed_peak, derived_peak)))
    assert measure.main(["psrr", "--dir", directory, "--ripple", "0.01"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["psrr_fixed_db"]) == pytest.approx(20 * math.log10(0.01 / fixed_peak), abs=0.01)
    assert float(printed["psrr_derived_db"]) == pytest.approx(20 * math.log10(0.01 / derived_peak), abs=0.01)
    assert float(printed["psrr_db"]) == pytest.approx(
        20 * math.log10(0.01 / max(fixed_peak, derived_peak)), abs=0.01)


def test_psrr_without_ripple_fails(make_table, capsys):
    directory = os.path.dirname(make_table(periods=16, points=64000))
    assert measure.main(["psrr", "--dir", directory]) != 0
    assert capsys.readouterr().out == ""


def test_truncated_record_exits_nonzero(make_table, capsys):
    directory = os.path.dirname(make_table(periods=1.5))
    assert measure.main(["gain", "--dir", directory]) != 0
    assert capsys.readouterr().out == ""


def test_garbled_record_exits_nonzero(tmp_path, capsys):
    (tmp_path / "wave.txt").write_text(open(os.path.join(CASES, "garbled_wave.txt")).read())
    assert measure.main(["thd", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_missing_record_exits_nonzero(tmp_path, capsys):
    assert measure.main(["gain", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""
