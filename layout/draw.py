import math
import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402,F401
import sg13g2_pycell_lib  # noqa: E402,F401
import klayout.db as db  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# matched arrays of each cell, as (kind, gate nets); every other device goes into plain rows
PLANS = {
    "chasp_pump": [],
    "chasp_mirror": [("n", ("IREF",)), ("p", ("pbias",))],
    "chasp_buf": [("n", ("INP", "INN")), ("p", ("INP", "INN")), ("n", ("bias_fold",))],
}

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN_OF = {METAL3: ((30, 2), (30, 25)), METAL4: ((50, 2), (50, 25))}

# drawing rules, in um
GRID = 0.005
UNIT_GAP = 0.8
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
RISER_PITCH = 0.8
RISER_WIDTH = 0.3
RING_WIDTH = 0.6
RING_CLEAR = 0.6
ROW_GAP = 2.6
NWELL_OVER_RING = 0.4
ROW_LENGTH = 70.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# netlist

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise SystemExit(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_netlist(path, name):
    """Transistors, capacitors and resistors of one subcircuit, in netlist order."""
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = None
    devices = {}
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            ports = words[2:]
            continue
        if ports is None:
            continue
        if head == ".ends":
            break
        if not head.startswith("x"):
            raise SystemExit(f"{path}: {words[0]} is not a kit device")
        params = {w.split("=")[0].lower(): w.split("=")[1] for w in words if "=" in w}
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop()
        size = {key: number(value) * 1e6 for key, value in params.items() if key in ("w", "l")}
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            if len(nodes) != 4 or not all(k in params for k in ("w", "l", "as", "ad", "ps", "pd")):
                raise SystemExit(f"{path}: {words[0]} needs d g s b, w, l and junction areas")
            ng = int(params.get("ng", "1"))
            devices[words[0]] = (model[-4], *nodes, size["w"], size["l"], ng)
        elif model == "cap_cmim" and len(nodes) == 2:
            devices[words[0]] = ("cmim", *nodes, size["w"], size["l"])
        elif model == "rppd" and len(nodes) == 3:
            devices[words[0]] = ("rppd", *nodes[:2], size["w"], size["l"])
        else:
            raise SystemExit(f"{path}: {words[0]} ({model}) cannot be drawn")
    if ports is None:
        raise SystemExit(f"{path}: no subcircuit {name}")
    return ports, devices


# common-centroid arrays

def unit_of(device):
    _, _, _, _, _, width, length, ng = device
    return (snap(width / ng), length)


def spread(counts):
    """Order in which the devices take their pairs, each spread evenly over the sequence."""
    taken = {name: 0 for name in counts}
    order = []
    for _ in range(sum(counts.values())):
        name = min((n for n in counts if taken[n] < counts[n]), key=lambda n: ((taken[n] + 0.5) / counts[n], n))
        taken[name] += 1
        order.append(name)
    return order


def centroid_grid(counts, rows, dummy):
    """Point-symmetric grid of units: a device's units sit in mirrored pairs about the grid centre."""
    columns = math.ceil(sum(counts.values()) / rows)
    size = rows * columns
    counts = dict(counts)
    if size > sum(counts.values()):
        counts[dummy] = size - sum(counts.values())
    grid = [None] * size
    pairs = list(range(size // 2))
    singles = sorted((name for name in counts if counts[name] % 2), key=lambda n: (n != dummy, counts[n], n))
    if size % 2:
        centre = singles[0]
        grid[size // 2] = centre
        singles.remove(centre)

    # odd units share the pairs nearest the centre, smallest devices first
    for k in range(0, len(singles), 2):
        index = pairs.pop()
        grid[index] = singles[k]
        grid[size - 1 - index] = singles[k + 1]

    # padding takes the corners, the rest take turns
    halves = {name: count // 2 for name, count in counts.items() if count // 2}
    if dummy in halves:
        for _ in range(halves.pop(dummy)):
            index = pairs.pop(0)
            grid[index] = grid[size - 1 - index] = dummy
    for index, name in zip(pairs, spread(halves)):
        grid[index] = grid[size - 1 - index] = name
    return [grid[r * columns:(r + 1) * columns] for r in range(rows)]


def centroid_error(grid, name):
    places = [(r, c) for r, line in enumerate(grid) for c, unit in enumerate(line) if unit == name]
    rows, columns = len(grid), len(grid[0])
    return (abs(sum(p[0] for p in places) / len(places) - (rows - 1) / 2),
            abs(sum(p[1] for p in places) / len(places) - (columns - 1) / 2))


def array_rows(devices, kind, gates):
    members = {name: d for name, d in devices.items() if d[0] == kind and d[2] in gates}
    if not members:
        raise SystemExit(f"no {kind}mos with its gate on {' or '.join(gates)}")

    # the unit with the most gate area sets the array, other sizes go to plain rows
    area = {}
    for name, device in members.items():
        unit = unit_of(device)
        area[unit] = area.get(unit, 0.0) + device[5] * device[6]
    unit = max(area, key=area.get)
    members = {name: d for name, d in members.items() if unit_of(d) == unit}
    bulks = {d[4] for d in members.values()}
    if len(bulks) != 1:
        raise SystemExit(f"array on {gates} spans bulks {bulks}")
    bulk = bulks.pop()

    # rows chosen for a near-square array with little padding
    counts = {name: d[7] for name, d in members.items()}
    total = sum(counts.values())
    nets = 2 + len({d[1] for d in members.values()} | {d[3] for d in members.values()})
    pitch = unit[1] + 1.6
    height = unit[0] + TRACK_PITCH * nets + 3.5
    best = min(range(1, 9), key=lambda r: max((math.ceil(total / r) + 2) * pitch, r * height)
               + (r * math.ceil(total / r) - total) * pitch)
    dummy = f"dummy_{kind}_{'_'.join(gates)}"
    grid = centroid_grid(counts, best, dummy)
    devices[dummy] = (kind, bulk, bulk, bulk, bulk, unit[0], unit[1], 1)
    worst = max(max(centroid_error(grid, name)) for name in counts)
    rows = [(kind, bulk, [(dummy, 1)] + [(name, 1) for name in line] + [(dummy, 1)]) for line in grid]
    return rows, worst, set(members)


def plain_rows(devices, names, ports):
    """Other devices in netlist order, a row for each kind and bulk, wrapped at ROW_LENGTH.

    Devices that share a drain on a signal port get rows of their own, which keeps the
    port nets (the pump source nodes above all) short.
    """
    drains = {}
    for name in names:
        drain = devices[name][1]
        if drain in ports and drain not in ("VDD", "VSS"):
            drains[drain] = drains.get(drain, 0) + 1
    groups = {}
    for name in names:
        kind, drain, _, _, bulk = devices[name][:5]
        groups.setdefault((kind, bulk, drain if drains.get(drain, 0) > 1 else ""), []).append(name)
    rows = []
    for (kind, bulk, _), members in sorted(groups.items(), key=lambda item: (item[0][0], item[0][2] != "")):
        row = []
        length = 0.0
        for name in members:
            _, _, _, _, _, width, gate, ng = devices[name]
            extent = ng * (gate + 0.6) + UNIT_GAP
            if row and length + extent > ROW_LENGTH:
                rows.append((kind, bulk, row))
                row = []
                length = 0.0
            row.append((name, ng))
            length += extent
        rows.append((kind, bulk, row))
    return rows


# drawing

class Drawing:
    def __init__(self, layout, name, devices, ports):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.devices = devices
        self.ports = ports
        self.tracks = {}
        self.links = []
        self.row_boxes = []
        self.fingers = {}

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                               snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, pcell, params, x, y, mirror=False):
        variant = self.layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"no PCell {pcell} in SG13_dev")
        turn = db.DTrans.M90 if mirror else db.DTrans.R0
        self.cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(turn, db.DVector(snap(x), snap(y)))))
        return variant

    def shapes_of(self, variant, layer):
        region = db.Region(variant.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return sorted((box.left * self.layout.dbu, box.bottom * self.layout.dbu,
                       box.right * self.layout.dbu, box.top * self.layout.dbu)
                      for box in (polygon.bbox() for polygon in region.each()))

    def via1(self, x, y):
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.square(VIA1, x, y, 0.19)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)

    def via3(self, x, y):
        self.square(METAL3, x, y, 0.3)
        self.square(VIA3, x, y, 0.19)
        self.square(METAL4, x, y, 0.3)

    def stack_m1_m4(self, x, y):
        self.via1(x, y)
        self.square(METAL2, x, y, 0.4)
        self.via2(x, y)
        self.square(METAL3, x, y, 0.4)
        self.via3(x, y)

    def connect(self, net, channel, x, y):
        self.tracks.setdefault(net, []).append((channel, x, y))

    # one row of transistor units over its own channel of metal2 tracks
    def row(self, kind, bulk, units, y_base, x_base=0.0):
        channel = len(self.row_boxes)
        nets = [bulk]
        for name, _ in units:
            for net in self.devices[name][1:4]:
                if net not in nets:
                    nets.append(net)
        track_y = {net: y_base + RING_WIDTH + RING_CLEAR + TRACK_PITCH * (len(nets) - 1 - k) + TRACK_WIDTH / 2
                   for k, net in enumerate(nets)}
        y_device = y_base + RING_WIDTH + RING_CLEAR + TRACK_PITCH * len(nets) + 0.6
        x = x_base + RING_WIDTH + RING_CLEAR + UNIT_GAP
        top = y_device
        for name, fingers in units:
            kind_, drain, gate, source, _, width, length, ng = self.devices[name]
            if kind_ != kind:
                raise SystemExit(f"{name} is not {kind}mos")
            finger = width / ng
            variant = self.place("nmos" if kind == "n" else "pmos",
                                 {"w": f"{snap(finger * fingers)}u", "l": f"{length}u", "ng": fingers}, x, y_device)
            self.fingers[name] = self.fingers.get(name, 0) + fingers
            strips = [s for s in self.shapes_of(variant, METAL1) if s[3] - s[1] > finger * 0.9]
            gates = self.shapes_of(variant, GATPOLY)
            if len(strips) != fingers + 1 or len(gates) != fingers:
                raise SystemExit(f"{name}: unexpected PCell geometry")

            # source and drain strips down to their tracks
            for k, (sx0, _, sx1, _) in enumerate(strips):
                net = source if k % 2 == 0 else drain
                xc = x + (sx0 + sx1) / 2
                y = track_y[net]
                self.box(METAL1, x + sx0, y, x + sx1, y_device + 0.01)
                self.via1(xc, y)
                self.connect(net, channel, xc, y)

            # gate bar over the fingers, dropped on the left
            w_top = y_device + finger
            centres = [x + (g[0] + g[2]) / 2 for g in gates]
            self.box(GATPOLY, x + gates[0][0], w_top + 0.12, x + gates[-1][2], w_top + 0.42)
            self.box(GATPOLY, centres[0] - 0.15, w_top + 0.12, centres[-1] + 0.15, w_top + 0.42)
            for xc in centres:
                self.square(CONT, xc, w_top + 0.27, 0.16)
            drop = x - 0.47
            self.box(METAL1, drop - 0.08, w_top + 0.19, centres[-1] + 0.15, w_top + 0.35)
            self.box(METAL1, drop - 0.08, track_y[gate], drop + 0.08, w_top + 0.35)
            self.via1(drop, track_y[gate])
            self.connect(gate, channel, drop, track_y[gate])
            top = max(top, w_top + 0.42)
            x += strips[-1][2] + 0.07 + UNIT_GAP

        # guard ring, tied to the bulk track
        inner = (x_base + RING_WIDTH, y_base + RING_WIDTH, x - UNIT_GAP + RING_CLEAR, top + RING_CLEAR)
        outer = (x_base, y_base, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
        self.ring(kind, inner, outer)
        if kind == "p":
            grow = NWELL_OVER_RING
            self.box(NWELL, outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
            self.box(PSD, inner[0] + 0.3, y_device - 0.4, inner[2] - 0.3, top + 0.1)
        ring_x = outer[2] - RING_WIDTH / 2
        self.via1(ring_x, track_y[bulk])
        self.connect(bulk, channel, ring_x, track_y[bulk])
        self.row_boxes.append(outer)
        return outer

    def ring(self, kind, inner, outer):
        x0, y0, x1, y1 = outer
        sides = [(x0, y0, x1, inner[1]), (x0, inner[3], x1, y1),
                 (x0, inner[1], inner[0], inner[3]), (inner[2], inner[1], x1, inner[3])]
        for side in sides:
            self.box(ACTIV, *side)
            self.box(METAL1, *side)
            if kind == "n":
                self.box(PSD, side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
        self.contacts_along(x0, y0, x1, inner[1])
        self.contacts_along(x0, inner[3], x1, y1)
        self.contacts_along(x0, inner[1] + 0.2, inner[0], inner[3] - 0.2)
        self.contacts_along(inner[2], inner[1] + 0.2, x1, inner[3] - 0.2)

    def contacts_along(self, x0, y0, x1, y1):
        horizontal = x1 - x0 > y1 - y0
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = int((length - 0.4) / 0.4) + 1
        start = (length - 0.4 * (count - 1)) / 2
        for k in range(count):
            if horizontal:
                self.square(CONT, x0 + start + 0.4 * k, (y0 + y1) / 2, 0.16)
            else:
                self.square(CONT, (x0 + x1) / 2, y0 + start + 0.4 * k, 0.16)

    # mim capacitor with both plates on metal4 pads at its right, towards the risers
    def cmim(self, plus, minus, width, length, x, y):
        span = 4.0 + width + 0.6

        def at(offset):
            return x + span - offset

        self.place("cmim", {"w": f"{width}u", "l": f"{length}u"}, at(4.0), y + 1.0, mirror=True)
        pad_minus = (at(1.5), y + 1.0 + length / 2 - 3.0)
        pad_plus = (at(1.5), y + 1.0 + length / 2 + 3.0)

        # bottom plate
        self.box(METAL5, at(0.9), pad_minus[1] - 0.6, at(4.0), pad_minus[1] + 0.6)
        self.square(VIA4, *pad_minus, 0.19)
        self.square(METAL4, *pad_minus, 0.6)

        # top plate through an island of metal5
        self.box(TOPMETAL1, at(0.5), pad_plus[1] - 1.0, at(4.5), pad_plus[1] + 1.0)
        self.square(TOPVIA1, *pad_plus, 0.42)
        self.square(METAL5, *pad_plus, 0.8)
        self.square(VIA4, *pad_plus, 0.19)
        self.square(METAL4, *pad_plus, 0.6)
        self.links += [(minus, *pad_minus), (plus, *pad_plus)]
        return (x, y, x + span, y + 2.0 + length)

    # poly resistor with both ends on metal4 pads
    def rppd(self, end_a, end_b, width, length, x, y):
        variant = self.place("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0}, x + 1.0, y + 1.0)
        pads = self.shapes_of(variant, METAL1)
        if len(pads) != 2:
            raise SystemExit("rppd: unexpected PCell geometry")
        pads.sort(key=lambda pad: pad[1])
        for net, (x0, y0, x1, y1) in zip((end_a, end_b), pads):
            xc = x + 1.0 + (x0 + x1) / 2
            yc = y + 1.0 + (y0 + y1) / 2
            self.stack_m1_m4(xc, yc)
            self.links.append((net, xc, yc))
        bbox = variant.dbbox()
        return (x, y, x + 1.0 + bbox.right + 1.0, y + 1.0 + bbox.top + 1.0)

    # metal3 risers join the channels, the blocks and the port labels
    def columns(self, x_start, block_nets):
        nets = []
        signals = [net for net in self.tracks if net in self.ports and net not in ("VDD", "VSS")]
        for net in signals + [net for net in self.tracks if net not in signals]:
            points = self.tracks[net]
            channels = {p[0] for p in points}
            if len(channels) > 1 or net in self.ports or net in block_nets:
                nets.append(net)
        for net in block_nets:
            if net not in nets:
                nets.append(net)
        self.column = {net: x_start + RISER_PITCH * k for k, net in enumerate(nets)}
        return x_start + RISER_PITCH * len(nets)

    def risers(self):
        column = self.column

        # tracks
        for net, points in self.tracks.items():
            for channel in {p[0] for p in points}:
                here = [p for p in points if p[0] == channel]
                y = here[0][2]
                xs = [p[1] for p in here] + ([column[net]] if net in column else [])
                x0 = min(xs) - 0.2
                x1 = max(max(xs) + 0.2, x0 + 1.0)
                self.box(METAL2, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
                if net in column:
                    self.via2(column[net], y)

        # risers, links and labels
        for net, x in column.items():
            ys = [p[2] for p in self.tracks.get(net, [])] + [link[2] for link in self.links if link[0] == net]
            y0 = min(ys) - 0.2
            y1 = max(ys) + 1.2
            self.box(METAL3, x - RISER_WIDTH / 2, y0, x + RISER_WIDTH / 2, y1)
            if net in self.ports:
                self.label(METAL3, net, x, y1 - 0.5)
        for net, x, y in self.links:
            self.box(METAL4, column[net] - 0.15, y - 0.15, x, y + 0.15)
            self.via3(column[net], y)
        missing = [port for port in self.ports if port not in column]
        if missing:
            raise SystemExit(f"{self.cell.name}: ports without a riser: {missing}")

    def label(self, layer, net, x, y):
        pin, text = PIN_OF[layer]
        self.box(pin, x - 0.15, y - 0.4, x + 0.15, y + 0.4)
        self.cell.shapes(self.layout.layer(*text)).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


def draw_cell(layout, name, netlist):
    ports, parts = read_netlist(netlist, name)
    devices = {key: value for key, value in parts.items() if value[0] in ("n", "p")}
    blocks = [(key, *value) for key, value in parts.items() if value[0] not in ("n", "p")]

    # arrays first, then the other devices
    rows = []
    placed = set()
    for kind, gates in PLANS[name]:
        array, worst, members = array_rows(devices, kind, gates)
        rows += array
        placed |= members
        print(f"{name}: {kind}mos array on {'/'.join(gates)}, {len(array)} rows of {len(array[0][2])} units, "
              f"centroids within {worst:.2f} unit of the centre")
    arrays = len(rows)
    others = [key for key in devices if key not in placed and not key.startswith("dummy_")]
    rows += plain_rows(devices, others, ports)

    # rows end flush at the riser columns, which keeps the tracks short
    scratch = Drawing(db.Layout(), name, devices, ports)
    widths = [scratch.row(kind, bulk, units, 0.0)[2] for kind, bulk, units in rows]
    right = max(widths)
    drawing = Drawing(layout, name, devices, ports)
    y = 0.0
    array_top = -math.inf
    for index, ((kind, bulk, units), width) in enumerate(zip(rows, widths)):
        box = drawing.row(kind, bulk, units, y, right - width)
        y = box[3] + ROW_GAP
        if index < arrays:
            array_top = box[3]
    top = y - ROW_GAP
    for key, device in devices.items():
        if not key.startswith("dummy_") and drawing.fingers.get(key, 0) != device[7]:
            raise SystemExit(f"{key}: {drawing.fingers.get(key, 0)} fingers drawn, {device[7]} in the netlist")

    # capacitors over the plain rows at the top, clear of the matched arrays
    block_nets = [net for block in blocks for net in block[2:4]]
    x_blocks = drawing.columns(right + 2.0, block_nets) + 2.0
    y = top
    for _, kind, plus, minus, width, length in blocks:
        if kind == "cmim":
            y -= length + 2.0
            if y < array_top:
                raise SystemExit(f"{name}: the capacitors reach down over the matched arrays")
            drawing.cmim(plus, minus, width, length, right - 1.0 - (width + 4.6), y)
            y -= 2.0

    # resistors beside the riser columns
    y = 0.0
    for _, kind, plus, minus, width, length in blocks:
        if kind == "rppd":
            box = drawing.rppd(plus, minus, width, length, x_blocks, y)
            y = box[3] + 2.0

    # links cross the riser columns on metal4, each at its own height
    heights = sorted((link[2], link[0]) for link in drawing.links)
    for (low, net_low), (high, net_high) in zip(heights, heights[1:]):
        if high - low < 0.6 and net_low != net_high:
            raise SystemExit(f"{name}: links of {net_low} and {net_high} too close at y = {low:.2f}")
    drawing.risers()
    return drawing.cell


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(out, exist_ok=True)
    for name in PLANS:
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        cell = draw_cell(layout, name, os.path.join(ROOT, "netlist", f"{name}.sp"))
        layout.write(os.path.join(out, f"{name}.gds"))
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
