"""Draws apf_core from Magic's sky130 device cells with klayout.db."""

import math
import sys

import klayout.db as db

# Wiring plan: metal 1 stays inside the devices, metal 2 runs horizontal tracks along each row,
# and metal 3 runs vertical trunks in a spine on the core's centre line. The MIMs keep clear of
# the spine, since their bottom plates are on metal 3.

# LAYERS
LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NWELL, BOUNDARY = (64, 20), (235, 4)
TEXT = {M2: (69, 5), M3: (70, 5)}

TRACK = 0.3       # metal 2 track width
PITCH = 0.6       # track pitch
TRUNK = 0.4       # metal 3 trunk width
TRUNK_PITCH = 0.8
EDGE = 0.16       # via centre to the end of a metal 1 terminal
ROW_GAP = 2.5     # ring to the next row's ring, clear of wells and implants
GROUP_GAP = 2.0   # between device groups of unlike height in one row
MIM_CLEAR = 1.7   # MIM bottom plate to other metal 3

# X sides to the left of the spine and Z sides to the right, DDCC2's outermost
SPINE_LEFT = ["x2", "xs2", "x1", "xs1", "vin", "ib_int"]
SPINE_RIGHT = ["ib_gain", "vcm", "vc", "y3", "z2"]
PORTS = ["vdda", "vssa", "vin", "vcm", "vc", "x1", "xs1", "x2", "xs2", "z2", "y3", "ib_int", "ib_gain"]


# DEVICES
class Mos:
    def __init__(self, kind, w, l, nf, d, g, s, b):
        self.kind, self.w, self.l, self.nf = kind, w, l, nf
        self.nets = {"d": d, "g": g, "s": s, "b": b}

    @property
    def cell(self):
        return cellname(self.kind, self.w / self.nf, self.l, "nf", self.nf)

    def gencell(self):
        return (self.cell, "sky130_fd_pr__" + self.kind,
                f"w {self.w / self.nf:g} l {self.l:g} nf {self.nf} viagb 100")


class Res:
    """One gencell of parallel stripes; ends lists (bottom, top) nets a stripe."""

    def __init__(self, w, l, ends, body):
        self.w, self.l, self.ends, self.body = w, l, ends, body

    @property
    def cell(self):
        return cellname("res_high_po", self.w, self.l, "nx", len(self.ends))

    def gencell(self):
        width = f"{self.w:.2f}".replace(".", "p")
        return (self.cell, "sky130_fd_pr__res_high_po_" + width,
                f"w {self.w:g} l {self.l:g} nx {len(self.ends)} viagl 100 viagr 100")


class Mim:
    def __init__(self, w, l, top, bottom, side):
        self.w, self.l, self.top, self.bottom, self.side = w, l, top, bottom, side

    @property
    def cell(self):
        return cellname("mim", self.w, self.l)

    def gencell(self):
        return (self.cell, "sky130_fd_pr__cap_mim_m3_1", f"w {self.w:g} l {self.l:g}")


def cellname(*parts):
    return "_".join(f"{p:g}" if isinstance(p, float) else str(p) for p in parts).replace(".", "p")


def nmos(w, l, nf, d, g, s, b="vssa", lvt=False):
    return Mos("nfet_01v8_lvt" if lvt else "nfet_01v8", w, l, nf, d, g, s, b)


def pmos(w, l, nf, d, g, s="vdda", b="vdda", lvt=False):
    return Mos("pfet_01v8_lvt" if lvt else "pfet_01v8", w, l, nf, d, g, s, b)


def series(w, l, first, last, prefix, count, body="vssa", dummies=1):
    """Stripes joined end to end, alternately at the top and the bottom, with dummies outside."""
    nodes = [first] + [f"{prefix}{i}" for i in range(1, count)] + [last]
    ends = [(body, body)] * dummies
    for i in range(count):
        ends.append((nodes[i + 1], nodes[i]) if i % 2 == 0 else (nodes[i], nodes[i + 1]))
    return Res(w, l, ends + [(body, body)] * dummies, body)


# FLOORPLAN
# Rows from the bottom up, each listed left to right and centred on the spine.
def quad(pair_a, pair_b, order):
    return [pair_a if c == "a" else pair_b for c in order]


def ddcc1():
    def a(): return nmos(25, 1, 2, "d1_na", "vin", "d1_ta", lvt=True)  # Y1
    def b(): return nmos(25, 1, 2, "d1_nb", "vc", "d1_ta", lvt=True)   # Y2
    def c(): return nmos(25, 1, 2, "d1_na", "vin", "d1_tb", lvt=True)  # Y3
    def d(): return nmos(25, 1, 2, "d1_nb", "xs1", "d1_tb", lvt=True)  # X sense
    return [
        # X and Z outputs, sinks
        [nmos(16, 8, 2, "x1", "ib_int", "vssa"), nmos(16, 8, 2, "vc", "ib_int", "vssa")],
        # bias and tails
        [nmos(10, 2, 2, "d1_ta", "ib_int", "vssa"), nmos(10, 2, 2, "ib_int", "ib_int", "vssa"),
         nmos(10, 2, 2, "d1_tb", "ib_int", "vssa")],
        # input quads, common-centroid over two rows
        [f() for f in (a, b, b, a, c, d, d, c)],
        [f() for f in (b, a, a, b, d, c, c, d)],
        # mirror load
        [pmos(20, 8, 2, "d1_na", "d1_nb", lvt=True), pmos(20, 8, 2, "d1_nb", "d1_nb", lvt=True),
         pmos(20, 8, 2, "d1_nb", "d1_nb", lvt=True), pmos(20, 8, 2, "d1_na", "d1_nb", lvt=True)],
        # X and Z outputs, sources
        [pmos(16, 8, 2, "x1", "d1_na", lvt=True), pmos(16, 8, 2, "vc", "d1_na", lvt=True)],
    ]


def ddcc2():
    def a(): return nmos(25, 1, 2, "d2_fr", "vc", "d2_ta", lvt=True)
    def b(): return nmos(25, 1, 2, "d2_fl", "vin", "d2_tc", lvt=True)
    def c(): return nmos(25, 1, 2, "d2_fr", "y3", "d2_tb", lvt=True)
    def d(): return nmos(25, 1, 2, "d2_fl", "xs2", "d2_td", lvt=True)
    def stage(side, i):
        out = "x2" if side == "x" else "z2"
        return [nmos(64, 4, 4, f"d2_s{side}{i}", "ib_gain", "vssa"), nmos(2, 4, 1, out, "d2_na", f"d2_s{side}{i}")]

    def tops(sides):
        return [pmos(16, 16, 1, "x2" if side == "x" else "z2", "d2_pb") for side in sides]

    rows = [
        # drivers on their current-limit units, X and Z interleaved
        sum((stage(side, i) for i, side in enumerate("xzxzx")), []),
        sum((stage(side, i) for i, side in enumerate("zxzxz", 5)), []),
        # bias and mirror
        [nmos(20, 2, 4, "ib_gain", "ib_gain", "vssa"), nmos(20, 2, 4, "d2_pb", "ib_gain", "vssa"),
         nmos(10, 2, 2, "d2_pc", "ib_gain", "vssa"),
         nmos(2, 4, 1, "d2_nd", "d2_nd", "vssa"), nmos(2, 4, 1, "d2_na", "d2_nd", "vssa")],
        # tails
        [nmos(26, 8, 4, t, "ib_gain", "vssa") for t in ("d2_ta", "d2_tb", "d2_td", "d2_tc")],
        # input pairs, each pair common-centroid
        [a(), b(), d(), c()],
        [b(), a(), c(), d()],
        # cascodes and bias diodes
        [pmos(8, 1, 1, "d2_nd", "d2_pc", "d2_fl"), pmos(1, 8, 1, "d2_pc", "d2_pc"),
         pmos(8, 1, 1, "d2_na", "d2_pc", "d2_fr")],
        # folding sources and their bias diode
        [pmos(16, 16, 1, "d2_fl", "d2_pb"), pmos(16, 16, 1, "d2_fr", "d2_pb"), pmos(16, 16, 1, "d2_pb", "d2_pb"),
         pmos(16, 16, 1, "d2_fr", "d2_pb"), pmos(16, 16, 1, "d2_fl", "d2_pb")],
        # X and Z tops, common-centroid over two rows
        tops("xzxzx"),
        tops("zxzxz"),
    ]
    return rows


def split(w, l, first, last, prefix, longest=16.0):
    """A resistor of length l as an even number of equal straight units, so both ends are on top."""
    count = 2 * math.ceil(l / longest / 2)
    return series(w, round(l / count, 3), first, last, prefix, count)


def passives_int():
    return [
        [split(1.41, 406.4, "x1", "vcm", "r1_", 26), split(1.41, 42.3, "d1_na", "d1_nc", "rz1_")],
        [Mim(22.5, 22.5, "d1_nc", "vdda", "left"), Mim(22.5, 22.5, "d1_nc", "vdda", "left"),
         Mim(22.5, 22.5, "d1_nc", "vdda", "right"), Mim(22.5, 22.5, "d1_nc", "vdda", "right")],
        [Mim(5.5, 5.5, "x1", "vssa", "left")],
    ]


def passives_gain():
    r2 = series(1.41, 15.75, "x2", "vcm", "r2_", 10, dummies=0).ends
    r3 = series(1.41, 15.75, "z2", "vcm", "r3_", 9, dummies=0).ends
    r2r3 = [("vssa", "vssa")] + [unit for pair in zip(r2, r3 + [None]) for unit in pair if unit] + [("vssa", "vssa")]
    return [
        [split(1.41, 105.75, "d2_na", "d2_nc", "rz2_"), split(1.41, 70.5, "d2_ta", "d2_tc", "rd1_"),
         Res(1.41, 15.75, r2r3, "vssa"), split(1.41, 70.5, "d2_tb", "d2_td", "rd2_")],
        [Mim(14, 14, "d2_nc", "x2", "left"), Mim(17, 17, "z2", "vcm", "right"), Mim(9.75, 9.75, "z2", "vssa", "right")],
    ]


def floorplan():
    return ddcc1() + passives_int() + ddcc2() + passives_gain()


# MAGIC DEVICE SCRIPT
def write_tcl(path, folder):
    seen = {}
    for row in floorplan():
        for device in row:
            name, generator, params = device.gencell()
            seen[name] = (generator, params)
    with open(path, "w") as tcl:
        for name, (generator, params) in sorted(seen.items()):
            tcl.write(f"load {name}\nbox 0 0 0 0\nmagic::gencell sky130::{generator} {name} {params}\n"
                      f"gds write {folder}/{name}.gds\n")
        tcl.write("quit -noprompt\n")


# TERMINALS OF A DEVICE CELL
def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region.each()), key=lambda b: (b.left, b.bottom))


class Terminal:
    def __init__(self, net, kind, x, low, high=None):
        self.net, self.kind, self.x, self.low = net, kind, x, low
        self.high = high  # None: a stub may be drawn upwards from low

    def fits(self, y):
        if y < self.low + EDGE:
            return False
        return self.high is None or y <= self.high - EDGE


def mos_terminals(layout, cell, device):
    metal = boxes(layout, cell, M1)
    ring = max(boxes(layout, cell, LI), key=lambda b: b.area())
    strips = sorted((b for b in metal if b.height() > 0.5), key=lambda b: b.left)
    pads = [b for b in metal if b.height() < 0.3 and b.bottom > ring.bottom + 0.3]
    top = max(b.bottom for b in pads)
    pads = [b for b in pads if b.bottom == top]
    bar = db.DBox(min(b.left for b in pads), top, max(b.right for b in pads), top + 0.4)
    terminals = [Terminal(device.nets["s" if i % 2 == 0 else "d"], "sd", s.center().x, s.bottom, s.top)
                 for i, s in enumerate(strips)]
    terminals.append(Terminal(device.nets["g"], "gate", bar.center().x, bar.bottom))
    shapes = [(M1, bar)]
    return terminals, shapes, ring


def res_terminals(layout, cell, device):
    metal = boxes(layout, cell, M1)
    ring = max(boxes(layout, cell, LI), key=lambda b: b.area())
    left = min(metal, key=lambda b: b.left)
    right = max(metal, key=lambda b: b.right)
    heads = [b for b in metal if b is not left and b is not right]
    bottom = sorted((b for b in heads if b.center().y < ring.center().y), key=lambda b: b.left)
    top = sorted((b for b in heads if b.center().y > ring.center().y), key=lambda b: b.left)
    terminals = [Terminal(device.body, "ring", left.center().x, left.bottom, left.top)]
    shapes = []
    for (low, high), b, t in zip(device.ends, bottom, top):
        if low == high == device.body:
            side = left if b.left - left.right < right.left - b.right else right
            for head in (b, t):
                shapes.append((M1, db.DBox(min(side.left, head.left), head.bottom, max(side.right, head.right), head.top)))
            continue
        terminals.append(Terminal(low, "head_bottom", b.center().x, b.bottom, b.top))
        terminals.append(Terminal(high, "head_top", t.center().x, t.bottom))
    return terminals, shapes, ring


def mim_terminals(layout, cell, device):
    plate = max(boxes(layout, cell, M3), key=lambda b: b.area())
    top, strip = sorted(boxes(layout, cell, M4), key=lambda b: -b.area())
    return [Terminal(device.bottom, "mim_bottom", strip.center().x, plate.bottom, plate.top),
            Terminal(device.top, "mim_top", top.center().x, plate.top + MIM_CLEAR)], [], plate


# DRAWING
class Core:
    def __init__(self, folder):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.folder = folder
        self.top = self.layout.create_cell("apf_core")
        self.segments = []   # (net, y, x0, x1)
        self.vias = []       # (kind, x, y)

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def device(self, device):
        name = device.cell
        if not self.layout.has_cell(name):
            self.layout.read(f"{self.folder}/{name}.gds")
        cell = self.layout.cell(name)
        reader = {Mos: mos_terminals, Res: res_terminals, Mim: mim_terminals}[type(device)]
        terminals, shapes, ring = reader(self.layout, cell, device)
        return cell, terminals, shapes, ring

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def draw(self):
        y = 0.0
        rows = floorplan()
        multi = self.multi_segment_nets(rows)
        spine = TRUNK_PITCH * (len(multi) + 1) / 2
        for row in rows:
            y = self.row(row, y, multi, spine) + ROW_GAP
        self.trunks(multi)
        self.labels(multi)
        return self.layout

    # nets that reach more than one row or terminal kind go to the spine
    def multi_segment_nets(self, rows):
        places = {}
        for index, row in enumerate(rows):
            for device in row:
                for terminal in self.device(device)[1]:
                    places.setdefault(terminal.net, set()).add((index, terminal.kind.replace("ring", "sd")))
                if isinstance(device, Mos):
                    places.setdefault(device.nets["b"], set()).add((index, "body"))
        nets = [net for net, where in places.items() if len(where) > 1 or net in PORTS]
        edge = {net: i for i, net in enumerate(SPINE_LEFT)}
        edge.update({net: 100 + i for i, net in enumerate(SPINE_RIGHT)})
        nets.sort(key=lambda net: (edge.get(net, 50), net))
        return {net: (i - (len(nets) - 1) / 2) * TRUNK_PITCH for i, net in enumerate(nets)}

    def row(self, row, base, multi, spine):
        placed = []
        if isinstance(row[0], Mim):
            edges = {"left": -spine - MIM_CLEAR, "right": spine + MIM_CLEAR}
            for device in row:
                cell, terminals, shapes, plate = self.device(device)
                if device.side == "left":
                    edges["left"] -= plate.width()
                    x = edges["left"]
                    edges["left"] -= MIM_CLEAR
                else:
                    x = edges["right"]
                    edges["right"] += plate.width() + MIM_CLEAR
                placed.append((device, cell, terminals, shapes, x - plate.left, base - plate.bottom))
        else:
            widths, x = [], 0.0
            previous = None
            for device in row:
                cell, terminals, shapes, ring = self.device(device)
                pitch = ring.width() - 0.17
                share = isinstance(device, Mos) and previous == (device.kind, ring.height(), device.nets["b"])
                if placed and not share:
                    x += GROUP_GAP + 0.17
                placed.append([device, cell, terminals, shapes, x - ring.left - 0.085, base - ring.bottom - 0.085])
                x += pitch
                previous = (device.kind, ring.height(), device.nets["b"]) if isinstance(device, Mos) else None
            shift = -x / 2
            for entry in placed:
                entry[4] += shift
        top = base
        body = []
        for device, cell, terminals, shapes, dx, dy in placed:
            self.place(cell, dx, dy)
            top = max(top, cell.dbbox().top + dy)
            for layer, shape in shapes:
                self.box(layer, shape.left + dx, shape.bottom + dy, shape.right + dx, shape.top + dy)
            if isinstance(device, Mos):
                left, right = cell.dbbox().left + dx + 0.3, cell.dbbox().right + dx - 0.3
                if body and body[-1][0] == device.nets["b"] and left - body[-1][2] < 1.0:
                    body[-1][2] = right
                else:
                    body.append([device.nets["b"], left, right])
                if device.kind.startswith("pfet"):
                    self.box(NWELL, cell.dbbox().left + dx, cell.dbbox().bottom + dy,
                             cell.dbbox().right + dx, cell.dbbox().top + dy)
        terminals = [(t, t.x + dx, t.low + dy, None if t.high is None else t.high + dy)
                     for device, cell, terminals, shapes, dx, dy in placed for t in terminals]
        return self.route_row(terminals, body, base, top, multi, spine)

    def route_row(self, terminals, body, base, top, multi, spine):
        slots = {}
        # body bar on the rings' bottom metal 1
        body_y = base - 0.045
        for net in sorted(set(b[0] for b in body)):
            xs = []
            for name, x0, x1 in body:
                if name == net:
                    self.box(M1, x0, base - 0.205, x1, base + 0.115)
                    xs.append(x0 + 0.3)
            self.segment(net, body_y, xs, multi, spine, slots, [("via1", x, body_y) for x in xs])
        # the rest on a grid of tracks
        groups = {}
        for t, x, low, high in terminals:
            groups.setdefault((t.net, t.kind.replace("head_bottom", "hb")), []).append((t, x, low, high))
        start = min(low for t, x, low, high in terminals) + EDGE
        grid = [start + i * PITCH for i in range(400)]
        def ceiling(item):
            return min(1e9 if high is None else high for t, x, low, high in item[1])
        order = sorted(groups.items(), key=lambda item: (ceiling(item), min(x for t, x, low, high in item[1])))
        highest = top
        for (net, kind), members in order:
            xs = [x for t, x, low, high in members]
            x0, x1 = min(xs) - 0.25, max(xs) + 0.25
            if net in multi:
                x0, x1 = min(x0, -spine), max(x1, spine)
            for y in grid:
                if y - TRACK / 2 < body_y + TRACK / 2 + 0.3:
                    continue
                if not all(low + EDGE <= y and (high is None or y <= high - EDGE) for t, x, low, high in members):
                    continue
                if any(x0 < b + 0.3 and a - 0.3 < x1 for a, b in slots.get(round(y, 3), [])):
                    continue
                break
            else:
                raise RuntimeError(f"no track for {net} in the row at {base:.2f}")
            vias = []
            for t, x, low, high in members:
                if t.kind == "mim_bottom":
                    vias.append(("via2", x, y))
                elif t.kind == "mim_top":
                    self.box(M4, x - 0.25, low - MIM_CLEAR - 0.5, x + 0.25, y + 0.25)
                    self.square(M3, x, y, 0.5)
                    vias += [("via3", x, y), ("via2", x, y)]
                else:
                    if high is None or y > high - EDGE:
                        self.box(M1, x - 0.16, low, x + 0.16, y + 0.16)
                    self.square(M1, x, y, 0.32)
                    vias.append(("via1", x, y))
            self.segment(net, y, xs, multi, spine, slots, vias)
            highest = max(highest, y + TRACK / 2)
        return highest

    def segment(self, net, y, xs, multi, spine, slots, vias):
        x0, x1 = min(xs) - 0.25, max(xs) + 0.25
        if net in multi:
            x0, x1 = min(x0, multi[net] - 0.25), max(x1, multi[net] + 0.25)
            self.segments.append((net, y))
        slots.setdefault(round(y, 3), []).append((min(x0, -spine) if net in multi else x0,
                                                  max(x1, spine) if net in multi else x1))
        self.box(M2, x0, y - TRACK / 2, x1, y + TRACK / 2)
        for kind, x, yy in vias:
            self.via(kind, x, yy)

    def via(self, kind, x, y):
        if kind == "via1":
            self.square(VIA1, x, y, 0.15)
        elif kind == "via2":
            self.square(VIA2, x, y, 0.2)
        else:
            self.square(VIA3, x, y, 0.2)

    def trunks(self, multi):
        for net, x in multi.items():
            ys = [y for n, y in self.segments if n == net]
            if len(ys) < 2:
                continue
            self.box(M3, x - TRUNK / 2, min(ys) - 0.25, x + TRUNK / 2, max(ys) + 0.25)
            for y in ys:
                self.via("via2", x, y)

    def labels(self, multi):
        for net in PORTS:
            ys = [y for n, y in self.segments if n == net]
            if not ys:
                raise RuntimeError(f"port {net} is not drawn")
            self.top.shapes(self.layout.layer(*TEXT[M2])).insert(db.DText(net, db.DTrans(multi[net], ys[0])))


if __name__ == "__main__":
    if sys.argv[1] == "devices":
        write_tcl(sys.argv[2], sys.argv[3])
    else:
        layout = Core(sys.argv[2]).draw()
        top = layout.cell("apf_core")
        top.shapes(layout.layer(*BOUNDARY)).insert(top.bbox())
        layout.write(sys.argv[3])
