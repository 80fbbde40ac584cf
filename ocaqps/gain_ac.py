"""Small-signal gain at the code that gives a lag of 90 degrees, from the gain_ac bench.

The bench writes one AC point at the excitation for each of the codes in CODES, as the real and
imaginary parts of vout over vin. The lag rises with the code, so the gain at 90 degrees is
interpolated, linear in lag, between the two codes whose lags bracket 90 degrees.
"""
import argparse
import math
import os
import sys

from .measure import EXCITATION_HZ
from .waveform import FIELD, WaveformError, print_figures

CODES = (0, 8, 16, 24, 31)
TARGET_LAG_DEG = 90
LEAST_GAIN_DB = 0  # a tenth of the nominal gain of 10: below it the chain is dead


def read_point(path):
    """vout over vin at the excitation, from a one-point wrdata table of h_re and h_im."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last row is cut (no line end)")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 2 or [name.lower() for name in lines[0]] != ["frequency", "h_re", "h_im"]:
        raise WaveformError(f"{path}: expected a header 'frequency h_re h_im' and one row")
    if not all(FIELD.fullmatch(field) for field in lines[1]) or len(lines[1]) != 3:
        raise WaveformError(f"{path}: the row is not three numbers")
    frequency, real, imag = (float(field) for field in lines[1])
    if abs(frequency - EXCITATION_HZ) > 1e-6 * EXCITATION_HZ:
        raise WaveformError(f"{path}: point at {frequency:.6g} Hz, the bench reads {EXCITATION_HZ:.6g} Hz")
    return complex(real, imag)


def lag_and_gain(response):
    """Lag of vout behind vin in degrees (0 to 360) and gain in dB."""
    if not (math.isfinite(response.real) and math.isfinite(response.imag)) or response == 0:
        raise WaveformError("vout over vin is zero or not finite")
    return (-math.degrees(math.atan2(response.imag, response.real))) % 360, 20 * math.log10(abs(response))


def figures(responses):
    """Gain at a lag of 90 degrees, the code there, and the lag and gain at the reset code 16."""
    points = [lag_and_gain(responses[code]) for code in CODES]
    for code, (lag, gain_db) in zip(CODES, points):
        if gain_db < LEAST_GAIN_DB:
            raise WaveformError(f"code {code}: gain {gain_db:.3g} dB, below {LEAST_GAIN_DB} dB: the chain is dead")
    lags = [lag for lag, _ in points]
    if any(later <= earlier for earlier, later in zip(lags, lags[1:])):
        raise WaveformError("lag does not rise with the code: " +
                            ", ".join(f"{lag:.4g}" for lag in lags) + " deg")
    for index in range(len(CODES) - 1):
        (low_lag, low_gain), (high_lag, high_gain) = points[index], points[index + 1]
        if low_lag <= TARGET_LAG_DEG <= high_lag:
            fraction = (TARGET_LAG_DEG - low_lag) / (high_lag - low_lag)
            return {
                "gain_db": low_gain + fraction * (high_gain - low_gain),
                "code_at_90": CODES[index] + fraction * (CODES[index + 1] - CODES[index]),
                "lag_code16_deg": points[CODES.index(16)][0],
                "gain_code16_db": points[CODES.index(16)][1],
            }
    raise WaveformError(f"{TARGET_LAG_DEG} degrees lies outside the lags of codes {CODES[0]} to "
                        f"{CODES[-1]}: {lags[0]:.4g} to {lags[-1]:.4g} deg")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocaqps.gain_ac")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="the run folder holding gain_ac_codeN for each code N")
    arguments = parser.parse_args(argv)
    return print_figures("gain_ac", lambda: figures(
        {code: read_point(os.path.join(arguments.dir, f"gain_ac_code{code}")) for code in CODES}))


if __name__ == "__main__":
    sys.exit(main())
