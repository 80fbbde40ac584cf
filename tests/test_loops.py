import numpy as np
import pytest

from ocaqps import loops
from ocaqps.waveform import WaveformError

FREQ = np.logspace(2, 9, 281)


def poles(dc_gain, *pole_hz, integrator_hz=None):
    s = 2j * np.pi * FREQ
    gain = np.full_like(s, dc_gain)
    for pole in pole_hz:
        gain = gain / (1 + s / (2 * np.pi * pole))
    if integrator_hz is not None:
        gain = gain * 2 * np.pi * integrator_hz / s
    return gain


def test_two_pole_loop_margin():
    # 1e4 at 1 kHz and 20 MHz: unity near 10 MHz with about 63 degrees
    unity, margin = loops.phase_margin(FREQ, poles(1e4, 1e3, 20e6))
    assert unity == pytest.approx(8.9e6, rel=0.05)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(unity / 20e6)), abs=0.5)


def test_loop_past_minus_180_reads_negative():
    # Three poles put -180 degrees near 1.7 MHz, well before unity
    unity, margin = loops.phase_margin(FREQ, poles(1e4, 1e3, 1e6, 3e6))
    assert margin < 0
    assert unity > 1.7e6


def test_folded_phase_would_have_read_large():
    gain = poles(1e4, 1e3, 1e6, 3e6)
    unity, margin = loops.phase_margin(FREQ, gain)
    folded = np.degrees(np.angle(gain[np.argmin(abs(FREQ - unity))])) % 360
    assert folded > 90 and margin < 0


def test_integrator_loop_against_its_start():
    unity, margin = loops.phase_margin(FREQ, poles(1, 1e5, integrator_hz=500), start_deg=-90)
    assert unity == pytest.approx(500, rel=0.02)
    assert margin == pytest.approx(90, abs=1)


def test_wrong_sign_fails():
    with pytest.raises(WaveformError):
        loops.phase_margin(FREQ, -poles(1e4, 1e3, 20e6))


def test_no_crossover_fails():
    with pytest.raises(WaveformError):
        loops.phase_margin(FREQ, poles(1e9, 1e2))


def test_below_unity_from_the_start_fails():
    with pytest.raises(WaveformError):
        loops.phase_margin(FREQ, poles(0.5, 1e3))


def test_dead_or_garbled_input_fails():
    with pytest.raises(WaveformError):
        loops.phase_margin(FREQ, np.zeros_like(FREQ, dtype=complex))
    with pytest.raises(WaveformError):
        loops.phase_margin(FREQ[:5], poles(1e4, 1e3)[:5])
    garbled = poles(1e4, 1e3, 20e6)
    garbled[40] = np.nan
    with pytest.raises(WaveformError):
        loops.phase_margin(FREQ, garbled)
    with pytest.raises(WaveformError):
        loops.phase_margin(FREQ[::-1], poles(1e4, 1e3, 20e6))


def three_crossings(first_phase_deg, last_phase_deg):
    # Magnitude 40 dB a decade down, back above unity between 1 and 10 MHz, then down again
    decades = np.log10(FREQ)
    magnitude_db = np.interp(decades, [2, 5.5, 6, 6.5, 7, 9], [80, 10, -5, 10, 5, -60])
    phase_deg = np.interp(decades, [2, 5.9, 7.4, 9], [-5, first_phase_deg, last_phase_deg, -200])
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))


@pytest.mark.parametrize("first, last", [(-150.0, -100.0), (-100.0, -150.0)])
def test_worst_of_three_crossings_in_both_orders(first, last):
    gain = three_crossings(first, last)
    found = loops.crossings(FREQ, 20 * np.log10(abs(gain)))
    assert len(found) == 3
    every = [180 + np.interp(np.log10(unity), np.log10(FREQ), loops.unwrapped_phase_deg(FREQ, gain))
             for _, _, unity in found]
    unity, margin = loops.phase_margin(FREQ, gain)
    assert margin == pytest.approx(min(every), abs=0.5)
    assert unity == pytest.approx(found[int(np.argmin(every))][2])


def test_peaking_of_a_low_margin_loop():
    assert loops.closed_loop_peaking_db(FREQ, poles(1e4, 1e3, 20e6)) < 1
    assert loops.closed_loop_peaking_db(FREQ, poles(1e4, 1e3, 1e6)) > 6
