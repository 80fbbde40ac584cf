import numpy as np
import pytest

from ocaqps import xloop
from ocaqps.waveform import WaveformError

FREQ = np.logspace(3, 9, 241)  # ac dec 40 1k 1g


def poles(dc_gain, *pole_hz):
    s = 2j * np.pi * FREQ
    gain = np.full_like(s, dc_gain)
    for pole in pole_hz:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def healthy():
    return {"t1": poles(70, 30e3, 6e6), "t2": poles(300, 20e3, 15e6), "gz": poles(0.9, 8e6),
            "tb": poles(70, 150e3, 40e6)}


def write_table(path, gains, freq=FREQ):
    names = [f"{loop}_{part}" for loop in ("t1", "t2", "gz", "tb") for part in ("re", "im")]
    with open(path, "w") as handle:
        handle.write(" frequency " + " ".join(names) + "\n")
        for index, frequency in enumerate(freq):
            values = [frequency]
            for loop in ("t1", "t2", "gz", "tb"):
                values += [gains[loop][index].real, gains[loop][index].imag]
            handle.write(" " + " ".join(f"{value:.8e}" for value in values) + "\n")
    return str(path)


def run(path, capsys):
    status = xloop.main(["--table", path])
    printed = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in printed.splitlines())


def test_known_margins(tmp_path, capsys):
    status, found = run(write_table(tmp_path / "xloop.txt", healthy()), capsys)
    assert status == 0
    for label in ("1", "2", "_buf"):
        unity = 1e6 * float(found[f"wu{label}_mhz"])
        second = {"1": 6e6, "2": 15e6, "_buf": 40e6}[label]
        expected = 180 - 90 - np.degrees(np.arctan(unity / second))
        assert float(found[f"pm{label}_deg"]) == pytest.approx(expected, abs=1.5)
    assert float(found["wu1_mhz"]) == pytest.approx(70 * 30e3 / 1e6, rel=0.1)
    assert float(found["zloop_margin_db"]) == pytest.approx(-20 * np.log10(0.9), abs=0.01)
    assert float(found["peaking1_db"]) < 1
    assert float(found["peaking_zloop_db"]) < 0.1


def test_loop_past_minus_180_reads_negative(tmp_path, capsys):
    gains = healthy()
    gains["t2"] = poles(300, 20e3, 1e6, 2e6)
    status, found = run(write_table(tmp_path / "xloop.txt", gains), capsys)
    assert status == 0
    assert float(found["pm2_deg"]) < 0
    assert float(found["peaking2_db"]) > 6


def test_regenerative_loop_near_unity_peaks(tmp_path, capsys):
    # A doublet lifts |g| from 0.9 to 0.97 above 100 kHz with little phase until 100 MHz
    s = 2j * np.pi * FREQ
    gains = healthy()
    gains["gz"] = 0.9 * (1 + s / (2 * np.pi * 100e3)) / (1 + s / (2 * np.pi * 108e3)) \
        / (1 + s / (2 * np.pi * 100e6))
    status, found = run(write_table(tmp_path / "xloop.txt", gains), capsys)
    assert status == 0
    assert 0 < float(found["zloop_margin_db"]) < 0.5
    assert float(found["peaking_zloop_db"]) > 6


def test_missing_table_fails(tmp_path, capsys):
    status, found = run(str(tmp_path / "absent.txt"), capsys)
    assert status != 0 and not found


def test_garbled_table_fails(tmp_path, capsys):
    path = write_table(tmp_path / "xloop.txt", healthy())
    lines = open(path).read().splitlines()
    lines[50] = lines[50].replace("e", "x", 3)
    open(path, "w").write("\n".join(lines) + "\n")
    status, found = run(path, capsys)
    assert status != 0 and not found


def test_truncated_sweep_fails(tmp_path, capsys):
    status, found = run(write_table(tmp_path / "xloop.txt",
                                    {name: gain[:200] for name, gain in healthy().items()},
                                    FREQ[:200]), capsys)
    assert status != 0 and not found


def test_missing_loop_fails(tmp_path, capsys):
    path = write_table(tmp_path / "xloop.txt", healthy())
    lines = [line.split() for line in open(path).read().splitlines()]
    open(path, "w").write("\n".join(" " + " ".join(line[:-2]) for line in lines) + "\n")
    status, found = run(path, capsys)
    assert status != 0 and not found


def test_dead_regenerative_loop_fails(tmp_path, capsys):
    gains = healthy()
    gains["gz"] = poles(1e-3, 8e6)
    status, found = run(write_table(tmp_path / "xloop.txt", gains), capsys)
    assert status != 0 and not found


def test_wrong_sign_fails(tmp_path, capsys):
    gains = healthy()
    gains["t1"] = -gains["t1"]
    status, found = run(write_table(tmp_path / "xloop.txt", gains), capsys)
    assert status != 0 and not found
