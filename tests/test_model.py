import math

import pytest

from ocaqps import model, modelbench

OMEGA = 2 * math.pi * model.EXCITATION_HZ
R1, R2, R3 = 100e3, 40e3, 36e3
FIXED, UNIT = 7.5e-12, 0.1935e-12  # the specification's bank


def ideal_chip(z_copy=1.0, offset=0.0, pedestal=0.0, delay=0.0, harmonics=None, fixed=FIXED):
    lines = {line: 1j * OMEGA * UNIT * 2 ** bit for bit, line in enumerate(model.BANK_LINES)}
    lines["ch"] = 1j * OMEGA * UNIT / 2
    return model.Chip(
        integrator=model.Integrator(b13=2, b2=1, a=1, rx=0, x_load=1 / R1, vc_node=1j * OMEGA * fixed),
        gain_stage=model.GainStage(b1=1, b2=1, b3=1, a=z_copy, rx=0, x_load=1 / R2, z_load=1 / R3),
        buffer=1, bank=model.Bank(lines), detector=model.Detector(offset, pedestal, delay),
        harmonics=harmonics or {})


# SIGNAL PATH

@pytest.mark.parametrize("code", [0, 7, 16, 31])
def test_ideal_ddccs_give_the_textbook_all_pass(code):
    chip = ideal_chip()
    capacitance = FIXED + code * UNIT
    assert model.lag_deg(chip, code) == pytest.approx(
        math.degrees(2 * math.atan(OMEGA * R1 * capacitance)), abs=1e-9)
    assert model.gain_db(chip, code) == pytest.approx(20 * math.log10(R2 / (R2 - R3)), abs=1e-9)


def test_half_unit_adds_half_a_step():
    chip = ideal_chip()
    capacitance = FIXED + 9.5 * UNIT
    assert model.lag_deg(chip, 9, half=True) == pytest.approx(
        math.degrees(2 * math.atan(OMEGA * R1 * capacitance)), abs=1e-9)


@pytest.mark.parametrize("error", [2e-3, -2e-3])
def test_z2_copy_error_reaches_the_gain_nine_times(error):
    nominal = 10 ** (model.gain_db(ideal_chip(), 16) / 20)
    moved = 10 ** (model.gain_db(ideal_chip(z_copy=1 + error), 16) / 20)
    assert (moved / nominal - 1) / error == pytest.approx(9, rel=0.03)


def test_vcm_source_current_shifts_the_lag():
    # Every passive returns to vcm, so a source impedance there feeds back a share of the output.
    chip = ideal_chip()
    loaded = model.Chip(chip.integrator, chip.gain_stage, chip.buffer, chip.bank, chip.detector,
                        vcm_source=20.0)
    assert model.lag_deg(loaded, 16) != pytest.approx(model.lag_deg(chip, 16), abs=0.1)


# DETECTOR

@pytest.mark.parametrize("amplitude", [0.1, 0.2])
@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_comparator_offset_moves_the_balance_by_v_over_2a(amplitude, offset):
    detector = model.Detector(offset=offset, pedestal=0.0, delay=0.0)
    shift = model.balance_deg(detector, {}, amplitude) - 90
    assert shift == pytest.approx(-math.degrees(offset / (2 * amplitude)), rel=0.01)


def test_pedestal_counts_against_the_offset():
    detector = model.Detector(offset=0.0, pedestal=3e-3, delay=0.0)
    assert model.balance_deg(detector, {}, 0.2) - 90 == pytest.approx(
        math.degrees(3e-3 / 0.4), rel=0.01)


def test_sampling_delay_moves_the_balance_by_w_times_the_delay():
    detector = model.Detector(offset=0.0, pedestal=0.0, delay=10e-9)
    assert model.balance_deg(detector, {}, 0.2) - 90 == pytest.approx(
        math.degrees(OMEGA * 10e-9), rel=0.01)


@pytest.mark.parametrize("third, shift", [(0.01, 0.573), (-0.01, -0.573)])
def test_third_harmonic_in_quadrature_moves_the_balance(third, shift):
    # The detector testbench's 1 % third harmonic, 90 degrees from the fundamental's third multiple
    harmonics = {3: third * 1j}
    detector = model.Detector(0.0, 0.0, 0.0)
    assert model.balance_deg(detector, harmonics, 0.2) - 90 == pytest.approx(shift, abs=0.01)


def test_third_harmonic_in_phase_leaves_the_balance():
    detector = model.Detector(0.0, 0.0, 0.0)
    assert model.balance_deg(detector, {3: 0.01}, 0.2) == pytest.approx(90, abs=1e-6)


def test_even_harmonics_cancel():
    detector = model.Detector(0.0, 0.0, 0.0)
    assert model.balance_deg(detector, {2: 0.05j, 4: 0.02}, 0.2) == pytest.approx(90, abs=1e-6)


# CALIBRATION

def crossing_at(position):
    """dec reads short while the bank state (code plus half a unit) lies below position."""
    return lambda code, half: code + 0.5 * half < position


@pytest.mark.parametrize("position", [0.2, 0.7, 5.2, 5.8, 15.6, 16.3, 23.4, 30.2, 30.8])
def test_search_lands_on_the_nearest_code(position):
    calibration = model.calibrate(crossing_at(position))
    assert not calibration.error
    assert calibration.code == round(position)


def test_frames_follow_the_sequence():
    calibration = model.calibrate(crossing_at(20.3))
    assert [(code, half) for code, half, _ in calibration.trials] == [
        (0, False), (31, False), (16, False), (24, False), (20, False), (22, False), (21, False),
        (20, True)]
    assert calibration.code == 20


def test_final_code_is_capped_at_31():
    calibration = model.calibrate(lambda code, half: code < 31)
    assert not calibration.error
    assert calibration.code == 31


@pytest.mark.parametrize("decide", [lambda code, half: True, lambda code, half: False,
                                    lambda code, half: code > 10])
def test_range_that_misses_90_degrees_raises_cal_err(decide):
    calibration = model.calibrate(decide)
    assert calibration.error
    assert calibration.code == model.RESET_CODE
    assert len(calibration.trials) == 2


def test_chip_whose_range_misses_gives_no_lag():
    # A 15 pF fixed part puts every code past 90 degrees.
    prediction = model.predict(ideal_chip(fixed=15e-12))
    assert prediction.calibration.error
    assert prediction.lag_deg is None


def test_calibrated_chip_lands_within_half_a_step():
    prediction = model.predict(ideal_chip())
    steps = [model.lag_deg(ideal_chip(), code) for code in range(32)]
    step = max(later - earlier for earlier, later in zip(steps, steps[1:]))
    assert not prediction.calibration.error
    assert abs(prediction.lag_deg - 90) <= step / 2 + 1e-9


# BLOCK FIGURES

def test_figures_are_read():
    assert modelbench.figures("a = 1.5\nb = -2e-3\n", ["a", "b"], "bench") == {"a": 1.5, "b": -2e-3}


@pytest.mark.parametrize("text, message", [
    ("a = 1.5\n", "no b"),
    ("a = 1.5\nb = 1.2.3\n", "not a number"),
    ("a = 1.5\nb = nan\n", "not finite"),
    ("a = 1.5\na = 1.6\nb = 1\n", "twice"),
])
def test_garbled_or_missing_figures_fail(text, message):
    with pytest.raises(modelbench.BenchError, match=message):
        modelbench.figures(text, ["a", "b"], "bench")


def test_phasors_need_both_parts():
    with pytest.raises(modelbench.BenchError, match="x_im"):
        modelbench.phasors("x_re = 1\n", ["x"], "bench")


def test_extract_fails_on_a_missing_test():
    with pytest.raises(modelbench.BenchError):
        modelbench.extract("op_vx2_mv = 1\nop_vout_mv = 1\nop_vc_mv = 1\n")


def test_model_benches_outside_signoff_fail(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main(["mc"]) != 0
    assert modelbench.main(["check"]) != 0
    assert "signoff" in capsys.readouterr().err


def calibrate_root(tmp_path, stop_line):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "calibrate.sp").write_text(
        "title line\n.include $ROOT/cells/apf_core.spice\n.include $ROOT/cells/ocaqps.spice\n"
        f".control\n{stop_line}\n.endc\n")
    return {"root": str(tmp_path), "header": "header.spice", "netlist": "cells.spice"}


def test_calibrate_deck_takes_the_cells_from_the_netlist(tmp_path):
    deck, periods = modelbench.calibrate_deck(calibrate_root(tmp_path, "let tstop = 27*period"))
    lines = deck.splitlines()
    assert lines[:3] == ["title line", ".include header.spice", ".include cells.spice"]
    assert "apf_core" not in deck
    assert f".include {tmp_path}/cells/ocaqps.spice" in lines
    assert periods == 27


def test_calibrate_deck_without_its_length_fails(tmp_path):
    with pytest.raises(modelbench.BenchError, match="tstop"):
        modelbench.calibrate_deck(calibrate_root(tmp_path, "let tstop = 27e-6"))
