import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from . import trim
from .waveform import WaveformError


def plot(codes, lags, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(codes, lags, "o-", markersize=3)
    axes.axhline(90, color="grey", linewidth=0.8)
    axes.set_xlabel("bank code")
    axes.set_ylabel("lag at 159 kHz (deg)")
    axes.set_title(f"Lag against code, schematic, {corner}")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocaqps.codesweep")
    parser.add_argument("--periods", type=int, default=6)
    parser.add_argument("--fit-periods", type=int, default=2)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--plot", help="PNG to write")
    arguments = parser.parse_args(argv)
    settings = trim.environment("codesweep")
    if settings is None:
        return 2
    directory, header, netlist, root = (settings[key] for key in ("dir", "header", "netlist", "root"))

    codes = list(range(32))
    try:
        with ThreadPoolExecutor(arguments.workers) as pool:
            results = list(pool.map(lambda code: trim.fit(
                directory, header, netlist, root, code, arguments.periods, arguments.fit_periods), codes))
    except (trim.SimulationError, WaveformError) as error:
        print(f"codesweep: {error}", file=sys.stderr)
        return 1
    lags = [lag for lag, _ in results]
    for code, (lag, gain) in zip(codes, results):
        print(f"lag_code{code}_deg = {lag:.6g}")
        print(f"gain_code{code}_db = {gain:.6g}")
    if arguments.plot:
        plot(codes, lags, settings["corner"], os.path.join(root, arguments.plot))
    return 0


if __name__ == "__main__":
    sys.exit(main())
