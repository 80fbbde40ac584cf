import argparse
import cmath
import math
import os
import sys

from . import sinefit
from .waveform import WaveformError, column, read_table

EXCITATION_HZ = 159e3


def output_of(table, path):
    """vout about vcm where the table has vcm, else vout alone (DC drops out of every fit)."""
    vout = column(table, "v(vout)", path)
    if "v(vcm)" in table:
        return vout - table["v(vcm)"]
    return vout


def lag_and_gain(path, periods):
    """Lag in degrees and gain in dB of vout against vin over the table's last whole periods."""
    table = read_table(path)
    time, vin, vout = table["time"], column(table, "v(vin)", path), output_of(table, path)
    return (sinefit.lag_deg(time, vin, vout, EXCITATION_HZ, periods),
            sinefit.gain_db(time, vin, vout, EXCITATION_HZ, periods))


def gain(arguments):
    lag, gain_db = lag_and_gain(os.path.join(arguments.dir, "wave.txt"), arguments.periods)
    return {"gain_db": gain_db, "lag_deg": lag}


def thd(arguments):
    path = os.path.join(arguments.dir, "wave.txt")
    table = read_table(path)
    time, vout = table["time"], output_of(table, path)
    peak = sinefit.fit_sine(time, vout, EXCITATION_HZ, arguments.periods).amplitude
    return {
        "thd_pct": sinefit.thd_pct(time, vout, EXCITATION_HZ, arguments.periods),
        "vout_peak_mv": 1e3 * peak,
    }


def sweep(arguments):
    """Code 0 ends at period 6 and code 31 at period 11 of one run."""
    path = os.path.join(arguments.dir, "wave.txt")
    table = read_table(path)
    time, vin, vout = table["time"], column(table, "v(vin)", path), output_of(table, path)
    return {
        f"lag_code{code}_deg": sinefit.lag_deg(time, vin, vout, EXCITATION_HZ, arguments.periods,
                                               end=periods / EXCITATION_HZ)
        for code, periods in ((0, 6), (31, 11))
    }


def phasor(time, values, periods, end_period):
    sine = sinefit.fit_sine(time, values, EXCITATION_HZ, periods, end=end_period / EXCITATION_HZ)
    return sine.amplitude * cmath.exp(1j * math.radians(sine.phase_deg))


def rejection_db(time, output, ripple, periods, positive_end, negative_end):
    """Supply rejection from two segments with the ripple's sign flipped; the signal cancels."""
    response = (phasor(time, output, periods, positive_end)
                - phasor(time, output, periods, negative_end)) / 2
    # Past 120 dB the segments differ only by rounding, which means the ripple never reached the bench.
    if abs(response) < 1e-6 * ripple:
        raise WaveformError("no ripple at the output, the segments look identical")
    return 20 * math.log10(ripple / abs(response))


def psrr(arguments):
    """Fixed references in periods 0 to 8, supply-derived ones in 8 to 16, each as +ripple, -ripple."""
    path = os.path.join(arguments.dir, "wave.txt")
    table = read_table(path)
    time, output = table["time"], output_of(table, path)
    fixed = rejection_db(time, output, arguments.ripple, arguments.periods, 4, 8)
    derived = rejection_db(time, output, arguments.ripple, arguments.periods, 16, 12)
    return {
        "psrr_fixed_db": fixed,
        "psrr_derived_db": derived,
        "psrr_db": sinefit.worst_rejection_db(fixed, derived),
    }


def startup(arguments):
    path = os.path.join(arguments.dir, "wave.txt")
    table = read_table(path)
    settle, final = sinefit.settle_time(
        table["time"], output_of(table, path), arguments.ramp_end,
        arguments.band, arguments.final_span)
    return {"settle_us": 1e6 * settle, "vout_settled_mv": 1e3 * final}


BENCHES = {"gain": gain, "thd": thd, "sweep": sweep, "psrr": psrr, "startup": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocaqps.measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--periods", type=int, default=2, help="whole periods fitted at the record's end")
    parser.add_argument("--ripple", type=float, default=0.01, help="supply ripple, volts peak")
    parser.add_argument("--ramp-end", type=float, default=10e-6, help="end of the supply ramp, s")
    parser.add_argument("--band", type=float, default=0.01, help="settling band, V")
    parser.add_argument("--final-span", type=float, default=5e-6, help="span that sets the settled level, s")
    arguments = parser.parse_args(argv)
    try:
        figures = BENCHES[arguments.bench](arguments)
    except WaveformError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
