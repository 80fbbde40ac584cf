import numpy as np

from .waveform import WaveformError

# The low-frequency phase must lie this close to the expected one, or the loop's sign is wrong
START_TOLERANCE_DEG = 30


def unwrapped_phase_deg(freq, gain, start_deg=0.0):
    """Phase of the loop gain, continuous, shifted by whole turns to start near start_deg."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 8:
        raise WaveformError("loop gain needs at least 8 frequency points, one gain each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise WaveformError("loop gain has a non-finite point")
    if np.any(np.diff(freq) <= 0):
        raise WaveformError("loop gain frequencies must rise")
    if np.any(gain == 0):
        raise WaveformError("loop gain is zero at a point, the loop is open or dead")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round((phase[0] - start_deg) / 360)
    if abs(phase[0] - start_deg) > START_TOLERANCE_DEG:
        raise WaveformError(f"low-frequency phase {phase[0]:.4g} deg, expected {start_deg:.4g} deg: "
                            f"the loop's sign or break is wrong")
    return phase


def crossings(freq, magnitude_db):
    """Frequencies where the magnitude passes 0 dB, interpolated in log frequency."""
    found = []
    for index in np.nonzero(np.diff(np.sign(magnitude_db)) != 0)[0]:
        low, high = magnitude_db[index], magnitude_db[index + 1]
        fraction = low / (low - high)
        log_freq = np.log10(freq[index]) + fraction * (np.log10(freq[index + 1]) - np.log10(freq[index]))
        found.append((index, fraction, 10 ** log_freq))
    return found


def phase_margin(freq, gain, start_deg=0.0):
    """Unity-gain frequency and phase margin in degrees, the worst over every 0 dB crossing.

    gain is the loop gain with the feedback's sign taken in, so a stable loop starts near start_deg
    (0 for a plain loop, -90 for one with an integrator) and the margin is 180 plus the unwrapped
    phase at crossover. A loop past -180 degrees there reads a negative margin.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    phase = unwrapped_phase_deg(freq, gain, start_deg)
    magnitude_db = 20 * np.log10(np.abs(gain))
    if magnitude_db[0] <= 0:
        raise WaveformError(f"loop gain {magnitude_db[0]:.3g} dB at {freq[0]:.3g} Hz, below unity "
                            f"at the lowest frequency")
    found = crossings(freq, magnitude_db)
    if not found:
        raise WaveformError(f"loop gain never falls to unity up to {freq[-1]:.3g} Hz")
    worst = None
    for index, fraction, unity in found:
        at_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
        margin = 180 + at_unity
        if worst is None or margin < worst[1]:
            worst = (unity, margin)
    return worst


def closed_loop_peaking_db(freq, gain):
    """Largest rise of |T / (1 + T)| above its lowest-frequency value, in dB (0 for none)."""
    gain = np.asarray(gain, dtype=complex)
    if np.any(gain == -1):
        raise WaveformError("loop gain reaches -1, the closed loop has a pole on the axis")
    closed = np.abs(gain / (1 + gain))
    return float(max(0.0, 20 * np.log10(closed.max() / closed[0])))
