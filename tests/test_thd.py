import pytest

from conftest import FREQUENCY, measured

PERIOD = 1 / FREQUENCY
STOP_PERIODS = 16
POINTS = STOP_PERIODS * 1300  # about 5 ns a step


def kick(height, width=30e-9, at_deg=0.0):
    """height volts for width seconds at the same phase of every period."""
    def added(time):
        phase = (time - at_deg / 360 * PERIOD) % PERIOD
        return height * (phase < width)
    return added


def run(make_table, capsys, periods=STOP_PERIODS, **options):
    path = make_table(periods=periods, points=POINTS, **options)
    directory = path.rsplit("/", 1)[0]
    return measured(capsys, ["thd", "--dir", directory, "--stop-periods", str(STOP_PERIODS)])


def test_clean_sine_has_no_step(make_table, capsys):
    status, found = run(make_table, capsys)
    assert status == 0
    assert float(found["vout_step_mv"]) < 0.1
    assert float(found["vout_peak_mv"]) == pytest.approx(200, abs=0.1)


def test_single_switch_kick_reads_at_full_height(make_table, capsys):
    status, found = run(make_table, capsys, extra=kick(0.053))
    assert status == 0
    assert float(found["vout_step_mv"]) == pytest.approx(53, abs=3)


def test_kick_just_over_the_limit_fails_the_row(make_table, capsys):
    status, found = run(make_table, capsys, extra=kick(0.0025, width=100e-9, at_deg=270))
    assert status == 0
    assert float(found["vout_step_mv"]) > 2


def test_third_harmonic_is_not_a_step(make_table, capsys):
    # 1 % third harmonic, the whole THD limit, moves the residual by little within 50 ns
    status, found = run(make_table, capsys, third=0.01)
    assert status == 0
    assert float(found["thd_pct"]) == pytest.approx(1, abs=0.01)
    assert float(found["vout_step_mv"]) < 0.5


def test_dead_output_gives_no_step(make_table, capsys):
    status, found = run(make_table, capsys, gain=0.01)
    assert status != 0 and "vout_step_mv" not in found


def test_truncated_record_gives_no_step(make_table, capsys):
    status, found = run(make_table, capsys, periods=STOP_PERIODS - 0.5)
    assert status != 0
    assert "vout_step_mv" not in found
