import argparse
import cmath
import math
import os
import sys

from . import sinefit
from .waveform import WaveformError, column, print_figures, read_table, window

EXCITATION_HZ = 159e3
NOMINAL_GAIN = 10
INPUT_FLOOR = 5e-3  # volts peak, a quarter of the excitation
# In manual mode the detector's switching leaves short steps on vout that nine harmonics do not fit
# (the single hold switch once left 1.1 % of the amplitude rms in the gain testbench at tt). The
# limit lets those through, and distortion is taken out first, so the THD rows still get their
# figures, while a window still settling or ringing fails.
RESIDUAL_LIMIT = 0.03  # rms misfit of a nine-harmonic fit over the fundamental's amplitude
STEP_SPAN = 50e-9  # span within which a change of vout's residual counts as a step


def supply_of(arguments):
    """The bench's supply voltage; a run without one gives no figure."""
    if not math.isfinite(arguments.vdd):
        raise WaveformError("no supply voltage given (--vdd or SIGNOFF_VDD)")
    return arguments.vdd


def output_of(table, path):
    """vout about vcm where the table has vcm, else vout alone (DC drops out of every fit)."""
    vout = column(table, "v(vout)", path)
    if "v(vcm)" in table:
        return vout - table["v(vcm)"]
    return vout


def check_live(reference, output, label):
    """A dead input or an output far below the nominal gain gives no figure."""
    if reference.amplitude < INPUT_FLOOR:
        raise WaveformError(f"{label}: input {1e3 * reference.amplitude:.3g} mV peak, "
                            f"below the {1e3 * INPUT_FLOOR:.3g} mV floor")
    least = reference.amplitude * NOMINAL_GAIN / 10
    if output.amplitude < least:
        raise WaveformError(f"{label}: output {1e3 * output.amplitude:.3g} mV peak, "
                            f"below a tenth of the input times the nominal gain ({1e3 * least:.3g} mV)")


def check_settled(time, values, sine, periods, end, name, label):
    """A window that the fundamental and its harmonics leave a large misfit is unsettled or ringing."""
    _, _, _, residual = sinefit.fit_harmonics(time, values, EXCITATION_HZ, periods, 9, end)
    if residual > RESIDUAL_LIMIT * sine.amplitude:
        raise WaveformError(f"{label}: {name} misfits its harmonics by {100 * residual / sine.amplitude:.3g} % "
                            f"rms of its amplitude, above {100 * RESIDUAL_LIMIT:.3g} %: the window is "
                            f"unsettled or ringing")


def fit_pair(time, vin, vout, periods, end=None, label="fit"):
    """Lag in degrees, gain in dB and the output's fit of vout against vin."""
    reference = sinefit.fit_sine(time, vin, EXCITATION_HZ, periods, end)
    output = sinefit.fit_sine(time, vout, EXCITATION_HZ, periods, end)
    check_live(reference, output, label)
    check_settled(time, vin, reference, periods, end, "vin", label)
    check_settled(time, vout, output, periods, end, "vout", label)
    lag = sinefit.wrap_deg(reference.phase_deg - output.phase_deg)
    return lag, 20 * math.log10(output.amplitude / reference.amplitude), output


def lag_and_gain(path, periods, stop):
    """Lag in degrees and gain in dB of vout against vin over the table's last whole periods."""
    table = read_table(path, stop)
    lag, gain_db, _ = fit_pair(table["time"], column(table, "v(vin)", path), output_of(table, path),
                               periods, label=path)
    return lag, gain_db


def stop_of(arguments):
    if arguments.stop_periods is not None:
        return arguments.stop_periods / EXCITATION_HZ
    return arguments.stop_us * 1e-6


def load(arguments):
    path = os.path.join(arguments.dir, "wave.txt")
    return path, read_table(path, stop_of(arguments))


def gain(arguments):
    path, table = load(arguments)
    lag, gain_db, output = fit_pair(table["time"], column(table, "v(vin)", path),
                                    output_of(table, path), arguments.periods, label=path)
    return {"gain_db": gain_db, "lag_deg": lag, "offset_mv": 1e3 * output.dc}


def distortion(path, table, periods):
    time, vout = table["time"], output_of(table, path)
    _, _, output = fit_pair(time, column(table, "v(vin)", path), vout, periods, label=path)
    return {
        "thd_pct": sinefit.thd_pct(time, vout, EXCITATION_HZ, periods),
        "vout_peak_mv": 1e3 * output.amplitude,
        "offset_mv": 1e3 * output.dc,
        "vout_step_mv": 1e3 * sinefit.largest_step(time, vout, output, EXCITATION_HZ, periods, STEP_SPAN),
    }


def thd(arguments):
    path, table = load(arguments)
    return distortion(path, table, arguments.periods)


def thd_cal(arguments):
    """Distortion after calibration, taken only where the detector rests with cal_done high.

    From the rest period on, cal_done must be high, cal_err low, and the hold's track and the
    comparator's strobe low, so the figure is that of the calibrated code with nothing switching.
    """
    path, table = load(arguments)
    vdd = supply_of(arguments)
    time = table["time"]
    if arguments.rest_from_period is None:
        raise WaveformError("no start of the rest window given (--rest-from-period)")
    rest_from = arguments.rest_from_period / EXCITATION_HZ
    if time[0] > rest_from:
        raise WaveformError(f"{path}: record starts at {1e6 * time[0]:.4g} us, after the rest window's "
                            f"start at {1e6 * rest_from:.4g} us")
    resting = time >= rest_from
    for name, high in (("v(cal_done)", True), ("v(cal_err)", False), ("v(xdut.trk)", False),
                       ("v(xdut.strobe)", False)):
        level = column(table, name, path)[resting]
        if (high and (level < 0.9 * vdd).any()) or (not high and (level > 0.1 * vdd).any()):
            state = "low" if high else "high"
            raise WaveformError(f"{path}: {name} goes {state} after {1e6 * rest_from:.4g} us, so the "
                                f"calibrated detector is not at rest")
    figures = distortion(path, table, arguments.periods)
    figures["code"] = sum(logic_level(table, f"v(code_out{bit})", path, vdd) << bit for bit in range(5))
    return figures


def sweep(arguments):
    """Code 0 ends at period 11 and code 31 at period 16 of one run, both after the servo's fast phase."""
    path, table = load(arguments)
    time, vin, vout = table["time"], column(table, "v(vin)", path), output_of(table, path)
    figures = {}
    for code, periods in ((0, 11), (31, 16)):
        lag, _, _ = fit_pair(time, vin, vout, arguments.periods, end=periods / EXCITATION_HZ,
                             label=f"{path} code {code}")
        figures[f"lag_code{code}_deg"] = lag
    return figures


def segment_phasor(time, vin, output, periods, end_period, label):
    """The output's fundamental over the periods ending at end_period, after the live check."""
    _, _, sine = fit_pair(time, vin, output, periods, end=end_period / EXCITATION_HZ,
                          label=f"{label} period {end_period}")
    return sine.amplitude * cmath.exp(1j * math.radians(sine.phase_deg))


def rejection_db(time, vin, output, ripple, periods, positive_end, negative_end, label):
    """Supply rejection from two segments with the ripple's sign flipped; the signal cancels."""
    positive = segment_phasor(time, vin, output, periods, positive_end, label)
    negative = segment_phasor(time, vin, output, periods, negative_end, label)
    response = (positive - negative) / 2
    # Past 120 dB the segments differ only by rounding, which means the ripple never reached the bench.
    if abs(response) < 1e-6 * ripple:
        raise WaveformError("no ripple at the output, the segments look identical")
    return 20 * math.log10(ripple / abs(response))


def psrr(arguments):
    """Fixed references in the first 8 periods from --first-period, supply-derived ones in the next 8,
    each as +ripple, -ripple."""
    path, table = load(arguments)
    time, vin = table["time"], column(table, "v(vin)", path)
    first = arguments.first_period
    figures = {}
    for suffix, output in (("", output_of(table, path)), ("_gnd", column(table, "v(vout)", path))):
        fixed = rejection_db(time, vin, output, arguments.ripple, arguments.periods, first + 4, first + 8, path)
        derived = rejection_db(time, vin, output, arguments.ripple, arguments.periods, first + 16, first + 12,
                               path)
        figures[f"psrr{suffix}_fixed_db"] = fixed
        figures[f"psrr{suffix}_derived_db"] = derived
        figures[f"psrr{suffix}_db"] = sinefit.worst_rejection_db(fixed, derived)
    return figures


def settled(time, output, start, end, arguments, label):
    """Settling time and level about vcm; a level away from vcm is a latched or dead chip."""
    try:
        settle, final = sinefit.settle_time(time, output, start, arguments.band, arguments.final_span, end)
    except WaveformError as error:
        raise WaveformError(f"{label}: {error}") from None
    if abs(final) > arguments.working:
        raise WaveformError(f"{label}: output settles {1e3 * final:.4g} mV from vcm, outside the "
                            f"{1e3 * arguments.working:.4g} mV working band")
    return settle, final


def check_vcm(table, path, arguments):
    """vcm itself must have arrived, or the output about vcm says nothing."""
    vcm = column(table, "v(vcm)", path)[-1]
    vdd = supply_of(arguments)
    if abs(vcm - vdd / 2) > 0.05 * vdd / 2:
        raise WaveformError(f"{path}: vcm ends at {vcm:.4g} V, not at half of {vdd:.4g} V")


def startup(arguments):
    path, table = load(arguments)
    check_vcm(table, path, arguments)
    settle, final = settled(table["time"], output_of(table, path), arguments.ramp_end, None,
                            arguments, path)
    return {"settle_us": 1e6 * settle, "vout_settled_mv": 1e3 * final}


def recovery(arguments):
    """Late references settle before the dip starts; the dip's recovery runs to the record's end."""
    path, table = load(arguments)
    check_vcm(table, path, arguments)
    time, output = table["time"], output_of(table, path)
    late, late_final = settled(time, output, arguments.reference_end, arguments.dip_start,
                               arguments, f"{path} late references")
    dip, dip_final = settled(time, output, arguments.dip_end, None, arguments, f"{path} dip")
    return {"late_settle_us": 1e6 * late, "late_settled_mv": 1e3 * late_final,
            "dip_settle_us": 1e6 * dip, "dip_settled_mv": 1e3 * dip_final}


def logic_level(table, name, path, vdd, index=-1):
    """A logic pin's level as 0 or 1; a pin between the rails is an error."""
    level = column(table, name, path)[index]
    if 0.1 * vdd < level < 0.9 * vdd:
        raise WaveformError(f"{path}: {name} at {level:.3g} V, not a logic level")
    return int(level > vdd / 2)


def calibrate(arguments):
    """Done time from reset release, the final code, and the lag fitted after cal_done.

    The lag and the largest step on vout are taken only when cal_done is high and cal_err low over
    the fitted periods.
    """
    path, table = load(arguments)
    vdd = supply_of(arguments)
    time = table["time"]
    done = column(table, "v(cal_done)", path)
    error = column(table, "v(cal_err)", path)
    figures = {"cal_done": logic_level(table, "v(cal_done)", path, vdd),
               "cal_err": logic_level(table, "v(cal_err)", path, vdd)}
    figures["code"] = sum(logic_level(table, f"v(code_out{bit})", path, vdd) << bit for bit in range(5))
    if done[0] > vdd / 2:
        raise WaveformError(f"{path}: cal_done is already high at the record's start")
    rising = [index for index in range(1, len(time)) if done[index - 1] <= vdd / 2 < done[index]]
    if not rising:
        print("measure calibrate: cal_done never rose; no lag or done time", file=sys.stderr)
        return figures
    start, _ = window(time, EXCITATION_HZ, arguments.periods)
    fitted = time >= start
    if time[rising[0]] > start - 1 / EXCITATION_HZ:
        raise WaveformError(f"{path}: cal_done rose at {1e6 * time[rising[0]]:.4g} us, less than a "
                            f"period before the fitted periods")
    if len(rising) > 1 or (done[time >= time[rising[0]]] <= vdd / 2).any():
        raise WaveformError(f"{path}: cal_done fell again after rising")
    figures["done_us"] = 1e6 * (time[rising[0]] - arguments.reset_at)
    if (error[fitted] > 0.1 * vdd).any() or (done[fitted] < 0.9 * vdd).any():
        print("measure calibrate: cal_err high or cal_done low in the fitted periods; no lag",
              file=sys.stderr)
        return figures
    output = output_of(table, path)
    lag, gain_db, sine = fit_pair(time, column(table, "v(vin)", path), output, arguments.periods,
                                  label=path)
    figures["lag_deg"] = lag
    figures["gain_db"] = gain_db
    figures["vout_step_mv"] = 1e3 * sinefit.largest_step(time, output, sine, EXCITATION_HZ,
                                                         arguments.periods, STEP_SPAN)
    return figures


BENCHES = {"calibrate": calibrate, "gain": gain, "thd": thd, "thd_cal": thd_cal, "sweep": sweep, "psrr": psrr,
           "startup": startup, "recovery": recovery}
NOTES = {"psrr": "psrr: every psrr figure but psrr_gnd takes the output as vout against vcm; "
                 "psrr_gnd takes vout against ground"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocaqps.measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    stop = parser.add_mutually_exclusive_group(required=True)
    stop.add_argument("--stop-periods", type=float, help="the bench's stop time in excitation periods")
    stop.add_argument("--stop-us", type=float, help="the bench's stop time, us")
    parser.add_argument("--periods", type=int, default=2, help="whole periods fitted at the record's end")
    parser.add_argument("--ripple", type=float, default=0.01, help="supply ripple, volts peak")
    parser.add_argument("--first-period", type=int, default=0, help="start of the psrr bench's first segment")
    parser.add_argument("--rest-from-period", type=float,
                        help="start of the thd_cal bench's rest window, in excitation periods")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--reset-at", type=float, default=0.875 / EXCITATION_HZ,
                        help="reset release, s")
    parser.add_argument("--ramp-end", type=float, default=10e-6, help="end of the supply ramp, s")
    parser.add_argument("--reference-end", type=float, default=22e-6, help="late references' arrival, s")
    parser.add_argument("--dip-start", type=float, default=42e-6, help="start of the input dip, s")
    parser.add_argument("--dip-end", type=float, default=47.1e-6, help="end of the input dip, s")
    parser.add_argument("--band", type=float, default=0.01, help="settling band, V")
    parser.add_argument("--working", type=float, default=0.15, help="working band about vcm, V")
    parser.add_argument("--final-span", type=float, default=5e-6, help="span that sets the settled level, s")
    arguments = parser.parse_args(argv)
    notes = [NOTES[arguments.bench]] if arguments.bench in NOTES else []
    return print_figures(f"measure {arguments.bench}", lambda: BENCHES[arguments.bench](arguments), notes)


if __name__ == "__main__":
    sys.exit(main())
