import os
import sys

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "richold_core.gds")

# LAYERS
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tv2": (133, 0), "tm2": (134, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25),
        "tm1": (126, 25), "tm2": (134, 25)}

# cut, lower metal, its side and end enclosure, upper metal, its side and end enclosure
VIAS = {
    "v1": (0.19, "m1", 0.01, 0.05, "m2", 0.005, 0.05),
    "v2": (0.19, "m2", 0.005, 0.05, "m3", 0.005, 0.05),
    "v3": (0.19, "m3", 0.005, 0.05, "m4", 0.005, 0.05),
    "v4": (0.19, "m4", 0.005, 0.05, "m5", 0.005, 0.05),
    "tv1": (0.42, "m5", 0.1, 0.1, "tm1", 0.42, 0.42),
    "tv2": (0.9, "tm1", 0.5, 0.5, "tm2", 0.5, 0.5),
}
STACK = ["m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "tv1", "tm1", "tv2", "tm2"]
WIDTH = {"m1": 0.16, "m2": 0.2, "m3": 0.2, "m4": 0.2, "m5": 0.2, "tm1": 1.64, "tm2": 2.0}

TRACK = 0.44        # pitch of the M3 tracks in a device strip
SD_VIA_DROP = 0.05  # S/D via centre below the top of its strip
LEFT_EDGE = -0.6    # west end of a strip's tracks


def um(value):
    dbu = round(value * 1000)
    if abs(value * 1000 - dbu) > 1e-3 or dbu % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return int(dbu)


def snap(value, step=0.005):
    return round(round(value / step) * step, 3)


class Canvas:
    """A cell with helpers for boxes, wires, vias and labels in microns."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer(layer)).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def wire(self, layer, x1, y1, x2, y2, width=None):
        """Straight segment, extended by half its width at both ends."""
        half = (width or WIDTH[layer]) / 2
        if x1 == x2:
            self.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        elif y1 == y2:
            self.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        else:
            raise ValueError(f"{layer} wire is not straight: {x1},{y1} to {x2},{y2}")

    def path(self, layer, points, width=None):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wire(layer, x1, y1, x2, y2, width)

    def via(self, kind, x, y, lower="v", upper="h"):
        """One cut with its pads; 'v' or 'h' puts the end enclosure along y or x."""
        cut, low, low_side, low_end, high, high_side, high_end = VIAS[kind]
        half = cut / 2
        self.box(kind, x - half, y - half, x + half, y + half)
        for metal, side, end, way in ((low, low_side, low_end, lower), (high, high_side, high_end, upper)):
            ex, ey = (side, end) if way == "v" else (end, side) if way == "h" else (end, end)
            self.box(metal, x - half - ex, y - half - ey, x + half + ex, y + half + ey)

    def stack(self, x, y, low, high, lower="v", upper="h"):
        """Vias from metal low up to metal high at one point."""
        start, stop = STACK.index(low), STACK.index(high)
        for index in range(start + 1, stop, 2):
            self.via(STACK[index], x, y, lower, upper)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(pya.Text(text, pya.Trans(um(x), um(y))))

    def place(self, child, x, y):
        self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(um(x), um(y))))


# KIT CELLS
class Kit:
    """PCells of SG13_dev, made one at a time and kept by their parameters."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def get(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def shapes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return [box for box in (polygon.bbox() for polygon in region.merged().each())]


def microns(box):
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


# DEVICE STRIP
class Strip:
    """A row of devices, gates down and sources and drains up, wired on M3 tracks.

    S/D terminals rise on M2 to the upper bank of tracks, gates drop on M2 to
    the lower bank. Each row of a bank holds one net or several nets whose
    extents do not meet. A net with tracks in both banks is linked on M4.
    """

    def __init__(self, canvas, kit, upper, lower, top):
        self.canvas = canvas
        self.kit = kit
        self.upper = {net: row for row, nets in enumerate(upper) for net in nets.split()}
        self.lower = {net: row for row, nets in enumerate(lower) for net in nets.split()}
        self.rows = (len(upper), len(lower))
        self.y_upper = top
        self.y_lower = -1.0
        self.x = 0.0
        self.points = {}      # (bank, net) -> x of each drop onto its track
        self.wells = {}       # well name -> n-well boxes of its devices
        self.implant = []     # pSD boxes of each run of adjacent PMOS
        self.implant_open = False
        self.last = None
        self.exits = {}
        self.extra = []       # (bank, net, x) points that only stretch a track

    def track_y(self, bank, net):
        if bank == "upper":
            return self.y_upper + self.upper[net] * TRACK
        return self.y_lower - self.lower[net] * TRACK

    def advance(self, kind, gap):
        if self.last is not None:
            self.x += gap
        self.last = kind

    def connect(self, bank, net, x):
        if net.startswith("*"):
            return
        self.points.setdefault((bank, net), []).append(x)

    def mos(self, name, kind, w, l, d, g, s, body, ng=1, gap=0.35, well=None, bare=()):
        """Place one transistor; well names the n-well it shares with its neighbours.

        Terminals in bare get no via patch at the top of their strip.
        """
        self.advance("p" if kind == "pmos" else "n", gap)
        pcell = self.kit.get(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        activ = microns(pcell.bbox_per_layer(self.canvas.layer("activ")))
        x0 = self.x - activ[0]
        self.canvas.place(pcell, x0, 0)
        strips = sorted(self.kit.shapes(pcell, "m1"), key=lambda box: box.left)
        gates = sorted(self.kit.shapes(pcell, "poly"), key=lambda box: box.left)
        terminals = []

        # SOURCES AND DRAINS
        for index, strip in enumerate(strips):
            net = s if index % 2 == 0 else d
            x1, _, x2, y2 = microns(strip)
            xc = x0 + (x1 + x2) / 2
            if net not in bare:
                self.canvas.box("m1", xc - 0.105, y2 - 0.28, xc + 0.105, y2 + 0.17)
            terminals.append((net, "sd", xc, y2 - SD_VIA_DROP))
            if not net.startswith("*"):
                self.canvas.via("v1", xc, y2 - SD_VIA_DROP, "v", "v")
                self.riser(xc, y2 - SD_VIA_DROP, self.track_y("upper", net))
                self.connect("upper", net, xc)

        # GATE PAD
        left = x0 + min(box.left for box in gates) / 1000
        right = x0 + max(box.right for box in gates) / 1000
        xg = (left + right) / 2
        bar_left, bar_right = min(left, xg - 0.15), max(right, xg + 0.15)
        self.canvas.box("poly", bar_left, -0.52, bar_right, -0.15)
        for box in gates:
            gx1, gy1, gx2, _ = microns(box)
            self.canvas.box("poly", x0 + gx1, -0.2, x0 + gx2, gy1 + 0.01)
        self.canvas.box("cont", xg - 0.08, -0.435, xg + 0.08, -0.275)
        self.canvas.box("m1", xg - 0.16, -0.505, xg + 0.16, -0.205)
        terminals.append((g, "gate", xg, -0.355))
        if not g.startswith("*"):
            self.canvas.via("v1", xg, -0.355, "v", "v")
            self.riser(xg, -0.355, self.track_y("lower", g))
            self.connect("lower", g, xg)

        if kind == "pmos":
            psd = microns(pcell.bbox_per_layer(self.canvas.layer("psd")))
            box = (min(bar_left - 0.18, x0 + psd[0]), -0.62, max(bar_right + 0.18, x0 + psd[2]), psd[3])
            if self.implant and self.implant_open:
                self.implant[-1].append(box)
            else:
                self.implant.append([box])
            self.join_well(well or body, microns(pcell.bbox_per_layer(self.canvas.layer("nwell"))), x0)
        self.implant_open = kind == "pmos"
        self.x += activ[2] - activ[0]
        return terminals

    def riser(self, x, y_from, y_to):
        self.canvas.wire("m2", x, y_from, x, y_to, 0.2)
        self.canvas.via("v2", x, y_to, "v", "h")

    def tap(self, kind, net, gap=0.35, well=None):
        """A substrate (ptap1) or well (ntap1) tie, wired to net's upper track."""
        self.advance("p" if kind == "ntap1" else "n", gap)
        self.implant_open = False
        if kind == "ntap1":
            pcell = self.kit.get("ntap1", w="1u", l="0.78u")
        else:
            pcell = self.kit.get("ptap1", w="0.78u", l="0.78u")
        activ = microns(pcell.bbox_per_layer(self.canvas.layer("activ")))
        x0 = self.x - activ[0]
        self.canvas.place(pcell, x0, 0)
        xc, yc = x0 + (activ[0] + activ[2]) / 2, (activ[1] + activ[3]) / 2
        if not net.startswith("*"):
            self.canvas.via("v1", xc, yc, "v", "v")
            self.riser(xc, yc, self.track_y("upper", net))
            self.connect("upper", net, xc)
        if kind == "ntap1":
            self.join_well(well or net, microns(pcell.bbox_per_layer(self.canvas.layer("nwell"))), x0)
        self.x += activ[2] - activ[0]

    def join_well(self, well, nwell, x0):
        self.wells.setdefault(well, []).append((x0 + nwell[0], nwell[1], x0 + nwell[2], nwell[3]))

    def exit(self, net, bank, side):
        """Carry net's track to the west or east edge of the strip."""
        self.exits.setdefault((bank, net), []).append(side)

    def finish(self, links=(), right_margin=0.6):
        """Draw wells, tracks and M4 links; return the strip's extent and the track ends."""
        self.right = self.x + right_margin
        for boxes in self.wells.values():
            x1 = min(box[0] for box in boxes)
            x2 = max(box[2] for box in boxes)
            y1 = min(box[1] for box in boxes)
            y2 = max(box[3] for box in boxes)
            self.canvas.box("nwell", x1, y1, x2, y2)
        for boxes in self.implant:
            self.canvas.box("psd", min(box[0] for box in boxes), -0.62, max(box[2] for box in boxes),
                            max(box[3] for box in boxes))

        # M4 links, at the first upper drop of each net that has both banks
        for net in links:
            x = sorted(self.points[("upper", net)])[0]
            yu, yl = self.track_y("upper", net), self.track_y("lower", net)
            self.canvas.wire("m4", x, yu, x, yl, 0.2)
            self.canvas.via("v3", x, yu, "h", "v")
            self.canvas.via("v3", x, yl, "h", "v")
            self.points.setdefault(("lower", net), []).append(x)

        for bank, net, x in self.extra:
            self.points.setdefault((bank, net), []).append(x)
        ends = {}
        extents = {}
        for (bank, net), xs in self.points.items():
            xs = list(xs)
            for side in self.exits.get((bank, net), []):
                xs.append(LEFT_EDGE if side == "west" else self.right)
            x1, x2 = min(xs) - 0.145, max(xs) + 0.145
            y = self.track_y(bank, net)
            row = (bank, self.upper[net] if bank == "upper" else self.lower[net])
            for other, (ox1, ox2) in extents.get(row, {}).items():
                if x1 < ox2 + 0.3 and ox1 < x2 + 0.3:
                    raise ValueError(f"tracks {net} and {other} meet on {row}")
            extents.setdefault(row, {})[net] = (x1, x2)
            self.canvas.box("m3", x1, y - 0.1, x2, y + 0.1)
            ends[(bank, net)] = (x1, x2, y)
        self.ends = ends
        return ends

    @property
    def top(self):
        return self.y_upper + (self.rows[0] - 1) * TRACK + 0.1

    @property
    def bottom(self):
        return self.y_lower - (self.rows[1] - 1) * TRACK - 0.1


# CHANNEL CELL
# Devices of richold_chan in placement order, west to east: name, kind, w, l,
# fingers, drain, gate, source, body and the n-well a PMOS sits in. A row
# named tap is a well or substrate tie. Redraw the cell by editing this table
# and the rows of its tracks.
CHAN_DEVICES = [
    ("tap", "ntap1", "VDD", "vdd"),
    ("XMNP", "pmos", 0.3, 0.13, 1, "OFF", "SEL", "VDD", "VDD", "vdd"),
    ("XMNQ", "pmos", 0.3, 0.13, 1, "OFF", "PH", "VDD", "VDD", "vdd"),
    ("tap", "ntap1", "TOP", "top"),
    ("XMPC", "pmos", 0.3, 0.5, 1, "VDD", "GATE", "TOP", "TOP", "top"),
    ("XMPH", "pmos", 0.3, 0.13, 1, "VDD", "PH", "PASS", "TOP", "top"),
    ("XMUP", "pmos", 0.15, 0.6, 1, "TOP", "SHADOW", "PASS", "TOP", "top"),
    ("XMPS", "pmos", 0.3, 0.13, 1, "TOP", "PASS", "SHADOW", "TOP", "top"),
    ("XMPASS", "pmos", 0.15, 0.13, 1, "TOP", "PASS", "GATE", "TOP", "top"),
    ("tap", "ptap1", "VSS", None),
    ("XMNH", "nmos", 0.3, 0.13, 1, "OFF", "PH", "STACK", "VSS", None),
    ("XMNS", "nmos", 0.3, 0.13, 1, "STACK", "SEL", "VSS", "VSS", None),
    ("XMRS", "nmos", 0.3, 0.13, 1, "SINK", "SEL", "VSS", "VSS", None),
    ("XMRP", "nmos", 0.3, 0.13, 1, "SINK", "PRE", "VSS", "VSS", None),
    ("XMRB", "nmos", 0.3, 0.13, 1, "BOTTOM", "OFF", "SINK", "VSS", None),
    ("XMCL", "nmos", 0.3, 0.13, 1, "CLAMP", "OFF", "VSS", "VSS", None),
    ("XMCC", "nmos", 0.6, 0.13, 1, "GATE", "VDD", "CLAMP", "VSS", None),
    ("XMSL", "nmos", 0.15, 0.13, 1, "SCLAMP", "OFF", "VSS", "VSS", None),
    ("XMSC", "nmos", 0.15, 0.13, 1, "SHADOW", "VDD", "SCLAMP", "VSS", None),
    ("tap", "ptap1", "VSS", None),
    ("XMKS", "nmos", 0.6, 0.13, 1, "CHAIN", "SEL", "BOTTOM", "VSS", None),
    ("XMKP", "nmos", 0.6, 0.13, 1, "PASS", "PH", "CHAIN", "VSS", None),
    ("XMPB", "nmos", 0.3, 0.13, 1, "PASS", "SHADOW", "BOTTOM", "VSS", None),
    ("XMIN", "nmos", 0.5, 0.13, 1, "VIN", "SHADOW", "BOTTOM", "VSS", None),
    ("XMS", "nmos", 2.0, 0.13, 2, "VIN", "GATE", "BUS", "VSS", None),
    ("tap", "ptap1", "VSS", None),
]
CHAN_BOOST = (11.0, 11.0)  # XCB, TOP over BOTTOM
CHAN_UPPER = ["VSS", "VIN", "BUS", "STACK SINK CHAIN", "CLAMP SCLAMP", "OFF", "SHADOW", "PASS", "GATE", "VDD",
              "BOTTOM", "TOP"]
CHAN_LOWER = ["SEL", "PRE", "PH", "OFF", "SHADOW", "PASS", "GATE", "VDD"]
CHAN_LINKS = ["OFF", "SHADOW", "PASS", "GATE", "VDD"]
CHAN_WEST = {"upper": ["VIN", "VDD", "VSS"], "lower": ["SEL", "PRE", "PH"]}


def place_row(strip, devices):
    previous = None
    for row in devices:
        if row[0] == "tap":
            _, kind, net, well = row
            kind_now = "p" if kind == "ntap1" else "n"
            strip.tap(kind, net, gap=row_gap(previous, kind_now, well), well=well)
            previous = (kind_now, well)
        else:
            name, kind, w, l, ng, d, g, s, body, well = row
            kind_now = "p" if kind == "pmos" else "n"
            strip.mos(name, kind, w, l, d, g, s, body, ng=ng, gap=row_gap(previous, kind_now, well), well=well)
            previous = (kind_now, well)


def row_gap(previous, kind, well):
    """Activ spacing: n-wells of different nets stay 1.8 um apart."""
    if previous is None:
        return 0
    if previous == (kind, well):
        return 0.35
    if previous[0] == "p" and kind == "p":
        return 2.7
    return 1.0


def draw_chan(layout, kit):
    canvas = Canvas(layout, "core_chan")
    strip = Strip(canvas, kit, CHAN_UPPER, CHAN_LOWER, top=2.0)
    place_row(strip, CHAN_DEVICES)
    for bank, nets in CHAN_WEST.items():
        for net in nets:
            strip.exit(net, bank, "west")
    strip.exit("BUS", "upper", "east")

    # BOOST CAPACITOR
    # The plate sits above the tracks with TOP's tab and BOTTOM's drop on its
    # west side, far from the bus end of the strip.
    w, l = CHAN_BOOST
    cap = kit.get("cmim", w=f"{w}u", l=f"{l}u")
    cap_x = strip.x - w - 1.0
    cap_y = strip.top + 2.0
    canvas.place(cap, cap_x, cap_y)
    bottom_x = cap_x + 0.5
    top_x = cap_x - 2.2
    strip.extra += [("upper", "BOTTOM", bottom_x), ("upper", "TOP", top_x)]
    ends = strip.finish(links=CHAN_LINKS)

    y_bottom = ends[("upper", "BOTTOM")][2]
    canvas.via("v4", bottom_x, cap_y - 0.3, "v", "sq")
    canvas.wire("m4", bottom_x, cap_y - 0.3, bottom_x, y_bottom, 0.2)
    canvas.via("v3", bottom_x, y_bottom, "h", "v")

    y_top = ends[("upper", "TOP")][2]
    canvas.box("tm1", cap_x - 0.3, cap_y - 0.3, cap_x + w + 0.3, cap_y + l + 0.3)
    canvas.box("tm1", top_x - 0.82, cap_y + 1.0, cap_x + 1.0, cap_y + 3.0)
    canvas.box("m5", top_x - 0.4, cap_y + 1.6, top_x + 0.4, cap_y + 2.4)
    canvas.via("tv1", top_x, cap_y + 2.0)
    canvas.stack(top_x, cap_y + 2.0, "m4", "m5", "v", "sq")
    canvas.wire("m4", top_x, cap_y + 2.0, top_x, y_top, 0.2)
    canvas.via("v3", top_x, y_top, "h", "v")

    # BUS TO THE PLATE OF CH
    _, _, y_bus = ends[("upper", "BUS")]
    x_bus = strip.right - 0.2
    canvas.via("v3", x_bus, y_bus, "h", "v")
    canvas.via("v4", x_bus, y_bus, "v", "h")
    canvas.box("m4", x_bus - 0.1, y_bus - 0.4, x_bus + 0.1, y_bus + 0.4)
    canvas.wire("m5", x_bus, y_bus, strip.right + 1.0, y_bus, 0.6)
    return canvas, strip


# TRIM DRIVERS
def trim_bit(bit, w_out, mirrored):
    """Devices of one bit driver: the NAND of PH2 and the bit, its inverter, the output pair."""
    n, nm, g, b, code = f"N{bit}", f"NM{bit}", f"G{bit}", f"B{bit}", f"CODE{bit}"
    well = f"bits{bit // 2}"
    nmos = [
        (f"XMB{bit}R", "nmos", w_out, 0.13, 1, b, n, "VREF", "VSS", None),
        (f"XMB{bit}G", "nmos", w_out, 0.13, 1, b, g, "VSS", "VSS", None),
        (f"XMI{bit}N", "nmos", 0.3, 0.13, 1, g, n, "VSS", "VSS", None),
        (f"XMA{bit}N2", "nmos", 0.3, 0.13, 1, nm, code, "VSS", "VSS", None),
        (f"XMA{bit}N1", "nmos", 0.3, 0.13, 1, n, "PH2", nm, "VSS", None),
    ]
    pmos = [
        (f"XMA{bit}P1", "pmos", 0.3, 0.13, 1, n, "PH2", "VDD", "VDD", well),
        (f"XMA{bit}P2", "pmos", 0.3, 0.13, 1, n, code, "VDD", "VDD", well),
        (f"XMI{bit}P", "pmos", 0.6, 0.13, 1, g, n, "VDD", "VDD", well),
    ]
    if mirrored:
        return [("tap", "ntap1", "VDD", well)] + pmos[::-1] + nmos[::-1]
    return nmos + pmos


TRIM_DEVICES = (
    [("tap", "ptap1", "VSS", None)] + trim_bit(5, 0.6, False) + trim_bit(4, 0.4, True)
    + [("tap", "ptap1", "VSS", None)] + trim_bit(3, 0.3, False) + trim_bit(2, 0.3, True)
    + [("tap", "ptap1", "VSS", None)] + trim_bit(1, 0.3, False) + trim_bit(0, 0.3, True)
    + [("tap", "ptap1", "VSS", None),
       ("XMFG", "nmos", 0.6, 0.13, 1, "BF", "PH2B", "VSS", "VSS", None),
       ("XMFR", "nmos", 0.6, 0.13, 1, "BF", "PH2", "VREF", "VSS", None),
       ("XMPIN", "nmos", 0.3, 0.13, 1, "PH2B", "PH2", "VSS", "VSS", None),
       ("tap", "ptap1", "VSS", None),
       ("XMPIP", "pmos", 0.6, 0.13, 1, "PH2B", "PH2", "VDD", "VDD", "ph2"),
       ("tap", "ntap1", "VDD", "ph2")]
)
BITS = range(5, -1, -1)
TRIM_UPPER = [" ".join(f"NM{bit}" for bit in BITS), " ".join(f"N{bit}" for bit in BITS),
              " ".join(f"G{bit}" for bit in BITS), "VSS", "VDD", "VREF", "PH2B",
              " ".join(f"B{bit}" for bit in BITS) + " BF"]
TRIM_LOWER = [" ".join(f"N{bit}" for bit in BITS), " ".join(f"G{bit}" for bit in BITS), "PH2", "PH2B",
              " ".join(f"CODE{bit}" for bit in BITS)]
TRIM_LINKS = [f"N{bit}" for bit in BITS] + [f"G{bit}" for bit in BITS] + ["PH2B"]


def draw_trim_drivers(layout, kit):
    canvas = Canvas(layout, "core_trim_drivers")
    strip = Strip(canvas, kit, TRIM_UPPER, TRIM_LOWER, top=1.6)
    place_row(strip, TRIM_DEVICES)
    for net in ("VSS", "VDD", "VREF"):
        strip.exit(net, "upper", "west")
    for net in ("VSS", "VDD"):
        strip.exit(net, "upper", "east")
    strip.exit("PH2", "lower", "west")
    ends = strip.finish(links=TRIM_LINKS)

    # CODE inputs leave downwards on M2 under their first gate
    codes = {}
    for bit in BITS:
        x = sorted(strip.points[("lower", f"CODE{bit}")])[0]
        y = ends[("lower", f"CODE{bit}")][2]
        canvas.wire("m2", x, y, x, strip.bottom - 1.0, 0.2)
        codes[bit] = (x, strip.bottom - 1.0)
    strip.codes = codes
    return canvas, strip


# HOLD SWITCH
def draw_hold(layout, kit):
    canvas = Canvas(layout, "core_hold")
    strip = Strip(canvas, kit, ["VSS", "VDD", "PH1E_B"], ["PH1E", "PH1E_B"], top=5.2)
    mdn = strip.mos("XMDN", "nmos", 2.0, 0.13, "*X", "*PH1E_B", "*X", "VSS")
    maz = strip.mos("XMAZ", "nmos", 4.0, 0.13, "*OUT", "*PH1E", "*X", "VSS", gap=0.6, bare=["*OUT"])
    strip.tap("ptap1", "VSS", gap=2.0)
    strip.mos("XMIN", "nmos", 0.3, 0.13, "PH1E_B", "PH1E", "VSS", "VSS")
    strip.mos("XMIP", "pmos", 0.6, 0.13, "PH1E_B", "PH1E", "VDD", "VDD", gap=1.0, well="vdd")
    strip.tap("ntap1", "VDD", well="vdd")

    # S_AZ AND DUMMY GATES
    # Both gates drop the same length onto row 0 of the lower bank, PH1E
    # turning east and PH1E_B west, so their wiring matches.
    y0 = strip.track_y("lower", "PH1E")
    y1 = strip.track_y("lower", "PH1E_B")
    _, _, xg_az, yg = [t for t in maz if t[1] == "gate"][0]
    _, _, xg_dn, _ = [t for t in mdn if t[1] == "gate"][0]
    for x in (xg_az, xg_dn):
        canvas.via("v1", x, yg, "v", "v")
        strip.riser(x, yg, y0)
    x_turn = xg_dn - 0.9
    canvas.path("m3", [(xg_dn, y0), (x_turn, y0), (x_turn, y1)], 0.2)
    strip.extra += [("lower", "PH1E", xg_az), ("lower", "PH1E_B", x_turn)]
    strip.exit("PH1E", "lower", "east")
    for net in ("VSS", "VDD"):
        strip.exit(net, "upper", "east")
    strip.finish(links=["PH1E_B"])

    # X
    # Sources and drains on X rise on M2 to a bridge above S_az, where the
    # stack to TopMetal1 stands; nothing else runs above the devices.
    x_nodes = [t for t in mdn + maz if t[0] == "*X"]
    y_bridge = 4.6
    for _, _, x, y in x_nodes:
        canvas.via("v1", x, y, "v", "v")
        canvas.wire("m2", x, y, x, y_bridge, 0.2)
    xs = sorted(t[2] for t in x_nodes)
    canvas.wire("m2", xs[0], y_bridge, xs[-1], y_bridge, 0.2)
    x_stack = (xs[1] + xs[2]) / 2
    canvas.stack(x_stack, y_bridge, "m2", "m5", "h", "h")
    for metal in ("m3", "m4"):
        canvas.box(metal, x_stack - 0.2, y_bridge - 0.2, x_stack + 0.2, y_bridge + 0.2)
    y_landing = strip.top + 1.0
    canvas.wire("m5", x_stack, y_bridge, x_stack, y_landing, 0.8)
    canvas.via("tv1", x_stack, y_landing)
    canvas.box("tm1", x_stack - 0.82, y_landing - 0.82, x_stack + 0.82, y_landing + 0.82)
    strip.x_landing = (x_stack, y_landing)

    # OUT
    # The drain of S_az is taken at the foot of its strip, away from X.
    _, _, x_out, _ = [t for t in maz if t[0] == "*OUT"][0]
    canvas.box("m1", x_out - 0.105, 0.0, x_out + 0.105, 0.45)
    canvas.via("v1", x_out, 0.2, "h", "h")
    x_east = x_out + 1.0
    canvas.path("m2", [(x_out, 0.2), (x_east, 0.2), (x_east, strip.bottom - 1.0)], 0.2)
    strip.out = (x_east, strip.bottom - 1.0)
    return canvas, strip


# CAPACITOR ARRAY
# Trim units, top row first: F fixed, 5 to 0 the coded bits, d a dummy tied
# to VSS. The fixed array takes the outer ring, so every coded unit has
# X-covered units on all sides and the same fringe onto X. Bit 5 takes the
# odd squares of the inner block, bit 4 the odd rows of the odd columns, and
# every bit is point-symmetric about bit 0. The four corners are dummies.
TRIM_MAP = """
d F F F F F F F F F d
F 5 4 5 4 5 4 5 4 5 F
F 3 5 3 5 1 5 3 5 3 F
F 5 4 5 4 5 4 5 4 5 F
F 2 5 2 5 0 5 2 5 2 F
F 5 4 5 4 5 4 5 4 5 F
F 3 5 3 5 1 5 3 5 3 F
F 5 4 5 4 5 4 5 4 5 F
d F F F F F F F F F d
"""
UNIT = 1.15           # XC*_* and XCF*, 1.15 um square
PITCH_X = 3.54        # 1.9 um of TopMetal1 over a column and 1.64 um between columns
PITCH_Y = 3.28        # TopMetal1 pads of the dummy row stay 1.64 um from the strips
DUMMY_ROW = 4.10      # centre of the top and bottom dummy rows from the last active row
PLATE = UNIT + 1.2    # Metal5 plate, 0.6 um beyond the MIM
STRIP = 1.9           # TopMetal1 over a column, wide enough for TopVia2 everywhere
SLOTS = [-0.82, -0.41, 0.0, 0.41, 0.82]  # M3 tracks under a column, all below its plates
BIT_NETS = {"F": "BF", "5": "B5", "4": "B4", "3": "B3", "2": "B2", "1": "B1", "0": "B0"}
CH_UNIT = 10.66       # XCH0 to XCH15
CH_PLATE = CH_UNIT + 1.2


def trim_grid():
    rows = [line.split() for line in TRIM_MAP.strip().splitlines()][::-1]
    grid = {(row, column): name for row, names in enumerate(rows) for column, name in enumerate(names)}
    count = {name: list(grid.values()).count(name) for name in set(grid.values())}
    assert count == {"F": 32, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "d": 4}, count
    centre = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
    for name in BIT_NETS:
        places = [place for place, value in grid.items() if value == name]
        for axis in (0, 1):
            assert sum(place[axis] for place in places) / len(places) == centre[axis], name
    return grid, len(rows), len(rows[0])


def draw_array(layout, kit):
    canvas = Canvas(layout, "core_array")
    grid, rows, columns = trim_grid()
    unit = kit.get("cmim", w=f"{UNIT}u", l=f"{UNIT}u")

    def cx(column):
        return (column - (columns - 1) / 2) * PITCH_X

    def cy(row):
        if row < 0:
            return cy(0) - DUMMY_ROW
        if row >= rows:
            return cy(rows - 1) + DUMMY_ROW
        return (row - (rows - 1) / 2) * PITCH_Y

    half = PLATE / 2
    inner_dummies = [place for place, name in grid.items() if name == "d"]
    ring_dummies = [(row, column) for row in range(-1, rows + 1) for column in (-1, columns)]
    ring_dummies += [(row, column) for row in (-1, rows) for column in range(columns)]
    for row, column in list(grid) + ring_dummies:
        canvas.place(unit, cx(column) - UNIT / 2, cy(row) - UNIT / 2)

    # VSS FRAME
    # Metal5 under the dummy ring up to 0.3 um from the outer plates, and
    # Metal4 lids that close every gap between plates, so the bit wiring
    # below sees no opening towards X.
    frame = (cx(-1) - 1.5, cy(-1) - 2.2, cx(columns) + 1.5, cy(rows) + 2.2)
    inner = (cx(0) - half - 0.3, cy(0) - half - 0.3, cx(columns - 1) + half + 0.3, cy(rows - 1) + half + 0.3)
    canvas.box("m5", frame[0], frame[1], inner[0], frame[3])
    canvas.box("m5", inner[2], frame[1], frame[2], frame[3])
    canvas.box("m5", frame[0], frame[1], frame[2], inner[1])
    canvas.box("m5", frame[0], inner[3], frame[2], frame[3])
    for row, column in inner_dummies:
        toward = -1 if column == 0 else 1
        canvas.box("m5", cx(column), cy(row) - half, cx(column) + toward * (half + 0.3), cy(row) + half)
        toward = -1 if row == 0 else 1
        canvas.box("m5", cx(column) - half, cy(row), cx(column) + half, cy(row) + toward * (half + 0.3))

    # The lids reach under the plates on both sides of every gap and keep
    # 0.24 um from the drops, which come within 0.92 um of a column's centre.
    lids_y = [(cy(row) + 0.85, cy(row + 1) - 0.89) for row in range(rows - 1)]
    lids_y += [(cy(0) - 2.585, cy(0) - 0.89), (cy(rows - 1) + 0.85, cy(rows - 1) + 2.585)]
    lids_x = [(cx(column) + 1.16, cx(column + 1) - 1.16) for column in range(-1, columns)]
    for y1, y2 in lids_y:
        canvas.box("m4", frame[0] + 0.5, y1, frame[2] - 0.5, y2)
    for x1, x2 in lids_x:
        canvas.box("m4", x1, lids_y[-2][0], x2, lids_y[-1][1])
    for x in (frame[0] + 0.9, frame[2] - 0.9):
        for y1, y2 in lids_y[-2:]:
            canvas.via("v4", x, snap((y1 + y2) / 2, 0.01), "sq", "sq")

    ring = 1.64
    for x in (cx(-1), cx(columns)):
        canvas.box("tm1", x - ring / 2, cy(-1) - ring / 2, x + ring / 2, cy(rows) + ring / 2)
    for y in (cy(-1), cy(rows)):
        canvas.box("tm1", cx(-1) - ring / 2, y - ring / 2, cx(columns) + ring / 2, y + ring / 2)
    for row, column in inner_dummies:
        toward = -1 if column == 0 else 1
        canvas.box("tm1", cx(column) - toward * ring / 2, cy(row) - ring / 2, cx(column + toward),
                   cy(row) + ring / 2)
    for x in (cx(-1), cx(columns)):
        for row in range(rows - 1):
            canvas.via("tv1", x, cy(row) + PITCH_Y / 2)

    # X OVER THE TRIM UNITS
    # One TopMetal1 strip of the same width over every column, and a
    # TopMetal2 stripe over every other row gap, so each unit sees one
    # stripe on one side and the same metal above it.
    stripes = [cy(0) - PITCH_Y / 2] + [cy(row) + PITCH_Y / 2 for row in range(1, rows - 1, 2)]
    for column in range(columns):
        active = [row for row in range(rows) if grid[(row, column)] != "d"]
        if active[0] == 0:
            y1 = cy(0) - PITCH_Y / 2
        else:
            y1 = cy(active[0]) - UNIT / 2 - 0.245
        if active[-1] == rows - 1:
            y2 = cy(rows - 1) + PITCH_Y / 2
        else:
            y2 = cy(active[-1]) + UNIT / 2 + 0.245
        canvas.box("tm1", cx(column) - STRIP / 2, y1, cx(column) + STRIP / 2, y2)
        for y in stripes:
            if y - 0.95 >= y1 and y + 0.95 <= y2:
                canvas.via("tv2", cx(column), y)

    # BOTTOM PLATES
    # Each plate drops straight onto its bit's M3 track, which runs down the
    # column to the collectors. Every drop is the same small M4 pad, because
    # a stub that turns along the plate picks up 1.5 aF more from X.
    collectors = {net: cy(0) - half - 1.75 - index * TRACK
                  for index, net in enumerate(["B5", "BF", "B4", "B3", "B2", "B1", "B0"])}
    reach = {net: [] for net in collectors}
    for column in range(columns):
        present = sorted({grid[(row, column)] for row in range(rows)} - {"d"}, key="F543210".index)
        slot = dict(zip(present, SLOTS[(len(SLOTS) - len(present)) // 2:]))
        for name in present:
            net = BIT_NETS[name]
            x = cx(column) + slot[name]
            units = [row for row in range(rows) if grid[(row, column)] == name]
            for row in units:
                y = cy(row)
                canvas.box("m4", x - 0.1, y - 0.36, x + 0.1, y + 0.36)
                canvas.via("v4", x, y, "v", "sq")
                canvas.via("v3", x, y, "v", "v")
            canvas.wire("m3", x, cy(units[-1]), x, collectors[net], 0.2)
            canvas.via("v3", x, collectors[net], "v", "h")
            reach[net].append(x)

    canvas.frame = frame
    canvas.stripes = stripes
    canvas.collectors = collectors
    canvas.reach = reach
    canvas.gaps_x = [cx(column) + PITCH_X / 2 for column in range(-1, columns)]
    return canvas


# HOLD CAPACITOR STACK
# Below the Ch units, X on M4 and M2 lies between plates of A on M5, M3 and
# M1, and an A guard surrounds X on each of its metals. This capacitance
# does not follow the MIM corner, and neither does the fringe of the trim
# units, so the trim step keeps its ratio to Ch over the cap corners.
STACK_INSET = 0.4     # X plates inside the MIM edge, under the 10 um of M4.f and M2.f
GUARD_SPACE = 0.3     # X plates to the A guard around them on the same metal
CH_GAP = 1.6          # least gap between units, room for the X island on M5
BARE = {(2, 0), (2, 4)}  # no stack: the bit wiring crosses under the first, the second mirrors it


class StackOfPlates:
    """Plates under the Ch units, collected as regions and drawn at the end."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.footprint = pya.Region()
        self.plates = pya.Region()
        self.x_plates = pya.Region()
        self.x_bridges = pya.Region()
        self.holes = pya.Region()
        self.units = []

    @staticmethod
    def rect(x1, y1, x2, y2):
        return pya.Region(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def add_unit(self, x, y):
        side = CH_UNIT / 2
        plate = self.rect(x - side - 0.6, y - side - 0.6, x + side + 0.6, y + side + 0.6)
        self.footprint += plate
        self.plates += plate
        self.x_plates += self.rect(x - side + STACK_INSET, y - side + STACK_INSET, x + side - STACK_INSET,
                                   y + side - STACK_INSET)
        self.holes += self.rect(x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        self.units.append((x, y))

    def add_gap(self, x1, y1, x2, y2):
        """The gap between two stacked units: an X island on M5 under the TopMetal1 bridge."""
        side = CH_UNIT / 2
        edge = side + 0.6
        canvas = self.canvas
        if y1 == y2:
            self.footprint += self.rect(x1 + edge, y1 - edge, x2 - edge, y1 + edge)
            self.x_bridges += self.rect(x1 + side - STACK_INSET, y1 - 1.8, x2 - side + STACK_INSET, y1 + 1.8)
            xc = snap((x1 + x2) / 2)
            canvas.box("m5", x1 + edge + 0.3, y1 - 1.8, x2 - edge - 0.3, y1 + 1.8)
            points = [(xc, y1 + offset) for offset in (-0.84, 0.0, 0.84)]
            drops = [(xc, y1 + offset) for offset in (-1.26, -0.42, 0.42, 1.26)]
        else:
            self.footprint += self.rect(x1 - edge, y1 + edge, x1 + edge, y2 - edge)
            self.x_bridges += self.rect(x1 - 1.8, y1 + side - STACK_INSET, x1 + 1.8, y2 - side + STACK_INSET)
            yc = snap((y1 + y2) / 2)
            canvas.box("m5", x1 - 1.8, y1 + edge + 0.3, x1 + 1.8, y2 - edge - 0.3)
            points = [(x1 + offset, yc) for offset in (-0.84, 0.0, 0.84)]
            drops = [(x1 + offset, yc) for offset in (-1.26, -0.42, 0.42, 1.26)]
        for x, y in points:
            canvas.via("tv1", x, y)
        for x, y in drops:
            canvas.via("v4", x, y, "sq", "sq")

    def draw(self):
        canvas = self.canvas
        x4 = (self.x_plates + self.x_bridges).merged()
        guard4 = self.footprint.merged() - x4.sized(um(GUARD_SPACE))
        guard2 = self.plates.merged() - self.x_plates.sized(um(GUARD_SPACE))
        self.region("m4", x4)
        self.region("m4", guard4)
        self.region("m2", self.x_plates)
        self.region("m2", guard2)
        self.region("m3", self.footprint.merged() - self.holes)
        self.region("m1", self.footprint)

        # A: via stacks in the guard ring, 0.25 um outside each MIM edge
        side = CH_UNIT / 2
        ring = side + 0.25
        along = [-side + 0.5, -side / 2, side / 2, side - 0.5]
        for x, y in self.units:
            points = [(x + t, y + sign * ring) for t in along for sign in (-1, 1)]
            points += [(x + sign * ring, y + t) for t in along for sign in (-1, 1)]
            for px, py in points:
                for kind in ("v1", "v2", "v3", "v4"):
                    canvas.via(kind, snap(px), snap(py), "sq", "sq")

            # X: M4 plate to M2 plate through an island in the M3 sheet
            canvas.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            canvas.via("v3", x, y, "sq", "sq")
            canvas.via("v2", x, y, "sq", "sq")

    def region(self, layer, region):
        self.canvas.cell.shapes(self.canvas.layer(layer)).insert(region)


# TOP LEVEL
def draw_core(layout, kit):
    top = Canvas(layout, "richold_core")
    array = draw_array(layout, kit)
    top.place(array.cell, 0, 0)
    frame = array.frame

    # HOLD CAPACITOR RING
    # Ch's 16 units stand on the ring of a 5 x 5 grid around the trim array,
    # so their centroid is the array's centre. Their TopMetal1 is joined
    # along the ring, and so is the stack of plates below them.
    half = CH_PLATE / 2
    centre_x = snap(max(frame[2] + 0.8 + half, 2 * (CH_PLATE + CH_GAP)), 0.01)
    centre_y = snap(max(frame[3] + 0.8 + half, 2 * (CH_PLATE + CH_GAP)), 0.01)
    ring_x = [snap(centre_x * (index - 2) / 2) for index in range(5)]
    ring_y = [snap(centre_y * (index - 2) / 2) for index in range(5)]
    places = [(i, j) for i in range(5) for j in range(5) if i in (0, 4) or j in (0, 4)]
    ch = kit.get("cmim", w=f"{CH_UNIT}u", l=f"{CH_UNIT}u")
    for i, j in places:
        top.place(ch, ring_x[i] - CH_UNIT / 2, ring_y[j] - CH_UNIT / 2)
    topmetal = microns(ch.bbox_per_layer(top.layer("tm1")))
    inset = (topmetal[2] - topmetal[0]) / 2
    stack = StackOfPlates(top)
    for i, j in places:
        if (i, j) not in BARE:
            stack.add_unit(ring_x[i], ring_y[j])
    for i, j in places:
        for di, dj in ((1, 0), (0, 1)):
            if (i + di, j + dj) not in places or (di and j not in (0, 4)) or (dj and i not in (0, 4)):
                continue
            x1, y1, x2, y2 = ring_x[i], ring_y[j], ring_x[i + di], ring_y[j + dj]
            if di:
                top.box("tm1", x1 + inset - 0.1, y1 - 2.0, x2 - inset + 0.1, y1 + 2.0)
            else:
                top.box("tm1", x1 - 2.0, y1 + inset - 0.1, x1 + 2.0, y2 - inset + 0.1)
            if (i, j) in BARE or (i + di, j + dj) in BARE:
                if di:
                    top.box("m5", x1 + half - 0.1, y1 - 3.0, x2 - half + 0.1, y1 + 3.0)
                else:
                    top.box("m5", x1 - 3.0, y1 + half - 0.1, x1 + 3.0, y2 - half + 0.1)
            else:
                stack.add_gap(x1, y1, x2, y2)
    stack.draw()
    ring_left, ring_right = ring_x[0] - half, ring_x[4] + half
    ring_bottom = ring_y[0] - half

    # TopMetal2 stripes join the trim array's X to the side columns of Ch
    for y in array.stripes:
        top.box("tm2", ring_x[0] - 1.0, y - 1.0, ring_x[4] + 1.0, y + 1.0)
        for j in range(5):
            if ring_y[j] - inset <= y - 0.95 and y + 0.95 <= ring_y[j] + inset:
                top.via("tv2", ring_x[0], y)
                top.via("tv2", ring_x[4], y)

    # CHANNEL CELLS
    # Both cells are one drawing, placed so that each bus stub meets a side
    # unit of Ch on the same straight Metal5 run.
    chan, chan_strip = draw_chan(layout, kit)
    y_bus = chan_strip.ends[("upper", "BUS")][2]
    stub = chan_strip.right + 1.0
    chan_x = ring_left - 7.0 - stub
    chans = {"XCH0": ring_y[3] - y_bus, "XCHREF": ring_y[1] - y_bus}
    for name, y in chans.items():
        top.place(chan.cell, chan_x, y)
        top.wire("m5", chan_x + stub, y + y_bus, ring_left + 1.0, y + y_bus, 0.6)

    # HOLD SWITCH
    hold, hold_strip = draw_hold(layout, kit)
    landing_x, landing_y = hold_strip.x_landing
    hold_x = ring_right + 2.7
    hold_y = -landing_y
    top.place(hold.cell, hold_x, hold_y)
    top.box("tm1", ring_x[4] + inset - 0.1, -1.0, hold_x + landing_x + 0.82, 1.0)

    # TRIM DRIVERS
    trim, trim_strip = draw_trim_drivers(layout, kit)
    channel = [ring_bottom - 2.0 - index * TRACK for index in range(7)]
    y_b_row = trim_strip.ends[("upper", "B5")][2]
    trim_y = channel[-1] - 1.0 - y_b_row
    trim_x = snap(-trim_strip.right / 2)
    top.place(trim.cell, trim_x, trim_y)

    # BIT WIRING
    # Collectors under the frame gather each bit's column tracks; the bit
    # then drops on M3 under the bare unit of Ch and crosses to its driver
    # in a channel of M4 rows below the ring. The drops keep close to the
    # middle of that unit, the smaller bits nearest, to stay out of reach of
    # the X plates under its neighbours.
    order = ["B5", "B4", "B3", "B2", "B1", "B0", "BF"]
    east_gap, west_gap = array.gaps_x[6], array.gaps_x[5]
    descents = {"B0": east_gap - TRACK, "B1": east_gap, "B2": east_gap + TRACK, "B3": west_gap + TRACK,
                "B4": west_gap, "B5": west_gap - TRACK, "BF": array.gaps_x[4]}
    drivers = {}
    for net in order:
        x1, x2, _ = trim_strip.ends[("upper", net)]
        middle = snap(trim_x + (x1 + x2) / 2)
        candidates = sorted((snap(middle + step * 0.1) for step in range(-40, 41)), key=lambda x: abs(x - middle))
        drivers[net] = next(x for x in candidates if trim_x + x1 + 0.2 <= x <= trim_x + x2 - 0.2
                            and all(abs(x - descents[other]) > 0.5 for other in order if other != net))
    for index, net in enumerate(order):
        y_collector = array.collectors[net]
        xs = array.reach[net] + [descents[net]]
        top.wire("m4", min(xs), y_collector, max(xs), y_collector, 0.2)
        x, y = descents[net], channel[index]
        top.via("v3", x, y_collector, "v", "h")
        top.wire("m3", x, y_collector, x, y, 0.2)
        top.via("v3", x, y, "v", "h")
        top.wire("m4", x, y, drivers[net], y, 0.2)
        top.via("v3", drivers[net], y, "v", "h")
        top.wire("m3", drivers[net], y, drivers[net], trim_y + y_b_row, 0.2)

    # SUPPLIES, REFERENCE AND PH1
    # Vertical M4 lines west of the channel cells and east of the hold switch
    # reach the ends of the driver strip's tracks, which M3 carries across.
    def track(strip, x0, y0, bank, net, side):
        x1, x2, y = strip.ends[(bank, net)]
        return (x0 + (x1 if side == "west" else x2), y0 + y)

    def extend(point, x):
        top.wire("m3", point[0], point[1], x, point[1], 0.2)
        top.via("v3", x, point[1], "h", "v")
        return point[1]

    west = {"VSS": chan_x - 1.0, "VDD": chan_x - 1.6, "VREF": chan_x - 2.2, "PH1": chan_x - 2.8}
    reach_west = {net: [] for net in west}
    for name, y0 in chans.items():
        for net in ("VSS", "VDD"):
            reach_west[net].append(extend(track(chan_strip, chan_x, y0, "upper", net, "west"), west[net]))
        reach_west["PH1"].append(extend(track(chan_strip, chan_x, y0, "lower", "PH", "west"), west["PH1"]))
    reach_west["VREF"].append(
        extend(track(chan_strip, chan_x, chans["XCHREF"], "upper", "VIN", "west"), west["VREF"]))
    for net in ("VSS", "VDD", "VREF"):
        reach_west[net].append(extend(track(trim_strip, trim_x, trim_y, "upper", net, "west"), west[net]))

    east = {"VSS": hold_x + hold_strip.right + 1.0, "VDD": hold_x + hold_strip.right + 1.6}
    reach_east = {net: [] for net in east}
    for net in east:
        reach_east[net].append(extend(track(hold_strip, hold_x, hold_y, "upper", net, "east"), east[net]))
        reach_east[net].append(extend(track(trim_strip, trim_x, trim_y, "upper", net, "east"), east[net]))

    # VSS SHIELDS
    # An M4 sheet over the drops under the bare unit and an M5 cover over the
    # channel and the driver tracks keep the fringe of the nearest X edges off
    # the bit wiring. The sheet also joins the frame of the trim array to VSS,
    # and the cover lands on the drivers' VSS track at its west end.
    bare_x = ring_x[2]
    sheet_top = array.collectors["B0"] - 0.34
    sheet_bottom = channel[0] + 0.34
    cover_top = ring_bottom - 0.65
    top.box("m4", bare_x - half, sheet_bottom, bare_x + half, sheet_top)
    for step in range(-4, 5):
        top.via("v4", bare_x + step * 1.2, frame[1] + 0.2, "sq", "sq")
        top.via("v4", bare_x + step * 1.2, cover_top - 0.5, "sq", "sq")
    x_vss, y_vss = track(trim_strip, trim_x, trim_y, "upper", "VSS", "west")
    top.box("m5", x_vss - 0.2, y_vss - 0.4, trim_x + trim_strip.right + 0.2, cover_top)
    top.box("m4", x_vss + 0.1, y_vss - 0.2, x_vss + 0.5, y_vss + 0.2)
    top.via("v3", x_vss + 0.3, y_vss, "h", "sq")
    top.via("v4", x_vss + 0.3, y_vss, "sq", "sq")

    for lines, reach in ((west, reach_west), (east, reach_east)):
        for net, x in lines.items():
            top.wire("m4", x, min(reach[net]), x, max(reach[net]), 0.3)

    # PORTS
    def tag(layer, text, point):
        top.label(layer, text, point[0], point[1])

    tag("tm1", "X", (ring_x[2], ring_y[4]))
    tag("m5", "A", (ring_x[0] - half + 0.5, ring_y[2]))
    tag("m2", "OUT", (hold_x + hold_strip.out[0], hold_y + hold_strip.out[1]))
    x, y = track(hold_strip, hold_x, hold_y, "lower", "PH1E", "east")
    tag("m3", "PH1E", (x - 0.1, y))
    x, y = track(trim_strip, trim_x, trim_y, "lower", "PH2", "west")
    tag("m3", "PH2", (x + 0.1, y))
    for bit, (x, y) in trim_strip.codes.items():
        tag("m2", f"CODE{bit}", (trim_x + x, trim_y + y))
    for name, suffix, vin in (("XCH0", "0", "VIN0"), ("XCHREF", "16", None)):
        for net in ("SEL", "PRE"):
            x, y = track(chan_strip, chan_x, chans[name], "lower", net, "west")
            tag("m3", net + suffix, (x + 0.1, y))
        if vin:
            x, y = track(chan_strip, chan_x, chans[name], "upper", "VIN", "west")
            tag("m3", vin, (x + 0.1, y))
    for net, x in west.items():
        tag("m4", net, (x, max(reach_west[net])))
    return top


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    draw_core(layout, Kit(layout))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


if __name__ == "__main__":
    main()
