import argparse
import cmath
import math
import os
import re
import sys
import types

from . import measure, model, sinefit, trim
from .measure import EXCITATION_HZ
from .waveform import WaveformError, column, read_table

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    """A block bench that did not run, or printed a figure missing, twice or garbled."""


# DECK RUNS

def run_deck(directory, name, text, timeout=900):
    try:
        return trim.run_deck(directory, name, text, timeout)
    except trim.SimulationError as error:
        raise BenchError(str(error)) from None


def figures(text, names, label):
    """The named figures of a bench's output; each must be printed once, as a finite number."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise BenchError(f"{label}: {name} printed twice")
            try:
                number = float(value)
            except ValueError:
                raise BenchError(f"{label}: {name} = {value} is not a number") from None
            if not math.isfinite(number):
                raise BenchError(f"{label}: {name} = {value} is not finite")
            found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{label}: no {', '.join(missing)} in the output")
    return found


def phasors(text, names, label):
    """Complex figures printed as NAME_re and NAME_im."""
    parts = figures(text, [f"{name}_{part}" for name in names for part in ("re", "im")], label)
    return {name: complex(parts[f"{name}_re"], parts[f"{name}_im"]) for name in names}


# WIRING ESTIMATES OF THE TOP LEVEL
# The chain deck takes the top level's wire capacitors as they stand, so an estimate changed there
# reaches the model too.

WIRE = re.compile(r"^(c\w+)\s+(\w+)\s+(vssa|vssd)\s+(\S+)", re.IGNORECASE)


def wiring(top_path):
    with open(top_path) as handle:
        lines = [WIRE.match(line) for line in handle]
    wires = [f"{match.group(1)} {match.group(2)} 0 {match.group(4)}" for match in lines if match]
    if not wires:
        raise BenchError(f"{top_path}: no wiring estimates found")
    return "\n".join(wires)


# CHAIN DECKS
# One core, bank, buffer and detector load. The AC deck opens the loops and measures each DDCC in
# place at 159 kHz, and the transient deck runs the same chain closed at one code. Both list the
# mismatched devices in the top level's order, so one seed gives them the draw of the chain
# testbenches' sample with that seed.

CHAIN = """{title}
.include {header}
.include {netlist}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
vcms vcm_src 0 {half_vdd}
rcm vcm_src vcm 20
vin vin 0 dc {half_vdd} ac 0 sin({half_vdd} 20m {frequency})
ibias vdda ibias 10u
rbias vdda ibias 10meg

* LOGIC LEVELS
* The hold switch is open and the comparator in reset, their state for three quarters of a period.
vcode0 code0 0 {code0}
vcode1 code1 0 {code1}
vcode2 code2 0 {code2}
vcode3 code3 0 {code3}
vcode4 code4 0 {code4}
vhalf half 0 {half}
vtrk trk_in 0 {trk}
vstb stb_in 0 {stb}

* ANALOG CHAIN
xbias vdda 0 ibias ib_int ib_gain ib_buf ib_cmp bias_tree
xcore vdda 0 vin vcm vc nx1 nx1 vx2 vx2 vz {y3} ib_int ib_gain apf_core
xbank vdda 0 vc vcm c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n cap_bank
xbuf vdda 0 vx2 vout ib_buf out_buf
xservo vdda 0 vout vcm vz 0 ibias dc_servo $ slow
xhold vdda 0 vout hold trk trk_n soft soft_n firm firm_n sample_hold
xcmp vdda 0 hold vout strobe ib_cmp dec comparator
xdrv vccd 0 code0 code1 code2 code3 code4 half trk_in stb_in
+ c0 c1 c2 c3 c4 ch c0_n c1_n c2_n c3_n c4_n ch_n trk trk_n strobe soft soft_n firm firm_n drivers
cload vout 0 2p

* WIRING ESTIMATES
{wiring}
{rest}"""

BREAKS = """
* LOOP BREAKS
* Y3 takes vz's DC through a 1e9 s low-pass, with the test source on top. The low-pass is 1 ohm and
* 1e9 F behind a unity VCVS, which leaves vz unloaded; a 1e9 ohm low-pass on vz took three times the
* Newton iterations to find the operating point. vc and vz are held at AC ground through 1 F, which
* leaves their DC free, and the holding sources carry the Z currents.
elp lp_in 0 vz 0 1
rlp lp_in lowpass 1
clp lowpass 0 1e9
ey3 y3 y3_test lowpass 0 1
vy3 y3_test 0 dc 0 ac 0
cvc vc vc_test 1
vvc vc_test vcm dc 0 ac 0
cvz vz vz_test 1
vvz vz_test vcm dc 0 ac 0
ix1 0 nx1 dc 0 ac 0
ix2 0 vx2 dc 0 ac 0

.control
save v(vin) v(vcm) v(vc) v(nx1) v(vx2) v(vz) v(y3) v(vout) i(vvc) i(vvz) i(ey3)

* OPERATING POINT
* vcm is held ideal here, and the model puts its source impedance back.
alter rcm = 1m
op
let vx2_mv = (v(vx2) - v(vcm))*1e3
let vout_mv = (v(vout) - v(vcm))*1e3
let vc_mv = (v(vc) - v(vcm))*1e3
echo "op_vx2_mv = $&vx2_mv"
echo "op_vout_mv = $&vout_mv"
echo "op_vc_mv = $&vc_mv"

{tests}
.endc
.end
"""

TRANSIENT = """
.option klu

.control
set wr_singlescale
set wr_vecnames
* Fifteen digits, since steps a femtosecond apart print alike with the default nine
set numdgt=15
save v(vin) v(vout) v(vcm)
tran {step} {stop} {start} {step}
wrdata chain.txt v(vin) v(vout) v(vcm)
.endc
.end
"""

STAGE = """
* vc DRIVEN
* vc is driven at the model's own phasor for the code, so the integrator loop is open and the gain
* DDCC and the buffer alone carry the working swing. rcm keeps its 20 ohm in both analyses.
vvcd vc vcm dc {vc_dc} ac {vc_magnitude} {vc_phase} sin({vc_dc} {vc_amplitude} {frequency} 0 0 {vc_phase})

.option klu

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vin) v(vout) v(vcm) v(vx2)
alter @vin[acmag] = 1
ac lin 1 {frequency} {frequency}
let out = v(vout) - v(vcm)
let out_re = real(out)
let out_im = imag(out)
echo "stage_ac_re = $&out_re"
echo "stage_ac_im = $&out_im"
alter @vin[acmag] = 0
tran {step} {stop} {start} {tmax}
wrdata stage.txt v(vin) v(vout) v(vcm)
.endc
.end
"""

# Each test drives one source at 159 kHz with the others at AC zero; the bank tests repeat the vc
# test with one code line high.
TESTS = (
    ("vin", "@vin[acmag]", 1),
    ("vc", "@vvc[acmag]", 1),
    ("y3", "@vy3[acmag]", 1),
    ("x1", "@ix1[acmag]", 1e-6),
    ("x2", "@ix2[acmag]", 1e-6),
    ("vz", "@vvz[acmag]", 1),
)
PROBES = {"vin": "v(vin)", "vcm": "v(vcm)", "vc": "v(vc)", "x1": "v(nx1)", "x2": "v(vx2)",
          "vz": "v(vz)", "vout": "v(vout)", "ivc": "i(vvc)", "ivz": "i(vvz)", "iy3": "i(ey3)"}
BANK_LINES = (("c0", "vcode0"), ("c1", "vcode1"), ("c2", "vcode2"), ("c3", "vcode3"),
              ("c4", "vcode4"), ("ch", "vhalf"))


def probe_lines(test):
    lines = []
    for probe, vector in PROBES.items():
        name = f"{test}_{probe}"
        lines += [f"let {name}_re = real({vector})", f"let {name}_im = imag({vector})",
                  f'echo "{name}_re = $&{name}_re"',
                  f'echo "{name}_im = $&{name}_im"']
    return lines


def chain_tests(vdd):
    lines = []
    for test, source, level in TESTS:
        lines += [f"* TEST {test.upper()}", f"alter {source} = {level}",
                  f"ac lin 1 {EXCITATION_HZ:g} {EXCITATION_HZ:g}"]
        lines += probe_lines(test)
        lines += [f"alter {source} = 0", ""]
    lines.append("* BANK LINES, ONE AT A TIME, WITH vc DRIVEN")
    lines.append("alter @vvc[acmag] = 1")
    for line, source in BANK_LINES:
        lines += [f"alter @{source}[dc] = {vdd}", f"ac lin 1 {EXCITATION_HZ:g} {EXCITATION_HZ:g}"]
        lines += probe_lines(f"bank_{line}")
        lines += [f"alter @{source}[dc] = 0", ""]
    lines.append("alter @vvc[acmag] = 0")
    return "\n".join(lines)


def chain_circuit(header, netlist, root, vdd, title, code, closed, rest, half=False,
                  trk="0", stb="0"):
    levels = {f"code{bit}": f"{vdd:g}" if code >> bit & 1 else "0" for bit in range(5)}
    return CHAIN.format(
        title=title, header=header, netlist=netlist, vdd=f"{vdd:g}", half_vdd=f"{vdd / 2:g}",
        frequency=f"{EXCITATION_HZ:g}", half=f"{vdd:g}" if half else "0", trk=trk, stb=stb,
        y3="vz" if closed else "y3", wiring=wiring(os.path.join(root, "cells", "ocaqps.spice")),
        rest=rest, **levels)


def ac_deck(header, netlist, root, vdd):
    return chain_circuit(header, netlist, root, vdd, "ocaqps model: core, bank and buffer at 159 kHz",
                         0, False, BREAKS.format(tests=chain_tests(vdd)))


def transient_deck(header, netlist, root, vdd, code, settle_periods=1, fit_periods=2):
    period = 1 / EXCITATION_HZ
    control = TRANSIENT.format(step="10n", stop=f"{(settle_periods + fit_periods) * period:.9e}",
                               start=f"{(settle_periods - 0.5) * period:.9e}")
    return chain_circuit(header, netlist, root, vdd, f"ocaqps model: the chain at code {code}",
                         code, True, control)


def stage_deck(header, netlist, root, vdd, vc_phasor, vc_dc, settle_periods=1, fit_periods=2):
    """The gain DDCC and the buffer with vc driven, an AC point and a transient at the working swing."""
    period = 1 / EXCITATION_HZ
    control = STAGE.format(
        vc_dc=f"{vc_dc:.6e}", vc_magnitude=f"{abs(vc_phasor):.6e}",
        vc_phase=f"{math.degrees(cmath.phase(vc_phasor)):.6f}",
        vc_amplitude=f"{model.INPUT_PEAK * abs(vc_phasor):.6e}", frequency=f"{EXCITATION_HZ:g}",
        # A 40 ns step limit moved the stage's lag by 0.003 degree and h3 by 0.001 points against
        # 10 ns at tt, and KLU with it took the deck from 43 s to 14 s
        step="10n", tmax="40n", stop=f"{(settle_periods + fit_periods) * period:.9e}",
        start=f"{(settle_periods - 0.5) * period:.9e}")
    return chain_circuit(header, netlist, root, vdd,
                         "ocaqps model: gain DDCC and buffer at the working swing, vc driven",
                         0, True, control)


# PARAMETERS FROM THE AC DECK

def extract(text):
    """The chain's blocks from the AC deck's tests (see model.Integrator and model.GainStage)."""
    names = [f"{test}_{probe}" for test, _, _ in TESTS for probe in PROBES]
    names += [f"bank_{line}_{probe}" for line, _ in BANK_LINES for probe in PROBES]
    value = phasors(text, names, "chain AC deck")
    operating = figures(text, ["op_vx2_mv", "op_vout_mv", "op_vc_mv"], "chain AC deck")
    if abs(operating["op_vx2_mv"]) > 150 or abs(operating["op_vout_mv"] - operating["op_vx2_mv"]) > 150:
        raise BenchError(f"chain AC deck: vx2 at {operating['op_vx2_mv']:.4g} mV and vout at "
                         f"{operating['op_vout_mv']:.4g} mV from vcm, a latched or saturated DDCC2")
    injected = dict((test, level) for test, _, level in TESTS)

    # DDCC1
    z_in = value["x1_x1"] / injected["x1"]
    z_copy = value["x1_ivc"] / value["x1_x1"]  # -a / rx
    loaded = value["vin_ivc"] / value["vin_x1"]  # a times the X load
    a1 = z_in * (loaded - z_copy)
    rx1 = -a1 / z_copy
    x1_load = loaded / a1
    series1 = 1 + rx1 * x1_load
    integrator = model.Integrator(
        b13=value["vin_x1"] * series1 / value["vin_vin"],
        b2=-value["vc_x1"] * series1 / value["vc_vc"],
        a=a1, rx=rx1, x_load=x1_load,
        vc_node=(a1 * x1_load * value["vc_x1"] - value["vc_ivc"]) / value["vc_vc"],
        vc_from_vz=value["y3_ivc"] + value["vz_ivc"])

    # DDCC2
    z_in = value["x2_x2"] / injected["x2"]
    z_copy = value["x2_ivz"] / value["x2_x2"]
    loaded = value["y3_ivz"] / value["y3_x2"]
    a2 = z_in * (loaded - z_copy)
    rx2 = -a2 / z_copy
    x2_load = loaded / a2
    series2 = 1 + rx2 * x2_load
    # Closing Y3 on vz adds the Y3 gates' current, which the held Y3 drew from its own source.
    gates = {test: -value[f"{test}_iy3"] for test in ("vin", "vc", "y3", "vz")}
    gain_stage = model.GainStage(
        b1=value["vc_x2"] * series2 / value["vc_vc"],
        b2=-value["vin_x2"] * series2 / value["vin_vin"],
        b3=value["y3_x2"] * series2,
        a=a2, rx=rx2, x_load=x2_load,
        z_load=(-value["vz_ivz"] + gates["y3"] + gates["vz"]) / value["vz_vz"],
        z_from_vin=value["vin_ivz"] - gates["vin"] - loaded * value["vin_x2"],
        z_from_vc=value["vc_ivz"] - gates["vc"] - loaded * value["vc_x2"])

    # BANK AND BUFFER
    bank = model.Bank({line: (value["vc_ivc"] - value[f"bank_{line}_ivc"]) / value[f"bank_{line}_vc"]
                       for line, _ in BANK_LINES})
    buffer = value["y3_vout"] / value["y3_x2"]
    return integrator, gain_stage, bank, buffer


# DETECTOR DECK
# The S/H and comparator with their drivers, fed a synthetic output of known lag (the detector
# testbench's fixture). The flip is bracketed, widened once if it lies outside, and bisected.

DETECTOR = """ocaqps model: detector flip point, pedestal and sampling delays
.include {header}
.include {netlist}
.param lag=90 h3=0 per={{1/{frequency}}}
.include {root}/benches/detector.inc
.option klu

.control
save v(vdda) v(dec) v(vout) v(hold) v(trk_in) v(trk) v(trk_n) v(stb_in) v(xcmp.latch_p) v(xcmp.latch_n)
set tstop = 4.74u
let half = {vdd}/2

* DELAYS AND PEDESTAL, ONE DEGREE SHORT OF 90
alterparam lag = 89
reset
tran 1n $tstop 0 2n
let t_trk = -1
let t_n = -1
let t_p = -1
let t_stb = -1
let t_lat = 1
meas tran t_trk when v(trk_in)=$&half fall=1
meas tran t_n when v(trk)=$&half fall=1
meas tran t_p when v(trk_n)=$&half rise=1
meas tran t_stb when v(stb_in)=$&half rise=1
let latch_low = (v(xcmp.latch_p) + v(xcmp.latch_n) - abs(v(xcmp.latch_p) - v(xcmp.latch_n)))/2
meas tran t_lat when latch_low=$&half fall=1
let t_off = t_n
if t_p gt t_n
  let t_off = t_p
end
let t_held = t_off + 200n
let v_at_open = 0
let v_held = 0
meas tran v_at_open find v(vout) at=$&t_off
meas tran v_held find v(hold) at=$&t_held
let open_ns = (t_off - t_trk)*1e9
let decide_ns = (t_lat - t_stb)*1e9
let pedestal_mv = (v_held - v_at_open)*1e3
if (t_trk gt 0) and (t_n gt 0) and (t_p gt 0) and (t_stb gt 0) and (t_lat lt 1)
  echo "hold_open_ns = $&open_ns"
  echo "decision_ns = $&decide_ns"
  echo "pedestal_mv = $&pedestal_mv"
end

* BRACKET AND BISECTION
set low = {low}
set high = {high}
set bracketed = 0
repeat 2
  if $bracketed = 0
    alterparam lag = $low
    reset
    tran 1n $tstop 0 2n
    let short = v(dec)[length(v(dec)) - 1] gt v(vdda)[0]/2
    set short_low = "$&short"
    alterparam lag = $high
    reset
    tran 1n $tstop 0 2n
    let short = v(dec)[length(v(dec)) - 1] gt v(vdda)[0]/2
    set short_high = "$&short"
    if $short_low = 1 and $short_high = 0
      set bracketed = 1
    else
      set low = {wide_low}
      set high = {wide_high}
    end
  end
end
set count = 0
if $bracketed = 1
  let width = $high - $low
  while width gt {resolution}
    if $count ge 16
      break
    end
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam lag = $middle
    reset
    tran 1n $tstop 0 2n
    let short = v(dec)[length(v(dec)) - 1] gt v(vdda)[0]/2
    if short
      set low = $middle
    else
      set high = $middle
    end
    let width = $high - $low
    let count = $count + 1
    set count = "$&count"
  end
  let width = $high - $low
  if width le {resolution}
    let flip = ($low + $high)/2
    echo "flip_lag_deg = $&flip"
  end
end
.endc
.end
"""


def detector_deck(header, netlist, root, vdd):
    return DETECTOR.format(header=header, netlist=netlist, root=root, vdd=f"{vdd:g}",
                           frequency=f"{EXCITATION_HZ:g}", low=86, high=94, wide_low=60,
                           wide_high=120, resolution=0.05)


def detector_from(text):
    """Comparator threshold from the flip point at the fixture's 200 mV, less the delay's share."""
    found = figures(text, ["flip_lag_deg", "hold_open_ns", "decision_ns", "pedestal_mv"],
                    "detector deck")
    delay = 0.5e-9 * (found["hold_open_ns"] + found["decision_ns"])
    if not 0 < delay < 1e-6:
        raise BenchError(f"detector deck: sampling delay {1e9 * delay:.4g} ns")
    flip = math.radians(found["flip_lag_deg"])
    # 2 A cos(flip - w d) = offset - pedestal at A = 0.2 V
    margin = 2 * FIXTURE_PEAK * math.cos(flip - 2 * math.pi * EXCITATION_HZ * delay)
    pedestal = 1e-3 * found["pedestal_mv"]
    return model.Detector(offset=margin + pedestal, pedestal=pedestal, delay=delay), found


FIXTURE_PEAK = 0.2  # the detector fixture's synthetic output, V peak


# HARMONICS AND LARGE-SIGNAL LAG FROM THE CLOSED CHAIN

def closed_chain(path, settle_periods, fit_periods, harmonics=5):
    stop = (settle_periods + fit_periods) / EXCITATION_HZ
    table = read_table(path, stop)
    time, vin = table["time"], column(table, "v(vin)", path)
    output = measure.output_of(table, path)
    lag, gain, _ = measure.fit_pair(time, vin, output, fit_periods, label=path)
    _, amplitudes, phases, _ = sinefit.fit_harmonics(time, output, EXCITATION_HZ, fit_periods, harmonics)
    ratios = {}
    for order in range(3, harmonics + 1, 2):
        theta = math.radians(phases[order - 1] - order * phases[0])
        ratios[order] = amplitudes[order - 1] / amplitudes[0] * cmath.exp(1j * theta)
    return lag, gain, ratios


def stage_from(text, path, settle_periods=1, fit_periods=2):
    """Large-signal lag of the driven stage, transient against its own AC point, and its harmonics.

    The transient's fundamental over the AC phasor, both of vout about vcm per volt of vin, is the
    stage's own departure from small signal, so no figure of the closed chain enters the model.
    """
    small = phasors(text, ["stage_ac"], "stage deck")["stage_ac"]
    if abs(small) < 1:
        raise BenchError(f"stage deck: AC gain {abs(small):.3g}, the stage is dead or latched")
    lag, gain, ratios = closed_chain(path, settle_periods, fit_periods)
    small_lag = -math.degrees(cmath.phase(small))
    large_signal = sinefit.wrap_deg(lag - small_lag)
    record = {"stage_lag_deg": lag, "stage_ac_lag_deg": small_lag, "stage_gain_db": gain,
              "stage_ac_gain_db": 20 * math.log10(abs(small))}
    return large_signal, ratios, record


# MODEL RUN

VCM_SOURCE = 20.0  # ohm, the chain testbenches' vcm source


def build_chip(settings):
    directory, header, netlist, root, vdd = (
        settings[key] for key in ("dir", "header", "netlist", "root", "vdd"))
    ac_text = run_deck(directory, "chain_ac", ac_deck(header, netlist, root, vdd))
    integrator, gain_stage, bank, buffer = extract(ac_text)
    vc_dc = figures(ac_text, ["op_vc_mv"], "chain AC deck")["op_vc_mv"] / 1e3
    detector, detector_figures = detector_from(
        run_deck(directory, "detector", detector_deck(header, netlist, root, vdd)))
    chip = model.Chip(integrator, gain_stage, buffer, bank, detector, vcm_source=VCM_SOURCE)

    # The large-signal lag and the harmonics come from the gain DDCC and buffer driven alone at the
    # reset code's vc, which is also the code that the untrimmed rows read.
    code = model.RESET_CODE
    vc = model.nodes(chip, code)["vc"]
    text = run_deck(directory, "stage", stage_deck(header, netlist, root, vdd, vc, vc_dc))
    large_signal, ratios, stage = stage_from(text, os.path.join(directory, "stage.txt"))
    chip = model.Chip(integrator, gain_stage, buffer, bank, detector, ratios, large_signal, VCM_SOURCE)
    record = {"stage_code": code, **stage, "large_signal_deg": large_signal, **detector_figures}
    return chip, record


def chip_figures(chip):
    one, two = chip.integrator, chip.gain_stage
    omega = 2 * math.pi * EXCITATION_HZ
    values = {
        "ddcc1_b13": abs(one.b13), "ddcc1_b2": abs(one.b2), "ddcc1_a": abs(one.a),
        "ddcc1_rx_ohm": abs(one.rx), "r1_kohm": one.r1 / 1e3,
        "ddcc2_b1": abs(two.b1), "ddcc2_b2": abs(two.b2), "ddcc2_b3": abs(two.b3), "ddcc2_a": abs(two.a),
        "ddcc2_rx_ohm": abs(two.rx), "r2_kohm": two.r2 / 1e3, "r3_kohm": two.r3 / 1e3,
        "r3_over_r2": two.r3 / two.r2, "loop_gain": abs(two.loop_gain()),
        "loop_gain_deg": math.degrees(cmath.phase(two.loop_gain())),
        "buffer_lag_deg": -math.degrees(cmath.phase(chip.buffer)),
        "vc_fixed_pf": one.vc_node.imag / omega * 1e12,
        "unit_pf": chip.bank.capacitance("c0") * 1e12,
        "msb_pf": chip.bank.capacitance("c4") * 1e12,
        "half_unit_pf": chip.bank.capacitance("ch") * 1e12,
        "comparator_offset_mv": 1e3 * chip.detector.offset,
        "sample_delay_ns": 1e9 * chip.detector.delay,
    }
    for order, ratio in chip.harmonics.items():
        values[f"h{order}_pct"] = 100 * abs(ratio)
        values[f"h{order}_deg"] = math.degrees(cmath.phase(ratio))
    return values


def environment(program):
    settings = trim.environment(program)
    if settings is not None:
        settings["vdd"] = float(settings["vdd"])
    return settings


def report(prediction, chip, record):
    lines = {}
    calibration = prediction.calibration
    lines["cal_err"] = int(calibration.error)
    lines["code"] = calibration.code
    if prediction.lag_deg is not None:
        lines["lag_deg"] = prediction.lag_deg
        lines["residual_deg"] = prediction.lag_deg - 90
    lines["lag_untrimmed_deg"] = prediction.lag_untrimmed_deg
    lines["gain_untrimmed_db"] = prediction.gain_untrimmed_db
    lines["balance_deg"] = prediction.balance_deg
    lines.update(chip_figures(chip))
    lines.update(record)
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")


def model_mc(arguments):
    settings = environment("model_mc")
    if settings is None:
        return 2
    try:
        chip, record = build_chip(settings)
        prediction = model.predict(chip)
    except (BenchError, WaveformError, model.ModelError, OSError) as error:
        print(f"model_mc: {error}", file=sys.stderr)
        return 1
    report(prediction, chip, record)
    return 0



# TRANSISTOR REFERENCE
# model_check compares the model with a calibration on transistors at the same corner. The
# calibrate testbench runs the whole chain with the co-simulated logic from reset. The stand-in
# runs the same search in Python, each frame a transient of the analog chain with the code and
# half unit on fixed levels and the hold and strobe lines clocked as the logic drives them.

FRAME = """
.option klu

.control
save v(dec) v(vdda)
tran 10n {stop} 0 10n
let level = v(dec)[length(v(dec)) - 1]
echo "decision_level = $&level"
.endc
.end
"""


def frame_deck(settings, code, half, periods=2):
    period = 1 / EXCITATION_HZ
    vdd = settings["vdd"]
    track = f"pulse(0 {vdd:g} 0 0.3n 0.3n {period / 4 - 0.3e-9:.9e} {period:.9e})"
    strobe = f"pulse(0 {vdd:g} {0.75 * period:.9e} 0.3n 0.3n {period / 4 - 0.6e-9:.9e} {period:.9e})"
    return chain_circuit(settings["header"], settings["netlist"], settings["root"], vdd,
                         f"ocaqps model check: decision frame at code {code}, half {int(half)}",
                         code, True, FRAME.format(stop=f"{periods * period:.9e}"), half=half,
                         trk=track, stb=strobe)


def transistor_decision(settings, code, half):
    name = f"frame_code{code}_half{int(half)}"
    found = figures(run_deck(settings["dir"], name, frame_deck(settings, code, half)),
                    ["decision_level"], name)
    level = found["decision_level"]
    if 0.1 * settings["vdd"] < level < 0.9 * settings["vdd"]:
        raise BenchError(f"{name}: dec at {level:.3f} V, not a logic level")
    return level > settings["vdd"] / 2


def standin_calibration(settings):
    calibration = model.calibrate(lambda code, half: transistor_decision(settings, code, half))
    if calibration.error:
        return calibration.code, None
    run_deck(settings["dir"], "reference_fit",
             transient_deck(settings["header"], settings["netlist"], settings["root"], settings["vdd"],
                            calibration.code))
    lag, _, _ = closed_chain(os.path.join(settings["dir"], "chain.txt"), 1, 2)
    return calibration.code, lag


STOP = re.compile(r"^let tstop = (\d+)\*period$", re.MULTILINE)


def calibrate_deck(settings):
    """benches/calibrate.sp with the listed cells taken from signoff's netlist, and its length."""
    with open(os.path.join(settings["root"], "benches", "calibrate.sp")) as handle:
        text = handle.read()
    stop = STOP.findall(text)
    if len(stop) != 1:
        raise BenchError("benches/calibrate.sp: no single 'let tstop = N*period' line")
    lines = text.splitlines()
    body = [line.replace("$ROOT", settings["root"]) for line in lines[1:]
            if not re.match(r"\.include\s+\$ROOT/cells/apf_core\.spice", line)]
    deck = "\n".join([lines[0], f".include {settings['header']}", f".include {settings['netlist']}"]
                      + body) + "\n"
    return deck, int(stop[0])


def calibrate_calibration(settings):
    directory = os.path.join(settings["dir"], "calibrate")
    os.makedirs(directory, exist_ok=True)
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write(trim.SPICEINIT)
    deck, periods = calibrate_deck(settings)
    run_deck(directory, "calibrate", deck, timeout=1800)
    options = types.SimpleNamespace(dir=directory, stop_periods=periods, stop_us=None,
                                    periods=2, vdd=settings["vdd"], reset_at=0.875 / EXCITATION_HZ)
    found = measure.calibrate(options)
    if found["cal_done"] != 1 or found["cal_err"] != 0 or "lag_deg" not in found:
        raise BenchError(f"calibrate: cal_done {found['cal_done']}, cal_err {found['cal_err']}, "
                         f"no lag from the transistors")
    return found["code"], found["lag_deg"]


REFERENCES = {"standin": standin_calibration, "calibrate": calibrate_calibration}


def model_check(arguments):
    settings = environment("model_check")
    if settings is None:
        return 2
    try:
        chip, record = build_chip(settings)
        prediction = model.predict(chip)
        if prediction.lag_deg is None:
            raise BenchError("the model raises cal_err, so it has no calibrated lag to compare")
        code, lag = REFERENCES[arguments.reference](settings)
        if lag is None:
            raise BenchError("the transistors' search raised cal_err")
    except (BenchError, WaveformError, model.ModelError, OSError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1
    report(prediction, chip, record)
    print(f"transistor_code = {code}")
    print(f"transistor_lag_deg = {lag:.6g}")
    print(f"lag_error_deg = {abs(prediction.lag_deg - lag):.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocaqps.modelbench")
    parser.add_argument("bench", choices=["mc", "check"])
    parser.add_argument("--reference", choices=sorted(REFERENCES), default="calibrate",
                        help="model_check's transistor calibration")
    arguments = parser.parse_args(argv)
    if arguments.bench == "check":
        return model_check(arguments)
    return model_mc(arguments)


if __name__ == "__main__":
    sys.exit(main())
