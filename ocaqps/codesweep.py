import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from . import trim
from .waveform import WaveformError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocaqps.codesweep")
    parser.add_argument("--periods", type=int, default=6)
    parser.add_argument("--fit-periods", type=int, default=2)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--table-dir", help="folder for codes_CORNER.csv (code, lag_deg, gain_db)")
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
    for code, (lag, gain) in zip(codes, results):
        print(f"lag_code{code}_deg = {lag:.6g}")
        print(f"gain_code{code}_db = {gain:.6g}")
    if arguments.table_dir:
        path = os.path.join(root, arguments.table_dir, f"codes_{settings['corner']}.csv")
        with open(path, "w") as handle:
            handle.write("code,lag_deg,gain_db\n")
            for code, (lag, gain) in zip(codes, results):
                handle.write(f"{code},{lag:.6g},{gain:.6g}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
