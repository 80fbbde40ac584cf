"""The layout note's tables, printed as markdown from the build and the last apf_core sign-off run."""
import json
import math
import os
import re
import subprocess
import tempfile

from apf_core import Mim, floorplan

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/magic/sky130A.magicrc")
RUN = "build/signoff/apf_core"
DEVICES = "build/layout/devices"

# The kit's model: 2 fF/um2 on the plate grown by 0.15 um each way
AREA_FF = 2.0
GROWTH = 0.15

EXTRACT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o {cell}.spice
quit -noprompt
"""


def lone_mim(cell):
    """Magic's extraction of one MIM cell alone: the device's size and the capacitance beside it
    between the two plates."""
    with tempfile.TemporaryDirectory() as work:
        with open(os.path.join(work, "extract.tcl"), "w") as handle:
            handle.write(EXTRACT.format(gds=os.path.abspath(f"{DEVICES}/{cell}.gds"), cell=cell))
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "extract.tcl"],
                       cwd=work, capture_output=True, check=True, timeout=300)
        with open(os.path.join(work, f"{cell}.spice")) as handle:
            text = handle.read()
    device = re.search(r"^X\S* (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 l=(\S+) w=(\S+)", text, re.MULTILINE)
    if device is None:
        raise RuntimeError(f"{cell}: no MIM device in the extraction")
    top, bottom = device.group(1), device.group(2)
    beside = [float(value[:-1]) for a, b, value in re.findall(r"^C\S* (\S+) (\S+) (\S+f)$", text, re.MULTILINE)
              if {a, b} == {top, bottom}]
    if len(beside) != 1:
        raise RuntimeError(f"{cell}: {len(beside)} plate-to-plate capacitors beside the device")
    return float(device.group(4)), float(device.group(3)), beside[0]


def mim_table():
    pieces = {}
    for row in floorplan("cells")[1]:
        for device in row:
            if isinstance(device, Mim):
                key = (device.cell, device.w, device.top, device.bottom)
                pieces[key] = pieces.get(key, 0) + 1
    print("| MIM | plates | pieces | drawn size (um) | model (fF) | extracted beside it (fF) | per um2 of plate (fF) | share of the model |")
    print("|---|---|---|---|---|---|---|---|")
    for (cell, size, top, bottom), count in sorted(pieces.items(), key=lambda item: -item[0][1]):
        w, l, beside = lone_mim(cell)
        model = AREA_FF * (w + GROWTH) * (l + GROWTH)
        print(f"| {cell} | {top}, {bottom} | {count} | {w:g} | {model * count:.1f} | {beside * count:.1f} | "
              f"{beside / (w * l):.4f} | {100 * beside / model:.1f} % |")


def node_table():
    with open(f"{RUN}/netlists/apf_core.spice") as handle:
        caps = re.findall(r"^C\S* (\S+) (\S+) (\S+)$", handle.read(), re.MULTILINE)
    groups = {"x1 with xs1": {"x1", "xs1"}, "vc": {"vc"}, "x2 with xs2": {"x2", "xs2"}, "z2 with y3": {"z2", "y3"}}
    print("| node | to vssa | to vdda | to vcm | total |")
    print("|---|---|---|---|---|")
    for label, nets in groups.items():
        sums = {"vssa": 0.0, "vdda": 0.0, "vcm": 0.0, "total": 0.0}
        for a, b, value in caps:
            if (a in nets) == (b in nets):
                continue
            other = b if a in nets else a
            femto = float(value) * 1e15
            sums["total"] += femto
            if other in sums:
                sums[other] += femto
        print(f"| {label} | {sums['vssa']:.1f} | {sums['vdda']:.1f} | {sums['vcm']:.1f} | {sums['total']:.1f} |")


def check_table():
    with open(f"{RUN}/report.json") as handle:
        report = json.load(handle)
    with open(f"{RUN}/cells/apf_core/netgen.out") as handle:
        netgen = handle.read()
    devices = re.search(r"Number of devices: (\d+)", netgen).group(1)
    nets = re.search(r"Number of nets: (\d+)", netgen).group(1)
    matched = "match" if "Circuits match uniquely" in netgen else "no match"
    figures = report["figures"]
    print("| check | result |")
    print("|---|---|")
    print(f"| verdict | {report['verdict']} |")
    print(f"| LVS | {matched}, {devices} devices and {nets} nets after netgen's parallel merging |")
    print(f"| extraction | {figures['apf_core.wiring_fF']:.0f} fF of wiring capacitance in all |")
    print(f"| area | {figures['apf_core.area_um2']:.0f} um2 |")
    print(f"| core_gain at the worst corner | {figures['spec.core_gain']:.2f} dB |")


if __name__ == "__main__":
    check_table()
    print()
    node_table()
    print()
    mim_table()
