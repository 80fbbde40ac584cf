import cmath
import math

import numpy as np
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


# KNOWN ANSWERS FOR THE BLOCK DECKS
# The chain AC deck's printout is written here from chosen block figures through the DDCC laws
# vx = b1 vy1 - b2 vy2 + b3 vy3 - rx ix and iz = a ix, with every coupling term set apart from zero.

ONE = dict(b13=1.998 - 0.01j, b2=0.9995 - 0.02j, a=0.9990 - 0.03j, rx=6.7e3 + 900j,
           x_load=1 / 105e3 + 2.1e-6j, vc_node=2.6e-6 + 4.1e-6j, vc_from_y3=3e-8 + 1e-7j,
           vc_from_vz=-1e-8 + 2e-8j)
TWO = dict(b1=1.054 - 0.02j, b2=1.053 - 0.015j, b3=0.9996 - 0.01j, a=1.0004 - 0.04j, rx=277 + 60j,
           x_load=1 / 20.45e3 + 5e-7j, z_own=1 / 18.6e3 + 3e-6j, gates=2e-8 + 4e-7j,
           gates_vin=1e-9 + 2e-8j, gates_vc=-3e-9 + 1e-8j, gates_vz=4e-9 + 3e-8j,
           z_from_vin=5e-8 - 2e-8j, z_from_vc=-4e-8 + 1e-8j)
BANK = {"c0": 1.9e-7j, "c1": 3.8e-7j, "c2": 7.7e-7j, "c3": 1.53e-6j, "c4": 3.07e-6j, "ch": 0.95e-7j}
BUFFER = 0.998 - 0.0097j


def ac_printout(operating=(3.0, 5.0, -2.0)):
    one, two = ONE, TWO
    lines = []

    def test(name, vin=0, vc=0, y3=0, vz=0, x1_in=0, x2_in=0, bank=0):
        vx1 = (one["b13"] * vin - one["b2"] * vc + one["rx"] * x1_in) / (1 + one["rx"] * one["x_load"])
        ix1 = one["x_load"] * vx1 - x1_in
        vx2 = (two["b1"] * vc - two["b2"] * vin + two["b3"] * y3 + two["rx"] * x2_in) / (
            1 + two["rx"] * two["x_load"])
        ix2 = two["x_load"] * vx2 - x2_in
        probes = {
            "vin": vin, "vcm": 0, "vc": vc, "x1": vx1, "x2": vx2, "vz": vz, "vout": BUFFER * vx2,
            "ivc": one["a"] * ix1 - (one["vc_node"] + bank) * vc + one["vc_from_y3"] * y3
            + one["vc_from_vz"] * vz,
            "ivz": two["a"] * ix2 + two["z_from_vin"] * vin + two["z_from_vc"] * vc - two["z_own"] * vz,
            "iy3": -(two["gates"] * y3 + two["gates_vin"] * vin + two["gates_vc"] * vc
                     + two["gates_vz"] * vz),
        }
        for probe, value in probes.items():
            value = complex(value)
            lines.append(f"{name}_{probe}_re = {value.real:.15e}")
            lines.append(f"{name}_{probe}_im = {value.imag:.15e}")

    lines += [f"op_vx2_mv = {operating[0]}", f"op_vout_mv = {operating[1]}", f"op_vc_mv = {operating[2]}"]
    test("vin", vin=1)
    test("vc", vc=1)
    test("y3", y3=1)
    test("x1", x1_in=1e-6)
    test("x2", x2_in=1e-6)
    test("vz", vz=1)
    for line, admittance in BANK.items():
        test(f"bank_{line}", vc=1, bank=admittance)
    return "\n".join(lines) + "\n"


def test_extract_returns_the_block_figures():
    integrator, gain_stage, bank, buffer = modelbench.extract(ac_printout())
    close = dict(rel=1e-9)
    for name in ("b13", "b2", "a", "rx", "x_load", "vc_node"):
        assert getattr(integrator, name) == pytest.approx(ONE[name], **close)
    assert integrator.vc_from_vz == pytest.approx(ONE["vc_from_y3"] + ONE["vc_from_vz"], **close)
    for name in ("b1", "b2", "b3", "a", "rx", "x_load"):
        assert getattr(gain_stage, name) == pytest.approx(TWO[name], **close)
    # Closed, Y3 puts its gates on vz, and what they draw in each test leaves vz's share
    assert gain_stage.z_load == pytest.approx(TWO["z_own"] + TWO["gates"] + TWO["gates_vz"], **close)
    assert gain_stage.z_from_vin == pytest.approx(TWO["z_from_vin"] - TWO["gates_vin"], **close)
    assert gain_stage.z_from_vc == pytest.approx(TWO["z_from_vc"] - TWO["gates_vc"], **close)
    for line, admittance in BANK.items():
        assert bank.lines[line] == pytest.approx(admittance, **close)
    assert buffer == pytest.approx(BUFFER, **close)
    assert integrator.r1 == pytest.approx(105e3, rel=1e-9)
    assert gain_stage.r2 == pytest.approx(20.45e3, rel=1e-9)


@pytest.mark.parametrize("operating", [(180.0, 185.0, 0.0), (5.0, 200.0, 0.0)])
def test_extract_rejects_a_latched_operating_point(operating):
    with pytest.raises(modelbench.BenchError, match="latched"):
        modelbench.extract(ac_printout(operating))


def detector_printout(flip=90.0, hold_ns=0.3, decision_ns=0.5, pedestal_mv=0.0):
    return (f"hold_open_ns = {hold_ns}\ndecision_ns = {decision_ns}\npedestal_mv = {pedestal_mv}\n"
            f"flip_lag_deg = {flip}\n")


def test_detector_flip_at_90_without_delay_or_pedestal_has_no_offset():
    detector, _ = modelbench.detector_from(detector_printout(90.0, 1e-6, 1e-6, 0.0))
    assert detector.offset == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("flip, hold_ns, decision_ns, pedestal_mv", [
    (90.5, 0.3, 0.5, 0.0), (89.2, 2.0, 6.0, 1.5), (91.0, 1.0, 1.0, -2.0)])
def test_detector_figures_give_back_the_flip(flip, hold_ns, decision_ns, pedestal_mv):
    detector, found = modelbench.detector_from(detector_printout(flip, hold_ns, decision_ns, pedestal_mv))
    delay = 0.5e-9 * (hold_ns + decision_ns)
    assert detector.delay == pytest.approx(delay)
    assert detector.pedestal == pytest.approx(1e-3 * pedestal_mv)
    expected = 2 * 0.2 * math.cos(math.radians(flip) - OMEGA * delay) + 1e-3 * pedestal_mv
    assert detector.offset == pytest.approx(expected, rel=1e-9)
    # The model's balance at the fixture's amplitude is the flip that the deck found
    assert model.balance_deg(detector, {}, modelbench.FIXTURE_PEAK) == pytest.approx(flip, abs=1e-6)
    assert found["flip_lag_deg"] == flip


@pytest.mark.parametrize("text", [
    detector_printout(hold_ns=-5.0, decision_ns=1.0),
    "hold_open_ns = 0.3\ndecision_ns = 0.5\npedestal_mv = 0\n",
    detector_printout() + "flip_lag_deg = 91\n"])
def test_detector_deck_with_a_bad_or_missing_figure_fails(text):
    with pytest.raises(modelbench.BenchError):
        modelbench.detector_from(text)


def stage_record(path, lag_deg, gain, third=0.0, third_phase_deg=0.0):
    settle, fit = 1, 2
    time = np.linspace((settle - 0.5) / model.EXCITATION_HZ, (settle + fit) / model.EXCITATION_HZ, 6001)
    angle = 2 * math.pi * model.EXCITATION_HZ * time
    output = angle - math.radians(lag_deg)
    vout = 0.9 + 0.02 * gain * (np.sin(output) + third * np.sin(3 * output + math.radians(third_phase_deg)))
    with open(path, "w") as handle:
        handle.write(" time v(vin) v(vout) v(vcm)\n")
        for row in zip(time, 0.9 + 0.02 * np.sin(angle), vout, np.full_like(time, 0.9)):
            handle.write(" " + " ".join(f"{value:.15e}" for value in row) + "\n")
    return str(path)


def test_stage_large_signal_term_is_its_own_transient_against_its_ac_point(tmp_path):
    small = 9.8 * cmath.exp(-1j * math.radians(97.50))
    text = f"stage_ac_re = {small.real:.15e}\nstage_ac_im = {small.imag:.15e}\n"
    path = stage_record(tmp_path / "stage.txt", 97.73, 9.75, third=0.004, third_phase_deg=90.0)
    large_signal, ratios, record = modelbench.stage_from(text, path)
    assert large_signal == pytest.approx(0.23, abs=1e-3)
    assert abs(ratios[3]) == pytest.approx(0.004, rel=1e-3)
    assert math.degrees(cmath.phase(ratios[3])) == pytest.approx(90.0, abs=0.1)
    assert record["stage_ac_lag_deg"] == pytest.approx(97.50, abs=1e-9)


def test_dead_stage_fails(tmp_path):
    text = "stage_ac_re = 1e-3\nstage_ac_im = 0\n"
    with pytest.raises(modelbench.BenchError, match="dead"):
        modelbench.stage_from(text, stage_record(tmp_path / "stage.txt", 97.7, 9.75))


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
