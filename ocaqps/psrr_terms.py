import argparse
import cmath
import math
import os
import re
import sys

from . import trim

DECK = os.path.join("benches", "psrr_terms.sp")
PORTS = "vdda1 vdda2 vssa vin vcm vc x1 xs1 x2 xs2 z2 y3 ib_int ib_gain"

# Nets that mark an element of apf_core as DDCC2's; every other element on vdda is DDCC1's, which
# puts vc's and the inputs' own capacitance to vdda with DDCC1.
DDCC2_NETS = {"x2", "xs2", "z2", "y3", "ib_gain"}

RUNS = ("ddcc1", "ddcc2", "buf", "bias", "detector", "vccd", "servo", "references", "vc_probe",
        "ideal_fixed", "ideal_derived")
SUPPLY_TERMS = ("ddcc1", "ddcc2_vc", "ddcc2_own", "buf", "bias", "detector", "vccd", "servo")
VALUE = re.compile(r"^(\S+) = (\S+)\s*$", re.MULTILINE)


class TermsError(RuntimeError):
    pass


# SPLIT CORE

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def is_ddcc2(nodes):
    return any(node.startswith("xd2_") or node in DDCC2_NETS for node in nodes)


def split_core(netlist_text):
    """apf_core as apf_core_split, with its vdda shared out between DDCC1 (vdda1) and DDCC2 (vdda2)."""
    lines = logical_lines(netlist_text)
    start = [index for index, line in enumerate(lines)
             if re.match(r"\.subckt\s+apf_core\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise TermsError("the netlist holds no single apf_core")
    end = next((index for index in range(start[0], len(lines))
                if re.match(r"\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise TermsError("apf_core has no .ends")
    ports = lines[start[0]].split()[2:]
    if ports != PORTS.replace("vdda1 vdda2", "vdda").split():
        raise TermsError(f"apf_core's ports changed: {' '.join(ports)}")

    body = []
    counts = {"vdda1": 0, "vdda2": 0}
    for line in lines[start[0] + 1:end]:
        fields = line.split()
        if not fields or fields[0].startswith("*") or "vdda" not in fields:
            body.append(line)
            continue
        kind = fields[0][0].lower()
        if kind == "x":
            nodes = [field for field in fields[1:-1] if "=" not in field]
            nodes = [node for node in nodes if not node.startswith("sky130_fd_pr__")
                     and node not in ("ddcc_int", "ddcc_gain")]
        elif kind == "c":
            nodes = fields[1:3]
        else:
            raise TermsError(f"unexpected element on vdda: {fields[0]}")
        supply = "vdda2" if is_ddcc2(nodes) else "vdda1"
        counts[supply] += 1
        body.append(" ".join(supply if field == "vdda" else field for field in fields))
    if not counts["vdda1"] or not counts["vdda2"]:
        raise TermsError(f"vdda split left a side empty: {counts}")
    return "\n".join([f".subckt apf_core_split {PORTS}"] + body + [".ends apf_core_split", ""]), counts


# RUN

def parse(output):
    """Each run's output and vc of copy a, and output of copy b, as phasors."""
    runs = {}
    parts = re.split(r"^run (\w+) = 1\s*$", output, flags=re.MULTILINE)
    for name, text in zip(parts[1::2], parts[2::2]):
        found = dict(VALUE.findall(text))
        try:
            numbers = {key: float(found[key]) for key in
                       ("real(out_a)", "imag(out_a)", "real(v(vc_a))", "imag(v(vc_a))",
                        "real(out_b)", "imag(out_b)")}
        except (KeyError, ValueError):
            raise TermsError(f"run {name}: a phasor is missing or garbled") from None
        if not all(math.isfinite(number) for number in numbers.values()):
            raise TermsError(f"run {name}: a phasor is not finite")
        runs[name] = {
            "out_a": complex(numbers["real(out_a)"], numbers["imag(out_a)"]),
            "vc_a": complex(numbers["real(v(vc_a))"], numbers["imag(v(vc_a))"]),
            "out_b": complex(numbers["real(out_b)"], numbers["imag(out_b)"]),
        }
    missing = [name for name in RUNS if name not in runs]
    if missing:
        raise TermsError(f"no output for run {', '.join(missing)}")
    return runs


def terms(runs, servo_built):
    vc_gain = runs["vc_probe"]["out_a"] / runs["vc_probe"]["vc_a"]
    found = {
        "ddcc1": runs["ddcc1"]["out_a"],
        "ddcc2_vc": vc_gain * runs["ddcc2"]["vc_a"],
        "buf": runs["buf"]["out_a"],
        "bias": runs["bias"]["out_a"],
        "detector": runs["detector"]["out_a"],
        "vccd": runs["vccd"]["out_a"],
        "references": runs["references"]["out_a"],
    }
    found["ddcc2_own"] = runs["ddcc2"]["out_a"] - found["ddcc2_vc"]
    if servo_built:
        found["servo"] = runs["servo"]["out_a"]
    elif abs(runs["servo"]["out_a"]) > 0:
        raise TermsError("the servo slot is empty but its supply reaches the output")
    fixed = sum(found[name] for name in SUPPLY_TERMS if name in found)
    found["fixed"] = fixed
    found["derived"] = fixed + found["references"]
    found["ideal_fixed"] = runs["ideal_fixed"]["out_b"]
    found["ideal_derived"] = runs["ideal_derived"]["out_b"]
    return found, vc_gain


def decibels(value):
    if value == 0:
        raise TermsError("a term is exactly zero, which a connected path never gives")
    return 20 * math.log10(abs(value))


def run(directory, header, netlist, root):
    with open(netlist) as handle:
        core, counts = split_core(handle.read())
    with open(os.path.join(directory, "apf_core_split.spice"), "w") as handle:
        handle.write(core)
    with open(os.path.join(root, DECK)) as handle:
        deck = handle.read()
    title, rest = deck.split("\n", 1)
    servo_built = re.search(r"^x\w*\s.*\bdc_servo\s*$", rest, re.MULTILINE | re.IGNORECASE) is not None
    text = (f"{title}\n.include {header}\n.include {netlist}\n.include apf_core_split.spice\n" + rest)
    output = trim.run_deck(directory, "psrr_terms", text)
    level = re.search(r"^op_vout_a_mv = (\S+)$", output, re.MULTILINE)
    if level is None or abs(float(level.group(1))) > 150:
        raise TermsError("the output is not at its working point")
    found, vc_gain = terms(parse(output), servo_built)
    return found, vc_gain, counts, float(level.group(1)), servo_built


def main_run(arguments):
    settings = trim.environment("psrr_terms")
    if settings is None:
        return 2
    try:
        found, vc_gain, counts, level, servo_built = run(
            settings["dir"], settings["header"], settings["netlist"], settings["root"])
    except (TermsError, trim.SimulationError) as error:
        print(f"psrr_terms: {error}", file=sys.stderr)
        return 1
    print(f"split: {counts['vdda1']} elements on DDCC1's vdda, {counts['vdda2']} on DDCC2's")
    if not servo_built:
        print("servo: no dc_servo in the deck, so no servo term")
    print(f"op_vout_mv = {level:.4g}")
    print(f"vc_gain_db = {decibels(vc_gain):.4f}")
    print(f"vc_gain_deg = {math.degrees(cmath.phase(vc_gain)):.2f}")
    for name, value in found.items():
        print(f"{name}_db = {decibels(value):.4f}")
        print(f"{name}_deg = {math.degrees(cmath.phase(value)):.2f}")
    for name in ("fixed", "derived", "ideal_fixed", "ideal_derived"):
        print(f"psrr_{name}_db = {-decibels(found[name]):.4f}")
    return 0


# TABLE

COLUMNS = (("ddcc1", "DDCC1 path"), ("ddcc2_vc", "DDCC2 via vc"), ("ddcc2_own", "DDCC2 X2/Z2 copy"),
           ("buf", "out_buf"), ("bias", "bias lines"), ("detector", "bank and detector"),
           ("vccd", "drivers on vccd"), ("servo", "servo"), ("references", "references"))


def read_figures(path):
    with open(path) as handle:
        return {name: float(value) for name, value in VALUE.findall(handle.read())}


def main_table(arguments):
    rows = {}
    for corner in arguments.corners:
        path = os.path.join(arguments.runs, "spec", "psrr_terms", corner, "command.log")
        try:
            rows[corner] = read_figures(path)
        except OSError:
            print(f"psrr_terms: no run at {corner} ({path})", file=sys.stderr)
            return 1
    print("| term | " + " | ".join(rows) + " |")
    print("|---|" + "---|" * len(rows))
    for name, label in COLUMNS:
        cells = []
        for figures in rows.values():
            if f"{name}_db" in figures:
                cells.append(f"{figures[f'{name}_db']:.1f} dB, {figures[f'{name}_deg']:.0f} deg")
            else:
                cells.append("not built")
        print(f"| {label} | " + " | ".join(cells) + " |")
    for name, label in (("fixed", "rejection, fixed references"),
                        ("derived", "rejection, derived references"),
                        ("ideal_fixed", "rejection, ideal bias, fixed references"),
                        ("ideal_derived", "rejection, ideal bias, derived references")):
        print(f"| {label} | " + " | ".join(f"{figures[f'psrr_{name}_db']:.2f} dB"
                                           for figures in rows.values()) + " |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ocaqps.psrr_terms")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run", help="one corner, under signoff")
    table = commands.add_parser("table", help="a markdown table of one signoff sim folder's runs")
    table.add_argument("runs", help="the folder given to signoff sim --out")
    table.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)
    return main_run(arguments) if arguments.command == "run" else main_table(arguments)


if __name__ == "__main__":
    sys.exit(main())
