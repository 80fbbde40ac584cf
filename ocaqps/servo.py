import argparse
import math
import os
import sys

import numpy as np

from . import loops
from .waveform import WaveformError, column, print_figures, read_table
from .xloop import loop_gain

EXCITATION_HZ = 159e3

# Each loop's margin is read from a decade below its crossover, above the integrator's leak pole
LOOP_FROM_HZ = {"slow": 30.0, "fast": 1e3}


def loop(arguments):
    path = os.path.join(arguments.dir, "servo_loop.txt")
    table = read_table(path, scale="frequency")
    freq = table["frequency"]
    if len(freq) < 8:
        raise WaveformError(f"{path}: {len(freq)} rows, 8 or more expected")
    figures = {}
    for speed, start in LOOP_FROM_HZ.items():
        gain = loop_gain(table, speed, path)
        kept = freq >= start
        unity, margin = loops.phase_margin(freq[kept], gain[kept], start_deg=-90)
        figures[f"pm_{speed}_deg"] = margin
        figures[f"unity_{speed}_hz"] = unity
        figures[f"peaking_{speed}_db"] = loops.closed_loop_peaking_db(freq[kept], gain[kept])
    return figures


def period_means(time, values, start, count):
    """Mean of values over each of count whole periods from start, by trapezoid integration."""
    period = 1 / EXCITATION_HZ
    means = []
    for index in range(count):
        low, high = start + index * period, start + (index + 1) * period
        if low < time[0] or high > time[-1] + 1e-12:
            raise WaveformError(f"period {low:.4g} to {high:.4g} s lies outside the record")
        grid = np.linspace(low, high, 401)
        means.append(np.trapezoid(np.interp(grid, time, values), grid) / period)
    return np.array(means)


def step(arguments):
    """Fast time constant and slow unity gain from an input DC step with the excitation on.

    The step moves vout's DC level by about 30 mV, taken against a twin without the step. The fast
    figure is the time constant of a log-linear fit to the period means while they hold 5 % of the
    step or more; the slow one is the decay rate of the period mean over the last periods over 2 pi.
    """
    path = os.path.join(arguments.dir, "wave.txt")
    table = read_table(path, arguments.stop_periods / EXCITATION_HZ)
    time = table["time"]
    period = 1 / EXCITATION_HZ
    start = arguments.step_periods * period
    count = int(round(arguments.stop_periods - arguments.step_periods))
    figures = {}
    for speed in ("fast", "slow"):
        output = column(table, f"v(vout_{speed})", path) - column(table, f"v(vcm_{speed})", path)
        twin = column(table, f"v(vout_{speed}_ref)", path) - column(table, f"v(vcm_{speed}_ref)", path)
        for label, trace in ((speed, output), (f"{speed} twin", twin)):
            amplitude = 0.5 * (trace[time >= start].max() - trace[time >= start].min())
            if amplitude < 0.1:
                raise WaveformError(f"{path}: {label} output {1e3 * amplitude:.3g} mV peak, the chain is dead")
        means = period_means(time, output - twin, start, count)
        figures[f"{speed}_step_mv"] = 1e3 * means[0]
        if abs(means[0]) < 5e-3:
            raise WaveformError(f"{path}: {speed} step moved vout's DC level by only {1e3 * means[0]:.3g} mV")
        if speed == "fast":
            ratio = means / means[0]
            if ratio[-1] > math.exp(-1):
                raise WaveformError(f"{path}: fast loop left {ratio[-1]:.3g} of the step after "
                                    f"{count} periods")
            # log-linear fit over the periods that still hold 5 % or more, from the period centres
            kept = np.nonzero(ratio >= 0.05)[0]
            kept = kept[kept == np.arange(len(kept))]
            if len(kept) < 3:
                raise WaveformError(f"{path}: fast loop fell below 5 % of the step within "
                                    f"{len(kept)} periods, too fast to fit")
            slope = np.polyfit((kept + 0.5) * period, np.log(ratio[kept]), 1)[0]
            if slope >= 0:
                raise WaveformError(f"{path}: fast loop's step does not decay")
            figures["fast_tau_us"] = -1e6 / slope
            figures["fast_undershoot_pct"] = -100 * min(0.0, ratio.min())
        else:
            fitted = means[-arguments.fit_periods:]
            centres = (np.arange(count)[-arguments.fit_periods:] + 0.5) * period
            if np.any(np.sign(fitted) != np.sign(means[0])):
                raise WaveformError(f"{path}: slow loop crossed vcm within {count} periods")
            slope = np.polyfit(centres, np.log(np.abs(fitted)), 1)[0]
            figures["slow_unity_hz"] = -slope / (2 * math.pi)
    return figures


def falling_edges(signal, vdd):
    """Indices where a logic signal crosses half the supply downwards."""
    return np.nonzero((signal[:-1] > vdd / 2) & (signal[1:] <= vdd / 2))[0]


def check_frame(arguments):
    """vout's DC level against vcm over the period before and the two periods of the first check frame.

    The first check frame starts at the frame edge where the bank leaves the reset code 16 for code 0,
    where its top bit c4 falls. servo_fast must fall once, a period or more before that edge, so that
    the last period of the settle wait takes the step of the switch to the slow speed.
    """
    path = os.path.join(arguments.dir, "wave.txt")
    table = read_table(path, arguments.stop_us * 1e-6)
    time = table["time"]
    vdd = arguments.vdd
    if not math.isfinite(vdd):
        raise WaveformError("no supply voltage given (--vdd or SIGNOFF_VDD)")
    period = 1 / EXCITATION_HZ
    fast = falling_edges(column(table, "v(xdut.servo_fast)", path), vdd)
    if len(fast) != 1:
        raise WaveformError(f"{path}: servo_fast fell {len(fast)} times, not once")
    bank = falling_edges(column(table, "v(xdut.c4)", path), vdd)
    if len(bank) == 0:
        raise WaveformError(f"{path}: the bank's top bit never fell, so no check frame began")
    fast_end, edge = time[fast[0]], time[bank[0]]
    if edge - fast_end < 0.99 * period:
        raise WaveformError(f"{path}: servo_fast fell at {1e6 * fast_end:.4g} us, not a period before "
                            f"the first check frame at {1e6 * edge:.4g} us")
    output = column(table, "v(vout)", path) - column(table, "v(vcm)", path)
    window = (time > edge) & (time < edge + 2 * period)
    amplitude = 0.5 * (output[window].max() - output[window].min())
    if amplitude < 0.1:
        raise WaveformError(f"{path}: output {1e3 * amplitude:.3g} mV peak in the first check frame")
    before, first, second = period_means(time, output, edge - period, 3)
    return {"fast_end_us": 1e6 * fast_end, "frame_start_us": 1e6 * edge,
            "frame_offset_mv": 1e3 * max(abs(first), abs(second)),
            "settle_last_mv": 1e3 * before, "frame_drift_mv": 1e3 * abs(second - first)}


BENCHES = {"loop": loop, "step": step, "check": check_frame}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocaqps.servo")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--stop-periods", type=float, default=16, help="step bench's stop time in periods")
    parser.add_argument("--step-periods", type=float, default=3, help="the input step's time in periods")
    parser.add_argument("--fit-periods", type=int, default=6, help="periods fitted for the slow decay")
    parser.add_argument("--stop-us", type=float, default=70, help="check-frame bench's stop time, us")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    arguments = parser.parse_args(argv)
    return print_figures(f"servo {arguments.bench}", lambda: BENCHES[arguments.bench](arguments))


if __name__ == "__main__":
    sys.exit(main())
