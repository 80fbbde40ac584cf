#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd")
LIBERTY = os.path.join(CELLS, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
CELL_SPICE = os.path.join(CELLS, "spice", "sky130_fd_sc_hd.spice")
INTERFACE = os.path.join(ROOT, "rtl", "ocaqps_ctrl_cosim.spice")

SUPPLY = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vssd", "VNB": "vssd"}
WIRE_FF = 2  # the flow's routed nets of this block average 1.6 fF
DONT_USE = ["*probe*", "*lpflow*", "*clkdly*", "*dlygate*", "*dlymetal*"]

SYNTH = """
read_liberty -lib {lib}
read_slang {rtl} --top ocaqps_ctrl
hierarchy -check -top ocaqps_ctrl
synth -flatten -top ocaqps_ctrl
dfflibmap -liberty {lib} {dont_use}
abc -liberty {lib} {dont_use}
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert
stat -liberty {lib}
write_json {json}
"""


def subckt_ports(path, name=None):
    """Port lists of the .subckt cards in a SPICE file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", open(path).read())
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and (name is None or words[1] == name):
            ports[words[1]] = words[2:]
    return ports


ROUTED = """
read_liberty -lib {lib}
read_verilog {netlist}
hierarchy -check -top ocaqps_ctrl
write_json {json}
"""


def run_yosys(template, name, work, **fields):
    """Run one yosys script from a template and return the modules of the JSON that it writes."""
    json_path = os.path.join(work, f"{name}.json")
    script_path = os.path.join(work, f"{name}.ys")
    with open(script_path, "w") as handle:
        handle.write(template.format(lib=LIBERTY, json=json_path, **fields))
    log = os.path.join(work, f"{name}.log")
    result = subprocess.run(["yosys", "-q", "-l", log, "-s", script_path])
    if result.returncode != 0:
        sys.exit(f"yosys failed, see {log}")
    return json.load(open(json_path))["modules"]


def read_routed(netlist, work):
    """The flow's final netlist, clock tree and hold buffers included."""
    return run_yosys(ROUTED, "routed", work, netlist=netlist)


def synthesise(rtl, work):
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    return run_yosys(SYNTH, "synth", work, rtl=rtl, dont_use=dont_use)


def net_names(module, pins):
    """Name each bit after the interface pin it reaches (code_in[3] as code_in3), others n<bit>."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            pin = port if len(bits) == 1 else f"{port}{index}"
            if not isinstance(bit, int):
                sys.exit(f"port bit {pin} is tied to {bit!r}")
            if bit in names:
                sys.exit(f"ports {names[bit]} and {pin} share one net")
            names[bit] = pin
    missing = [pin for pin in pins[2:] if pin not in names.values()]
    if missing:
        sys.exit("the RTL lacks interface pins: " + " ".join(missing))
    extra = [pin for pin in names.values() if pin not in pins]
    if extra:
        sys.exit("the RTL has pins outside the interface: " + " ".join(extra))
    return names


def write_spice(modules, pins, path, source, routed):
    module = modules["ocaqps_ctrl"]
    library = subckt_ports(CELL_SPICE)
    names = net_names(module, pins)
    lines = [
        f"* ocaqps_ctrl from {os.path.relpath(source, ROOT)} by flow/gates.py: the "
        + ("routed netlist of the OpenROAD flow, clock tree and hold buffers included," if routed
           else "synthesised netlist, not placed or routed,"),
        "* as sky130_fd_sc_hd cells with estimated wire loads. Generated, do not edit.",
        f".subckt ocaqps_ctrl {' '.join(pins)}",
        "",
        "* CELLS",
    ]
    nets = set()
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in library:
            sys.exit(f"{kind} is not in the kit's cell SPICE")
        nodes = []
        for pin in library[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None and modules[kind]["ports"][pin]["direction"] == "output":
                nodes.append(f"open{index}_{pin.lower()}")
                continue
            if bits is None or len(bits) != 1 or not isinstance(bits[0], int):
                sys.exit(f"{cell_name} ({kind}): pin {pin} is unconnected or constant")
            node = names.get(bits[0], f"n{bits[0]}")
            nodes.append(node)
            nets.add(node)
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines += ["", "* WIRE LOADS"]
    for node in sorted(nets):
        lines.append(f"cw_{node} {node} vssd {WIRE_FF}f")
    lines += ["", ".ends ocaqps_ctrl", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return len(module["cells"])


def main():
    parser = argparse.ArgumentParser(description="ocaqps_ctrl as a SPICE subcircuit of sky130_fd_sc_hd cells")
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "ocaqps_ctrl.sv"))
    parser.add_argument("--routed", help="the flow's final netlist (6_final.v) in place of a fresh synthesis")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "logic", "ocaqps_ctrl_gates.spice"))
    args = parser.parse_args()

    pins = subckt_ports(INTERFACE, "ocaqps_ctrl").get("ocaqps_ctrl")
    if not pins or pins[:2] != ["vccd", "vssd"]:
        sys.exit(f"no ocaqps_ctrl subcircuit with vccd vssd first in {INTERFACE}")

    out_dir = os.path.dirname(os.path.abspath(args.out))
    os.makedirs(out_dir, exist_ok=True)
    work = os.path.join(out_dir, "synth")
    os.makedirs(work, exist_ok=True)
    if args.routed:
        source = os.path.abspath(args.routed)
        modules = read_routed(source, work)
    else:
        source = os.path.abspath(args.rtl)
        modules = synthesise(source, work)
    count = write_spice(modules, pins, args.out, source, bool(args.routed))
    print(f"{args.out}: {count} cells")


if __name__ == "__main__":
    main()
