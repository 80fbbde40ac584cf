import argparse
import os
import sys

import numpy as np

from . import loops
from .waveform import WaveformError, column, print_figures, read_table

START_HZ = 1e3
STOP_HZ = 1e9
Z_LOOP_LEAST = 0.5  # the chain's gain of 10 needs g near 0.9 in band
BAND_HZ = 10e3  # ten times the DC servo's slow unity-gain budget, about a sixteenth of the excitation


def loop_gain(table, name, path):
    return column(table, f"{name}_re", path) + 1j * column(table, f"{name}_im", path)


def read_gains(path):
    table = read_table(path, scale="frequency")
    freq = table["frequency"]
    for edge, expected in (("first", (freq[0], START_HZ)), ("last", (freq[-1], STOP_HZ))):
        found, want = expected
        if abs(found - want) > 1e-5 * want:
            raise WaveformError(f"{path}: {edge} point at {found:.6g} Hz, the sweep runs "
                                f"{START_HZ:.6g} to {STOP_HZ:.6g} Hz")
    return freq, {name: loop_gain(table, name, path) for name in ("t1", "t2", "gz", "tb")}


def regenerative_figures(freq, gain):
    """Margin below unity and the peaking of 1/(1 - g) above its in-band value, in dB.

    The Z2 loop is positive feedback with g near 0.9, so its closed loop 1/(1 - g) is the chain's
    gain of about 10. A loop drawing near g = 1 at any frequency shows as a rise of that gain. The
    in-band value is taken at BAND_HZ, above the DC servo's loop, which lowers g below a few kHz.
    """
    loops.unwrapped_phase_deg(freq, gain)
    magnitude = np.abs(gain)
    band = int(np.searchsorted(freq, BAND_HZ))
    if band >= len(freq) or magnitude[band] < Z_LOOP_LEAST:
        raise WaveformError(f"Z2 loop gain below {Z_LOOP_LEAST} at {BAND_HZ:.3g} Hz, the loop or its "
                            f"break is dead")
    if np.any(gain == 1):
        raise WaveformError("Z2 loop gain reaches 1, the closed loop has a pole on the axis")
    closed = 1 / np.abs(1 - gain[band:])
    return -20 * np.log10(magnitude.max()), float(max(0.0, 20 * np.log10(closed.max() / closed[0])))


def figures(freq, gains):
    found = {}
    for label, name in (("1", "t1"), ("2", "t2"), ("_buf", "tb")):
        unity, margin = loops.phase_margin(freq, gains[name])
        found[f"pm{label}_deg"] = margin
        found[f"wu{label}_mhz"] = unity / 1e6
        found[f"peaking{label}_db"] = loops.closed_loop_peaking_db(freq, gains[name])
    margin, peaking = regenerative_figures(freq, gains["gz"])
    found["zloop_margin_db"] = margin
    found["peaking_zloop_db"] = peaking
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocaqps.xloop")
    parser.add_argument("--table", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "xloop.txt"),
                        help="the loop bench's wrdata output")
    arguments = parser.parse_args(argv)
    return print_figures("xloop", lambda: figures(*read_gains(arguments.table)))


if __name__ == "__main__":
    sys.exit(main())
