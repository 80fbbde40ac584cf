import os
import sys

import klayout.db as db

# LAYERS
LI, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (67, 20), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NWELL, BOUNDARY = (64, 20), (235, 4)
M2_TEXT = (69, 5)

GRID = 0.005      # manufacturing grid
TRACK = 0.3       # metal 2 track width
PITCH = 0.6       # track pitch
TRUNK = 0.4       # metal 3 trunk width
TRUNK_PITCH = 0.8
SUPPLY_TRUNK = 2.0  # vssa and vdda
EDGE = 0.16       # via centre to the end of a metal 1 terminal
ROW_GAP = 2.5     # ring to the next row's ring, clear of wells and implants
GROUP_GAP = 2.0   # between device groups of unlike height in one row
MIM_CLEAR = 1.7   # MIM bottom plate to other metal 3

# X sides to the left of the spine and Z sides to the right, DDCC2's outermost
SPINE_LEFT = ["x2", "xs2", "x1", "xs1", "vin", "ib_int"]
SPINE_RIGHT = ["ib_gain", "vcm", "vc", "y3", "z2"]
SPACED = {"x1", "xs1", "vc", "x2", "xs2", "z2", "y3"}


# DEVICES
class Mos:
    def __init__(self, kind, w, l, nf, d, g, s, b):
        self.kind, self.w, self.l, self.nf = kind, w, l, nf
        self.nets = {"d": d, "g": g, "s": s, "b": b}
        self.alone = False  # a ring and well of its own

    @property
    def cell(self):
        return cellname(self.kind, self.w / self.nf, self.l, "nf", self.nf)

    def gencell(self):
        return (self.cell, "sky130_fd_pr__" + self.kind,
                f"w {self.w / self.nf:g} l {self.l:g} nf {self.nf} viagb 100")


class Res:
    """One gencell of parallel stripes; ends lists (bottom, top) nets a stripe."""

    def __init__(self, w, l, ends, body, turned=False):
        self.w, self.l, self.ends, self.body, self.turned = w, l, ends, body, turned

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


def width(net):
    return SUPPLY_TRUNK if net in ("vssa", "vdda") else TRUNK


def cellname(*parts):
    return "_".join(f"{p:g}" if isinstance(p, float) else str(p) for p in parts).replace(".", "p")


# NETLIST
DRAWN_FILES = ("apf_core.spice", "ddcc_int.spice", "ddcc_gain.spice")


def read_cells(folder):
    """Subcircuits of the drawn core's SPICE files, as name -> (ports, [(instance, nets, model, params)])."""
    cells, current = {}, None
    for path in (os.path.join(folder, name) for name in DRAWN_FILES):
        lines = []
        for line in open(path):
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                current = cells[words[1]] = (words[2:], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] in "xc":
                params = dict(w.split("=") for w in words if "=" in w)
                names = [w for w in words[1:] if "=" not in w]
                current[1].append((words[0], names[:-1], names[-1], {k: float(v) for k, v in params.items()}))
    return cells


def flatten(cells, name, prefix="", mapping=None):
    ports, body = cells[name]
    mapping = mapping or {port: port for port in ports}
    devices = {}
    for instance, nets, model, params in body:
        nets = [mapping.get(net, f"{prefix}{net}") for net in nets]
        if model in cells:
            inner = f"{prefix}{instance}_"
            devices.update(flatten(cells, model, inner, dict(zip(cells[model][0], nets))))
        else:
            devices[prefix.replace("_", ".") + instance if prefix else instance] = (model, nets, params)
    return devices


class Netlist:
    def __init__(self, folder):
        cells = read_cells(folder)
        self.ports = cells["apf_core"][0]
        self.devices = flatten(cells, "apf_core")

    def get(self, name):
        return self.devices[name]

    def mos(self, name, finger):
        model, (d, g, s, b), params = self.get(name)
        nf = max(1, round(params["w"] / finger))
        return Mos(model.replace("sky130_fd_pr__", ""), params["w"], params["l"], nf, d, g, s, b)

    def resistors(self, names):
        """Units in a row, each chain turned so that neighbours in it meet alternately at the top and bottom."""
        ends, body, width, length, seen = [], None, None, None, {}
        for name in names:
            if name is None:
                ends.append(None)
                continue
            model, (first, second, body), params = self.get(name)
            width, length = params["w"], params["l"]
            chain = name.rstrip("abcdefghijklmnopqrstuvwxyz")
            index = seen[chain] = seen.get(chain, -1) + 1
            ends.append((second, first) if index % 2 == 0 else (first, second))
        return Res(width, length, [(body, body) if e is None else e for e in ends], body)

    def split(self, name, count, turned=False, enter_bottom=False):
        """One resistor drawn as count equal straight units in series, with a dummy at each end."""
        model, (first, second, body), params = self.get(name)
        units = series(params["w"], round(params["l"] / count, 3), first, second, f"{name}_", count, body,
                       enter_bottom=enter_bottom)
        units.turned = turned
        return units

    def mim(self, name, side, pieces=1):
        model, (top, bottom), params = self.get(name)
        return [Mim(params["w"] / pieces, params["l"] / pieces, top, bottom, side) for _ in range(pieces * pieces)]


def series(w, l, first, last, prefix, count, body="vssa", dummies=1, enter_bottom=False):
    """Stripes joined end to end, alternately at the top and the bottom, with dummies outside. first
    stands at the top of the first stripe, or at its bottom with enter_bottom."""
    nodes = [first] + [f"{prefix}{i}" for i in range(1, count)] + [last]
    ends = [(body, body)] * dummies
    for i in range(count):
        ends.append((nodes[i + 1], nodes[i]) if (i % 2 == 0) != enter_bottom else (nodes[i], nodes[i + 1]))
    return Res(w, l, ends + [(body, body)] * dummies, body)


# FLOORPLAN
# Rows from the bottom up, each listed left to right and centred on the spine. Each DDCC is
# followed by its resistors and MIMs.
def ddcc1(net):
    def mos(names, finger):
        return [net.mos(f"xd1.{name}", finger) for name in names.split()]

    return [
        mos("xnx xnz", 8),                                  # X and Z sinks
        mos("xtaa xtba xmb xtbb xtab", 20),                # bias and tails, common-centroid
        # input quads, each common-centroid in one row
        mos("xdma xa1a xa2a xa2b xa1b xa2c xa1c xa1d xa2d xb3a xb4a xb4b xb3b xb4c xb3c xb3d xb4d xdmb", 12.5),
        mos("xlaa xlba xlbb xlab", 10),                     # mirror load
        mos("xpx xpz", 8),                                  # X and Z sources
        [net.split("xr1", 3, turned=True), net.split("xd1.xrz", 1)],
        net.mim("xcb1", "left") + net.mim("xcb3", "left") + net.mim("xd1.xcc", "left", 2)[:2]
        + net.mim("xd1.xcc", "right", 2)[2:],
    ]


def interdigitated(first, second):
    """Units of first and second alternating, first at both ends, and first's one unit more in the
    middle beside one of second's, so the two centroids lie within a twentieth of a pitch. Each list
    fills its places in its own order, so a chain's successive units stand in order along the row."""
    assert len(first) == len(second) + 2 and len(second) % 2 == 1
    kinds = [0, 1] * len(second) + [0]
    kinds.insert(len(second), 0)
    units = (iter(first), iter(second))
    return [next(units[kind]) for kind in kinds]


def ddcc2(net):
    def mos(names, finger):
        return [net.mos(f"xd2.{name}", finger) for name in names.split()]

    # The P pair's four wells are drawn alike, each in its own ring, between dummies.
    def alone(devices):
        for device in devices:
            device.alone = True
        return devices

    # A driver's degeneration resistor stands beside it, entering at the bottom, where the driver's
    # source strip reaches, and leaving at the top for the limiters' node.
    def stage(side, unit):
        return (mos(f"xk{side}{unit}", 20) + mos(f"xn{side}{unit}", 4)
                + [net.split(f"xd2.xr{side}{unit}", 5, enter_bottom=True)])

    r2 = [f"xr2{u}" for u in "abcdefghijklmnopqrstu"]
    r3 = [f"xr3{u}" for u in "abcdefghijklmnopqrs"]
    return [
        # bias, mirror and P pair turnaround
        mos("xmla xmra xmrb xmlb", 4) + mos("xme xmc xmb", 20) + mos("xub xvb xvd xud", 4),
        # tails, common-centroid
        mos("xtaa", 22) + mos("xtba", 20) + mos("xtca", 22) + mos("xtda xtdb", 20) + mos("xtcb", 22)
        + mos("xtbb", 20) + mos("xtab", 22),
        # N pairs and handover devices, each pair common-centroid, and the handover reference
        mos("xdma xa1a xa2a xa2b xa1b xa2c xa1c xa1d xa2d xeda xeba xebb xedb "
            "xb3a xb4a xb4b xb3b xb4c xb3c xb3d xb4d xmha xmhb xmhc xmhd xmhe xmhf xmhg xmhh xdmb", 12.5),
        # P pair and its sources, cascodes
        mos("xhb xqb", 8) + alone(mos("xdpa xp3a xp4a xp4b xp3b xdpb", 12.5)) + mos("xqd xhd", 8)
        + mos("xcl", 8) + mos("xmf", 1) + mos("xcr", 8),
        mos("xmd xsla xsra xslb xsrb xsrc xslc xsrd xsld xmg", 16),  # folding sources and bias diodes
        # drivers with their current-limit units and degeneration resistors, X and Z interleaved,
        # common-centroid over two rows
        sum((stage(s, u) for s, u in zip("xzxzx", "aabbc")), []),
        sum((stage(s, u) for s, u in zip("zxzxz", "cddee")), []),
        # X and Z tops, common-centroid over two rows
        mos("xpxa xpza xpxb xpzb xpxc xpzc xpxd xpzd xpxe xpze", 16),
        mos("xpzf xpxf xpzg xpxg xpzh xpxh xpzi xpxi xpzj xpxj", 16),
        [net.split("xd2.xrz", 2, turned=True), net.split("xd2.xra", 2), net.split("xd2.xrp", 2),
         net.split("xd2.xrb", 2)],
        [net.resistors([None] + interdigitated(r2, r3) + [None])],
        net.mim("xd2.xcc", "left") + net.mim("xcx", "left") + net.mim("xcz", "right", 2),
    ]


def floorplan(folder):
    net = Netlist(folder)
    return net.ports, ddcc1(net) + ddcc2(net)


# MAGIC DEVICE SCRIPT
def write_tcl(path, folder, cells):
    seen = {}
    for row in floorplan(cells)[1]:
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


def turned_res_terminals(layout, cell, device):
    """A resistor row turned a quarter left, so its stripes run along the row and the heads stand at both ends."""
    turn = db.DTrans(db.DTrans.R90)
    metal = [b.transformed(turn) for b in boxes(layout, cell, M1)]
    ring = max(boxes(layout, cell, LI), key=lambda b: b.area()).transformed(turn)
    sides = sorted(metal, key=lambda b: -b.width())[:2]
    heads = [b for b in metal if b not in sides]
    ends = {"left": sorted((b for b in heads if b.center().x < ring.center().x), key=lambda b: b.bottom),
            "right": sorted((b for b in heads if b.center().x > ring.center().x), key=lambda b: b.bottom)}
    nets = [n for pair in device.ends for n in pair]
    terminals, shapes, joined = [], [], {}
    for stripe, (right_net, left_net) in enumerate(device.ends):
        for end, net in (("left", left_net), ("right", right_net)):
            head = ends[end][stripe]
            if right_net == left_net == device.body:
                side = min(sides, key=lambda b: abs(b.center().y - head.center().y))
                shapes.append((M1, db.DBox(head.left, min(side.bottom, head.bottom), head.right, max(side.top, head.top))))
                if end == "left" and stripe == 0:
                    terminals.append(Terminal(net, "ring", head.center().x, head.bottom, head.top))
            elif nets.count(net) == 2:
                joined.setdefault(net, []).append(head)
            else:
                terminals.append(Terminal(net, "head", head.center().x, head.bottom, head.top))
    for pair in joined.values():
        shapes.append((M1, db.DBox(pair[0].left, min(b.bottom for b in pair), pair[0].right, max(b.top for b in pair))))
    return terminals, shapes, ring


def mim_terminals(layout, cell, device):
    plate = max(boxes(layout, cell, M3), key=lambda b: b.area())
    top, strip = sorted(boxes(layout, cell, M4), key=lambda b: -b.area())
    return [Terminal(device.bottom, "mim_bottom", strip.center().x, plate.bottom, plate.top),
            Terminal(device.top, "mim_top", top.center().x, plate.top + MIM_CLEAR)], [], plate


def low_kind(kind):
    """A resistor's bottom head and a transistor's source and drain strips both start at the ring's
    bottom, so in one row they share a track."""
    return "sd" if kind == "head_bottom" else kind


# DRAWING
# Metal 1 stays inside the devices, metal 2 runs tracks along each row, and metal 3 runs upright
# trunks in a spine on the centre line. The MIMs keep clear of the spine, since their bottom
# plates are metal 3.
class Core:
    def __init__(self, folder, cells):
        self.ports, self.rows = floorplan(cells)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.folder = folder
        self.top = self.layout.create_cell("apf_core")
        self.segments = []   # (net, y) of every track that meets the spine

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (round(v / GRID) * GRID for v in (x0, y0, x1, y1))
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        x, y = round(x / GRID) * GRID, round(y / GRID) * GRID
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def device(self, device):
        name = device.cell
        if not self.layout.has_cell(name):
            self.layout.read(f"{self.folder}/{name}.gds")
        cell = self.layout.cell(name)
        reader = {Mos: mos_terminals, Res: res_terminals, Mim: mim_terminals}[type(device)]
        if getattr(device, "turned", False):
            reader = turned_res_terminals
        terminals, shapes, ring = reader(self.layout, cell, device)
        return cell, terminals, shapes, ring

    def place(self, cell, device, x, y):
        turn = db.DTrans.R90 if getattr(device, "turned", False) else db.DTrans.R0
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, x, y)))
        return cell.dbbox().transformed(db.DTrans(turn, x, y))

    def draw(self):
        y = 0.0
        rows = self.rows
        multi = self.multi_segment_nets(rows)
        spine = max(abs(x) + width(net) / 2 for net, x in multi.items()) + TRUNK_PITCH - TRUNK / 2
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
                    places.setdefault(terminal.net, set()).add((index, low_kind(terminal.kind).replace("ring", "sd")))
                if isinstance(device, Mos):
                    places.setdefault(device.nets["b"], set()).add((index, "body"))
        nets = [net for net, where in places.items() if len(where) > 1 or net in self.ports]
        edge = {net: i for i, net in enumerate(SPINE_LEFT)}
        edge.update({net: 100 + i for i, net in enumerate(SPINE_RIGHT)})
        nets.sort(key=lambda net: (edge.get(net, 50), net))
        gap = TRUNK_PITCH - TRUNK
        spans = [width(net) + gap for net in nets]
        start = -sum(spans) / 2
        places = {}
        for net, span in zip(nets, spans):
            places[net] = start + span / 2
            start += span
        return places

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
            x, previous = 0.0, None
            for device in row:
                cell, terminals, shapes, ring = self.device(device)
                pitch = ring.width() - 0.17
                share = (isinstance(device, Mos) and not device.alone
                         and previous == (device.kind, ring.height(), device.nets["b"]))
                if placed and not share:
                    x += GROUP_GAP + 0.17
                placed.append([device, cell, terminals, shapes, x - ring.left - 0.085, base - ring.bottom - 0.085])
                x += pitch
                previous = ((device.kind, ring.height(), device.nets["b"])
                            if isinstance(device, Mos) and not device.alone else None)
            shift = -x / 2
            for entry in placed:
                entry[4] += shift
        top = base
        body = []
        for device, cell, terminals, shapes, dx, dy in placed:
            top = max(top, self.place(cell, device, dx, dy).top)
            for layer, shape in shapes:
                self.box(layer, shape.left + dx, shape.bottom + dy, shape.right + dx, shape.top + dy)
            if isinstance(device, Mos):
                left, right = cell.dbbox().left + dx + 0.3, cell.dbbox().right + dx - 0.3
                if body and body[-1][0] == device.nets["b"] and left - body[-1][2] < 1.0 and not device.alone:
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
        slots, kept = {}, {}
        # body bar on the rings' bottom metal 1
        body_y = base - 0.045
        # more than one body net in a row takes further tracks below the rings
        for depth, net in enumerate(sorted(set(b[0] for b in body))):
            y, xs = body_y - depth * PITCH, []
            for name, x0, x1 in body:
                if name == net:
                    self.box(M1, x0, base - 0.205, x1, base + 0.115)
                    self.box(M1, x0 + 0.14, y - 0.16, x0 + 0.46, base + 0.115)
                    xs.append(x0 + 0.3)
            self.segment(net, y, xs, multi, spine, slots, [("via1", x, y) for x in xs])
        # the rest on a grid of tracks
        groups = {}
        for t, x, low, high in terminals:
            groups.setdefault((t.net, low_kind(t.kind)), []).append((t, x, low, high))
        start = min(low for t, x, low, high in terminals) + EDGE
        grid = [start + i * PITCH for i in range(400)]

        def ceiling(item):
            return min(1e9 if high is None else high for t, x, low, high in item[1])
        order = sorted(groups.items(), key=lambda item: (ceiling(item), item[0][0] not in SPACED,
                                                         min(x for t, x, low, high in item[1])))
        highest = top
        for (net, kind), members in order:
            xs = [x for t, x, low, high in members]
            x0, x1 = min(xs) - 0.25, max(xs) + 0.25
            if net in multi:
                x0, x1 = min(x0, -spine), max(x1, spine)
            def free(y, table):
                return not any(x0 < b + 0.3 and a - 0.3 < x1 for a, b in table.get(round(y, 3), []))

            fits = [y for y in grid if y - TRACK / 2 >= body_y + TRACK / 2 + 0.3 and free(y, slots)
                    and all(low + EDGE <= y and (high is None or y <= high - EDGE) for t, x, low, high in members)]
            if not fits:
                raise RuntimeError(f"no track for {net} in the row at {base:.2f}")
            # Signal nodes keep the tracks on either side empty where the row has room, for less
            # coupling. Those tracks are only lent to a net that finds no other.
            spaced = [y for y in fits if free(y - PITCH, slots) and free(y + PITCH, slots)] if net in SPACED else []
            y = (spaced or [y for y in fits if free(y, kept)] or fits)[0]
            if spaced:
                for side in (y - PITCH, y + PITCH):
                    kept.setdefault(round(side, 3), []).append((x0, x1))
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
            self.box(M3, x - width(net) / 2, min(ys) - 0.25, x + width(net) / 2, max(ys) + 0.25)
            for y in ys:
                self.via("via2", x, y)

    def labels(self, multi):
        for net in self.ports:
            ys = [y for n, y in self.segments if n == net]
            if not ys:
                raise RuntimeError(f"port {net} is not drawn")
            self.top.shapes(self.layout.layer(*M2_TEXT)).insert(db.DText(net, db.DTrans(multi[net], ys[0])))


if __name__ == "__main__":
    cells = sys.argv[4] if len(sys.argv) > 4 else "cells"
    if sys.argv[1] == "devices":
        write_tcl(sys.argv[2], sys.argv[3], cells)
    else:
        layout = Core(sys.argv[2], cells).draw()
        top = layout.cell("apf_core")
        top.shapes(layout.layer(*BOUNDARY)).insert(top.bbox())
        layout.write(sys.argv[3])
