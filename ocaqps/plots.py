import argparse
import csv
import os
import sys

import numpy as np

from .waveform import WaveformError, read_table

CORNERS = ("tt", "ss_cold", "ff_hot")
EXCITATION_HZ = 159e3


def axes_pair(plt, height=4.2):
    figure, axes = plt.subplots(2, 1, figsize=(5.5, height), dpi=100, sharex=True)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    return figure, axes


def read_columns(path):
    """wrdata tables of an AC or noise run: a frequency column and the named vectors."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: {data.shape[0]} rows of {data.shape[1]} fields")
    return dict(zip(names, data.T))


def lag_against_code(folder, out, plt):
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in CORNERS:
        path = os.path.join(folder, f"codes_{corner}.csv")
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        if len(rows) != 32:
            raise WaveformError(f"{path}: {len(rows)} codes, expected 32")
        axis.plot([int(row["code"]) for row in rows], [float(row["lag_deg"]) for row in rows],
                  "o-", markersize=2.5, label=corner)
    axis.axhline(90, color="grey", linewidth=0.8)
    axis.set_xlabel("bank code")
    axis.set_ylabel("lag at 159 kHz (deg)")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out)


def response(folder, out, plt):
    table = read_columns(os.path.join(folder, "response.txt"))
    frequency = table["frequency"]
    figure, (gain, lag) = axes_pair(plt)
    gain.semilogx(frequency, table["gain_db"])
    gain.set_ylabel("gain (dB)")
    lag.semilogx(frequency, table["lag_deg"])
    lag.set_ylabel("lag (deg)")
    lag.set_xlabel("frequency (Hz)")
    for axis in (gain, lag):
        axis.axvline(EXCITATION_HZ, color="grey", linewidth=0.8)
    figure.tight_layout()
    figure.savefig(out)


def rejection(folder, out, plt):
    table = read_columns(os.path.join(folder, "response.txt"))
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axis.semilogx(table["frequency"], table["psrr_fixed_db"], label="vcm and input DC fixed")
    axis.semilogx(table["frequency"], table["psrr_derived_db"], label="vcm and input DC from vdda / 2")
    axis.axvline(EXCITATION_HZ, color="grey", linewidth=0.8)
    axis.axhline(30, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("vdda to vout - vcm (dB down)")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out)


def calibration(folder, out, vdd, plt):
    table = read_table(os.path.join(folder, "wave.txt"))
    time = 1e6 * table["time"]
    code = sum((table[f"v(code_out{bit})"] > vdd / 2).astype(int) << bit for bit in range(5))
    figure, (vout, codes) = axes_pair(plt)
    vout.plot(time, 1e3 * (table["v(vout)"] - table["v(vcm)"]), linewidth=0.6)
    vout.set_ylabel("vout - vcm (mV)")
    codes.step(time, code, where="post", label="code_out")
    codes.step(time, 31 * (table["v(cal_done)"] > vdd / 2), where="post", label="cal_done (31 = high)")
    codes.set_ylabel("code")
    codes.set_xlabel("time (us)")
    codes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocaqps.plots")
    parser.add_argument("--codes", help="folder of codes_CORNER.csv from the code sweep")
    parser.add_argument("--response", help="run folder of the response bench")
    parser.add_argument("--calibrate", help="run folder of the calibrate bench")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        if arguments.codes:
            lag_against_code(arguments.codes, os.path.join(arguments.out, "lag_vs_code.png"), plt)
        if arguments.response:
            response(arguments.response, os.path.join(arguments.out, "response.png"), plt)
            rejection(arguments.response, os.path.join(arguments.out, "supply_rejection.png"), plt)
        if arguments.calibrate:
            calibration(arguments.calibrate, os.path.join(arguments.out, "calibration.png"),
                        arguments.vdd, plt)
    except (OSError, KeyError, ValueError, WaveformError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
