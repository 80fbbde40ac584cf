import os

import pytest

from ocaqps import trim
from ocaqps.waveform import WaveformError

from conftest import sine_table


@pytest.mark.parametrize("crossing", [0, 1, 15, 16, 17, 30, 31, 32])
def test_search_lands_below_the_crossing(crossing):
    # Codes below the crossing read short of 90 degrees.
    code = trim.search(lambda trial: trial < crossing)
    assert code == max(crossing - 1, 0)


def test_search_tries_each_bit_once():
    tried = []
    trim.search(lambda trial: tried.append(trial) or trial < 20)
    assert tried == [16, 24, 20, 18, 19]


def test_trim_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main([]) != 0
    assert "signoff" in capsys.readouterr().err


def fake_fit_run(sine_table, periods):
    """A stand-in for ngspice that writes the fit table with the given number of periods."""
    def run(directory, name, text):
        sine_table(os.path.join(directory, name + ".txt"), periods=periods, points=6000, lag_deg=87.0)
        return ""
    return run


def test_fit_reads_a_complete_table(monkeypatch, tmp_path):
    monkeypatch.setattr(trim, "run_deck", fake_fit_run(sine_table, 6))
    lag, gain = trim.fit(str(tmp_path), "header", "netlist", "root", 12, 6, 2)
    assert lag == pytest.approx(87.0, abs=0.01)
    assert gain == pytest.approx(20.0, abs=0.01)


def test_fit_fails_on_a_table_cut_short(monkeypatch, tmp_path):
    monkeypatch.setattr(trim, "run_deck", fake_fit_run(sine_table, 3))
    with pytest.raises(WaveformError, match="record ends"):
        trim.fit(str(tmp_path), "header", "netlist", "root", 12, 6, 2)
