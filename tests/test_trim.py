import pytest

from ocaqps import trim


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
