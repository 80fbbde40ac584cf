import argparse
import os
import re
import subprocess
import sys

from .measure import EXCITATION_HZ, lag_and_gain
from .waveform import WaveformError

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""

BODY = """
.param fexc=159k amp=20m cal=0 code={code} code_late={code} t_late=1 t_rst={{0.875/fexc}} servo_skew=0

* SUPPLIES AND REFERENCES
vdda vdda 0 {{vdd}}
vccd vccd 0 {{vdd}}
vcm vcm_src 0 {{vdd/2}}
vindc vin_dc 0 {{vdd/2}}
ibias vdda ibias 10u

.include {root}/rtl/ocaqps_ctrl_cosim.spice
.model ocaqps_ctrl_sim d_cosim simulation="{root}/build/cosim/ocaqps_ctrl.so"
.include {root}/cells/ocaqps.spice
.include {root}/benches/chain.inc
"""

DECISION_CONTROL = """
.option klu

.control
save v(decision)
tran 10n {stop} 0 20n
meas tran level find v(decision) at={stop}
echo "decision_level = $&level"
.endc
.end
"""

FIT_CONTROL = """
.option klu

.control
set wr_singlescale
set wr_vecnames
* Fifteen digits, since steps a femtosecond apart print alike with the default nine
set numdgt=15
save v(vin) v(vout) v(vcm)
tran 5n {stop} {start} 10n
wrdata {table} v(vin) v(vout) v(vcm)
.endc
.end
"""

BITS = (16, 8, 4, 2, 1)


class SimulationError(RuntimeError):
    pass


def run_deck(directory, name, text, timeout=1800):
    path = os.path.abspath(os.path.join(directory, name + ".sp"))
    with open(path, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", path], cwd=directory, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    with open(os.path.join(directory, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    return result.stdout


def deck(header, netlist, root, code, control):
    return (f"ocaqps trim at code {code}\n.include {header}\n.include {netlist}\n"
            + BODY.format(code=code, root=root) + control)


def decide(directory, header, netlist, root, code, periods, vdd):
    """True when the comparator finds the lag short of 90 degrees at this code."""
    stop = (periods + 0.125) / EXCITATION_HZ
    output = run_deck(directory, f"decision_code{code}",
                      deck(header, netlist, root, code, DECISION_CONTROL.format(stop=stop)))
    found = re.findall(r"^decision_level = (\S+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"code {code}: no decision level in the ngspice output")
    level = float(found[0])
    if 0.1 * vdd < level < 0.9 * vdd:
        raise SimulationError(f"code {code}: decision pin at {level:.3f} V, not a logic level")
    return level > 0.5 * vdd


def search(decision):
    """Truncating SAR: keep each bit while the lag is still short of 90 degrees."""
    code = 0
    for bit in BITS:
        if decision(code | bit):
            code |= bit
    return code


def fit(directory, header, netlist, root, code, periods, fit_periods):
    table_name = f"fit_code{code}.txt"
    stop = periods / EXCITATION_HZ
    start = (periods - fit_periods - 1) / EXCITATION_HZ
    run_deck(directory, f"fit_code{code}", deck(
        header, netlist, root, code, FIT_CONTROL.format(stop=stop, start=start, table=table_name)))
    return lag_and_gain(os.path.join(directory, table_name), fit_periods, stop)


def environment(program):
    """What signoff hands a command bench, with the run folder's .spiceinit written; None outside signoff."""
    try:
        settings = {key: os.environ[f"SIGNOFF_{key.upper()}"]
                    for key in ("dir", "header", "netlist", "vdd", "corner")}
    except KeyError as error:
        print(f"{program}: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return None
    settings["root"] = os.getcwd()
    with open(os.path.join(settings["dir"], ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    return settings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocaqps.trim")
    parser.add_argument("--periods", type=int, default=5, help="excitation periods a decision run")
    parser.add_argument("--fit-periods", type=int, default=2)
    arguments = parser.parse_args(argv)
    settings = environment("trim")
    if settings is None:
        return 2
    directory, header, netlist, root = (settings[key] for key in ("dir", "header", "netlist", "root"))
    vdd = float(settings["vdd"])

    try:
        code = search(lambda trial: decide(directory, header, netlist, root, trial, arguments.periods, vdd))
        lag, gain = fit(directory, header, netlist, root, code, arguments.periods + 1,
                        arguments.fit_periods)
    except (SimulationError, WaveformError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"lag_deg = {lag:.6g}")
    print(f"gain_db = {gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
