import math
import os

import numpy as np
import pytest

from ocaqps import measure
from ocaqps.waveform import WaveformError, read_table

from conftest import FREQUENCY

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 1 / FREQUENCY


def figures_of(printed):
    return dict(line.split(" = ") for line in printed.splitlines() if " = " in line)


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
    with pytest.raises(WaveformError, match="fields|cut"):
        read_table(path)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text(" time v(vin)\n")
    with pytest.raises(WaveformError, match="no data rows"):
        read_table(str(path))


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "backwards.txt"
    rows = "".join(f" {1e-6 * (20 - index):.10e} {0.9:.10e}\n" for index in range(20))
    path.write_text(" time v(vout)\n" + rows)
    with pytest.raises(WaveformError, match="time does not increase"):
        read_table(str(path))


def test_gain_bench_figures(make_table, capsys):
    directory = os.path.dirname(make_table(lag_deg=88.0, gain=10.0))
    assert measure.main(["gain", "--dir", directory, "--stop-periods", "4"]) == 0
    printed = figures_of(capsys.readouterr().out)
    assert float(printed["lag_deg"]) == pytest.approx(88.0, abs=0.01)
    assert float(printed["gain_db"]) == pytest.approx(20.0, abs=0.01)
    assert float(printed["offset_mv"]) == pytest.approx(0.0, abs=0.01)


def test_sweep_bench_figures(make_table, capsys):
    directory = os.path.dirname(make_table(periods=16, lag_deg=80.0, late_lag_deg=101.0,
                                           late_period=11.5, points=32000))
    assert measure.main(["sweep", "--dir", directory, "--stop-periods", "16"]) == 0
    printed = figures_of(capsys.readouterr().out)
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
    assert measure.main(["psrr", "--dir", directory, "--ripple", "0.01", "--stop-periods", "16"]) == 0
    output = capsys.readouterr().out
    assert "vout against vcm" in output
    printed = figures_of(output)
    assert float(printed["psrr_fixed_db"]) == pytest.approx(20 * math.log10(0.01 / fixed_peak), abs=0.01)
    assert float(printed["psrr_derived_db"]) == pytest.approx(20 * math.log10(0.01 / derived_peak), abs=0.01)
    assert float(printed["psrr_db"]) == pytest.approx(
        20 * math.log10(0.01 / max(fixed_peak, derived_peak)), abs=0.01)
    assert float(printed["psrr_gnd_db"]) == pytest.approx(float(printed["psrr_db"]), abs=0.01)


def test_psrr_without_ripple_fails(make_table, capsys):
    directory = os.path.dirname(make_table(periods=16, points=64000))
    assert measure.main(["psrr", "--dir", directory, "--stop-periods", "16"]) != 0
    assert capsys.readouterr().out == ""


def test_truncated_record_exits_nonzero(make_table, capsys):
    directory = os.path.dirname(make_table(periods=1.5))
    assert measure.main(["gain", "--dir", directory, "--stop-periods", "1.5"]) != 0
    assert capsys.readouterr().out == ""


def test_garbled_record_exits_nonzero(tmp_path, capsys):
    (tmp_path / "wave.txt").write_text(open(os.path.join(CASES, "garbled_wave.txt")).read())
    assert measure.main(["thd", "--dir", str(tmp_path), "--stop-periods", "6"]) != 0
    assert capsys.readouterr().out == ""


def test_missing_record_exits_nonzero(tmp_path, capsys):
    assert measure.main(["gain", "--dir", str(tmp_path), "--stop-periods", "6"]) != 0
    assert capsys.readouterr().out == ""


def test_psrr_ground_reference_sees_vcm_ripple(make_table, capsys):
    # vcm carrying the ripple at half its size, as the derived case does, reaches vout against ground only
    directory = os.path.dirname(make_table(periods=16, points=64000, extra=ripple_response(1e-4, 1e-4)))
    path = os.path.join(directory, "wave.txt")
    table = read_table(path)
    half = ripple_response(5e-3, 5e-3, phase_deg=0.0)(table["time"])
    with open(path, "w") as handle:
        handle.write(" time v(vin) v(vout) v(vcm)\n")
        for row in zip(table["time"], table["v(vin)"], table["v(vout)"] + half, table["v(vcm)"] + half):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")
    assert measure.main(["psrr", "--dir", directory, "--stop-periods", "16"]) == 0
    printed = figures_of(capsys.readouterr().out)
    assert float(printed["psrr_db"]) == pytest.approx(40.0, abs=0.01)
    assert float(printed["psrr_gnd_db"]) < 10.0


# TRUNCATED AND CUT RECORDS

def six_periods(make_table):
    return make_table(periods=6, points=12000, lag_deg=88.0)


def test_record_cut_after_three_of_six_periods_fails(make_table, capsys):
    path = six_periods(make_table)
    table = read_table(path)
    keep = table["time"] <= 3 * PERIOD
    with open(path, "w") as handle:
        handle.write(" time v(vin) v(vout) v(vcm)\n")
        for row in zip(*(table[name][keep] for name in ("time", "v(vin)", "v(vout)", "v(vcm)"))):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")
    for bench in ("gain", "thd"):
        assert measure.main([bench, "--dir", os.path.dirname(path), "--stop-periods", "6"]) != 0
    assert capsys.readouterr().out == ""
    with pytest.raises(WaveformError, match="record ends"):
        measure.lag_and_gain(path, 2, 6 * PERIOD)


def test_full_record_passes_the_stop_check(make_table, capsys):
    path = six_periods(make_table)
    assert measure.main(["gain", "--dir", os.path.dirname(path), "--stop-periods", "6"]) == 0
    assert measure.lag_and_gain(path, 2, 6 * PERIOD)[0] == pytest.approx(88.0, abs=0.01)


@pytest.mark.parametrize("cut", [1, 4, 9, 14])
@pytest.mark.parametrize("line_end", ["", "\n"])
def test_record_cut_in_a_number_fails(make_table, cut, line_end):
    path = six_periods(make_table)
    with open(path) as handle:
        text = handle.read().rstrip("\n")
    with open(path, "w") as handle:
        handle.write(text[:-cut] + line_end)
    with pytest.raises(WaveformError):
        read_table(path, 6 * PERIOD)
    with pytest.raises(WaveformError):
        read_table(path)


def test_field_that_lost_digits_fails(tmp_path):
    path = tmp_path / "short.txt"
    rows = "".join(f" {1e-7 * index:.10e} {0.9:.10e}\n" for index in range(20))
    path.write_text(" time v(vout)\n" + rows + f" {2e-6:.10e} 9.0e-01\n")
    with pytest.raises(WaveformError, match="lost digits"):
        read_table(str(path))


# DEAD OUTPUT

@pytest.mark.parametrize("bench, periods", [("gain", 4), ("thd", 4), ("sweep", 16)])
def test_flat_output_gives_no_figure(make_table, capsys, bench, periods):
    directory = os.path.dirname(make_table(periods=periods, points=24000, gain=0.0))
    assert measure.main([bench, "--dir", directory, "--stop-periods", str(periods)]) != 0
    assert capsys.readouterr().out == ""


def test_flat_output_fails_the_trim_fit(make_table):
    path = make_table(gain=0.0)
    with pytest.raises(WaveformError, match="below a tenth"):
        measure.lag_and_gain(path, 2, 4 * PERIOD)


def test_output_far_below_the_nominal_gain_fails(make_table):
    with pytest.raises(WaveformError, match="below a tenth"):
        measure.lag_and_gain(make_table(gain=0.5), 2, 4 * PERIOD)
    assert measure.lag_and_gain(make_table(name="alive.txt", gain=2.0), 2, 4 * PERIOD)[1] == pytest.approx(
        20 * math.log10(2.0), abs=0.001)


# FIT WINDOW

def test_gain_bench_fits_the_last_two_periods(make_table, capsys):
    # the lag steps one period before the fitted window, so a window one period early reads a mix
    directory = os.path.dirname(make_table(periods=6, points=12000, lag_deg=70.0, lags=[(4, 95.0)]))
    assert measure.main(["gain", "--dir", directory, "--stop-periods", "6"]) == 0
    assert float(figures_of(capsys.readouterr().out)["lag_deg"]) == pytest.approx(95.0, abs=0.01)


def test_sweep_bench_fits_the_periods_before_each_code_change(make_table, capsys):
    directory = os.path.dirname(make_table(periods=16, points=32000, lag_deg=60.0,
                                           lags=[(9, 80.0), (11, 70.0), (14, 101.0)]))
    assert measure.main(["sweep", "--dir", directory, "--stop-periods", "16"]) == 0
    printed = figures_of(capsys.readouterr().out)
    assert float(printed["lag_code0_deg"]) == pytest.approx(80.0, abs=0.01)
    assert float(printed["lag_code31_deg"]) == pytest.approx(101.0, abs=0.01)


def test_fit_spans_exactly_two_periods(make_table, capsys):
    # A subharmonic completes one cycle in two periods and drops out of that fit only. At 5 mV it
    # stays inside the misfit bound and still moves a lag fitted over one or three periods by 0.1 to
    # 0.3 degree.
    def subharmonic(time):
        return 0.005 * np.sin(math.pi * FREQUENCY * time + 0.3)
    directory = os.path.dirname(make_table(periods=6, points=12000, lag_deg=88.0, extra=subharmonic))
    assert measure.main(["gain", "--dir", directory, "--stop-periods", "6"]) == 0
    printed = figures_of(capsys.readouterr().out)
    assert float(printed["lag_deg"]) == pytest.approx(88.0, abs=0.01)
    assert float(printed["gain_db"]) == pytest.approx(20.0, abs=0.01)
    path = os.path.join(directory, "wave.txt")
    assert measure.lag_and_gain(path, 2, 6 * PERIOD)[0] == pytest.approx(88.0, abs=0.01)


# START-UP AND RECOVERY

def write_start(path, time, vout, vcm):
    with open(path, "w") as handle:
        handle.write(" time v(vout) v(vcm)\n")
        for row in zip(time, vout, vcm):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def references(time, vdd=1.8, arrival=12e-6):
    return np.clip((time - arrival) / 2e-6, 0, 1) * vdd / 2


def test_startup_settles_to_vcm(tmp_path, capsys):
    time = np.linspace(0, 30e-6, 6001)
    vcm = references(time)
    vout = vcm + 0.02 + 0.5 * np.exp(-np.clip(time - 14e-6, 0, None) / 1e-6) * (time > 12e-6)
    write_start(tmp_path / "wave.txt", time, vout, vcm)
    assert measure.main(["startup", "--dir", str(tmp_path), "--stop-us", "30", "--vdd", "1.8"]) == 0
    printed = figures_of(capsys.readouterr().out)
    assert float(printed["settle_us"]) == pytest.approx(4 + math.log(50), abs=0.02)
    assert float(printed["vout_settled_mv"]) == pytest.approx(20.0, abs=0.1)


@pytest.mark.parametrize("away", [-0.7, 0.63, -0.16])
def test_startup_away_from_vcm_fails(tmp_path, capsys, away):
    time = np.linspace(0, 30e-6, 6001)
    vcm = references(time)
    write_start(tmp_path / "wave.txt", time, vcm + away * (time > 12e-6), vcm)
    assert measure.main(["startup", "--dir", str(tmp_path), "--stop-us", "30", "--vdd", "1.8"]) != 0
    assert capsys.readouterr().out == ""


def test_startup_without_vcm_fails(tmp_path, capsys):
    time = np.linspace(0, 30e-6, 6001)
    write_start(tmp_path / "wave.txt", time, np.zeros_like(time), np.zeros_like(time))
    assert measure.main(["startup", "--dir", str(tmp_path), "--stop-us", "30", "--vdd", "1.8"]) != 0
    assert capsys.readouterr().out == ""


def recovery_record(path, after_dip):
    time = np.linspace(0, 62.5e-6, 12501)
    vcm = references(time, arrival=20e-6)
    late = 0.3 * np.exp(-np.clip(time - 22e-6, 0, None) / 1e-6) * (time > 20e-6)
    dip = np.where(time >= 47.1e-6, after_dip * (1 - np.exp(-(time - 47.1e-6) / 0.5e-6)), 0.0)
    dip = dip + np.where((time > 42e-6) & (time < 47.1e-6), -0.4, 0.0)
    write_start(path, time, vcm + late + dip, vcm)


def test_recovery_figures(tmp_path, capsys):
    recovery_record(tmp_path / "wave.txt", 0.0)
    assert measure.main(["recovery", "--dir", str(tmp_path), "--stop-us", "62.5", "--vdd", "1.8"]) == 0
    printed = figures_of(capsys.readouterr().out)
    assert float(printed["late_settle_us"]) == pytest.approx(math.log(30), abs=0.02)
    assert float(printed["dip_settle_us"]) == pytest.approx(0.0, abs=0.02)


def test_recovery_latched_after_the_dip_fails(tmp_path, capsys):
    recovery_record(tmp_path / "wave.txt", -0.7)
    assert measure.main(["recovery", "--dir", str(tmp_path), "--stop-us", "62.5", "--vdd", "1.8"]) != 0
    assert capsys.readouterr().out == ""


def test_repeated_time_fails(tmp_path):
    """Two rows with the same time fail, as a time that runs backwards does."""
    path = tmp_path / "wave.txt"
    rows = [" time v(vout)"] + [f" {t:.5e} {0.9:.5e}" for t in np.arange(20) * 1e-7]
    rows.insert(11, rows[10])
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(WaveformError, match="does not increase"):
        read_table(str(path))


def test_every_table_is_written_with_fifteen_digits():
    """Steps a femtosecond apart print alike with wrdata's default nine digits (failure note on
    the trim search's repeated time stamps), so each deck that writes a table sets numdgt first."""
    root = os.path.dirname(os.path.dirname(__file__))
    decks = [os.path.join(root, "benches", name) for name in sorted(os.listdir(os.path.join(root, "benches")))]
    decks.append(os.path.join(root, "ocaqps", "trim.py"))
    writers = 0
    for deck in decks:
        with open(deck) as handle:
            lines = handle.read().splitlines()
        for number, line in enumerate(lines):
            if line.strip().startswith("wrdata"):
                writers += 1
                before = [text.strip() for text in lines[:number]]
                assert "set numdgt=15" in before, f"{deck}: wrdata without numdgt"
    assert writers >= 7
