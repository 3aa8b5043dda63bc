import json
import os
import pathlib
import subprocess
import sys
from dataclasses import dataclass, replace

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
PCELLS = BUILD / "pcells"

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)

# The PCells' pin shapes and text are left out, so that only the block's own labels name nets.
KEPT = {ACTIV, POLY, CONT, METAL1, METAL2, PSD, VIA1, NWELL, THICKOX, METAL5, TOPMETAL1,
        (28, 0), (29, 0), (30, 0), (36, 0), (49, 0), (50, 0), (66, 0), (111, 0), (125, 0), (128, 0), (129, 0)}

# PITCHES
TRACK = 0.3       # M1 track width
TRACK_PITCH = 0.6
TRUNK = 0.3       # M2 trunk width
TRUNK_PITCH = 0.7
JUMPER = 0.2      # M2 jumper width, one via wide
VIA = 0.19
GAP = 0.8         # between devices in a row
MARGIN = 1.5      # inside a guard ring
RING = 0.6        # guard ring diffusion width
WELL = 0.8        # NWell beyond an n-tap ring; the thick-oxide rule asks 0.62
SPACING = 3.0     # between guard rings
TALL = 30.0       # finger width above which a row gets its own tie


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    ng: int
    drain: str
    gate: str
    source: str
    bulk: str


def table(text):
    """Rows of name, kind, w, l, fingers, drain, gate, source, bulk; a resistor or capacitor row
    has name, kind, w, l, bends, its two nets (a capacitor's top plate first) and its bulk."""
    devices = {}
    for line in text.strip().splitlines():
        name, kind, w, l, ng, *nets = line.split()
        if kind in ("nmos", "pmos"):
            drain, gate, source, bulk = nets
        else:
            (drain, source, bulk), gate = nets, None
        devices[name] = Device(name, kind, float(w), float(l), int(ng), drain, gate, source, bulk)
    return devices


def split(device, parts):
    """One of several equal parallel parts of a device, which LVS merges back."""
    if device.ng % parts:
        raise SystemExit(f"{device.name}: {device.ng} fingers do not split into {parts}")
    return replace(device, w=device.w / parts, ng=device.ng // parts)


def dummy(device, net):
    return replace(device, name="dummy", drain=net, gate=net, source=net)


def ports(cell):
    for line in (ROOT / "spice" / f"{cell}.spice").read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise SystemExit(f"no .subckt line in spice/{cell}.spice")


# PCELLS

def key(device):
    pcell_name, params = parameters(device)
    return "_".join([pcell_name] + [f"{name}{value}" for name, value in params.items()]).replace(".", "p")


def parameters(device):
    if device.kind in ("nmos", "pmos"):
        return device.kind + "HV", {"w": f"{device.w:g}u", "l": f"{device.l:g}u", "ng": str(device.ng)}
    if device.kind == "rppd":
        # The PCell's l is one stripe. Extraction counts each bend as 2 w + 0.18 um more, so the stripes
        # are shortened by that much to keep the schematic's length.
        stripe = round((device.l - device.ng * (2 * device.w + 0.18)) / (device.ng + 1) / 0.005) * 0.005
        return "rppd", {"w": f"{device.w:g}u", "l": f"{stripe:.3f}u", "b": str(device.ng)}
    if device.kind == "cmim":
        return "cmim", {"w": f"{device.w:g}u", "l": f"{device.l:g}u"}
    return "via_stack", {"b_layer": "Metal2", "t_layer": device.kind, "vn_columns": 2, "vn_rows": 2}


def fetch(devices):
    PCELLS.mkdir(parents=True, exist_ok=True)
    wanted = {}
    for device in devices:
        path = PCELLS / f"{key(device)}.gds"
        if not path.exists():
            name, params = parameters(device)
            wanted[key(device)] = {"cell": key(device), "pcell": name, "params": params, "path": str(path)}
    if not wanted:
        return
    requests = PCELLS / "requests.json"
    requests.write_text(json.dumps(list(wanted.values())))
    environment = dict(os.environ, KLAYOUT_PATH=os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"))
    subprocess.run(["klayout", "-zz", "-rd", f"requests={requests}", "-r", str(ROOT / "layout" / "pcells.py")],
                   check=True, env=environment)
    for name in wanted:
        if not (PCELLS / f"{name}.gds").exists():
            raise SystemExit(f"KLayout wrote no {name}.gds")


loaded = {}


def pcell(device):
    name = key(device)
    if name not in loaded:
        fetch([device])
        cell = gdstk.read_gds(str(PCELLS / f"{name}.gds")).cells[0]
        shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) in KEPT]
        layers = {}
        for polygon in shapes:
            layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
        loaded[name] = (shapes, layers)
    return loaded[name]


def extent(boxes):
    return min(b[0][0] for b in boxes), min(b[0][1] for b in boxes), max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)


def size(device):
    shapes, layers = pcell(device)
    x0, y0, x1, y1 = extent(layers[ACTIV] if device.kind in ("nmos", "pmos") else [polygon.bounding_box() for polygon in shapes])
    return x1 - x0, y1 - y0


def stack(layer):
    return Device("stack", layer, 0, 0, 0, None, None, None, None)


# SHAPES

def snap(value, grid=0.005):
    return round(value / grid) * grid


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def via(cell, x, y):
    half = VIA / 2
    box(cell, VIA1, x - half, y - half, x + half, y + half)


def jumper(cell, x, y_from, y_to, on_metal2=False):
    if not on_metal2:
        via(cell, x, y_from)
    via(cell, x, y_to)
    end = VIA / 2 + 0.05
    box(cell, METAL2, x - JUMPER / 2, min(y_from, y_to) - end, x + JUMPER / 2, max(y_from, y_to) + end)


def contacts(cell, x0, y0, x1, y1, pitch=0.36):
    horizontal = x1 - x0 >= y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - 0.16) / pitch) + 1)
    start = snap((length - 0.16 - (count - 1) * pitch) / 2)
    for index in range(count):
        offset = start + index * pitch
        if horizontal:
            cx, cy = x0 + offset, (y0 + y1) / 2 - 0.08
        else:
            cx, cy = (x0 + x1) / 2 - 0.08, y0 + offset
        box(cell, CONT, cx, cy, cx + 0.16, cy + 0.16)


# ROWS

class Row:
    """Devices side by side, each terminal dropped by an M2 jumper to its net's M1 track below."""

    def __init__(self, parts, tapped=False):
        self.parts, self.tapped, self.tap = parts, tapped, None

    def width(self):
        return sum(size(part)[0] for part in self.parts) + GAP * (len(self.parts) - 1)

    def draw(self, top, x, y):
        nets = list(dict.fromkeys(net for part in self.parts for net in (part.source, part.drain, part.gate) if net))
        track_y = {net: y + TRACK / 2 + index * TRACK_PITCH for index, net in enumerate(nets)}
        base = y + len(nets) * TRACK_PITCH + 0.9

        # A tapped row has its own tie between the tracks and the devices, for fingers too tall
        # to lie within 20 um of the ties above and below the row.
        if self.tapped:
            self.tap = base - 0.9
            base += RING + 0.9
        reach = {net: [] for net in nets}
        height = 0
        for part in self.parts:
            draw = {"nmos": self.mos, "pmos": self.mos, "rppd": self.resistor, "cmim": self.capacitor}[part.kind]
            terminals, tall = draw(top, part, x, base)
            for net, terminal_x, terminal_y, on_metal2 in terminals:
                jumper(top, terminal_x, terminal_y, track_y[net], on_metal2)
                reach[net].append(terminal_x)
            height = max(height, tall)
            x += size(part)[0] + GAP
        tracks = [(net, track_y[net], min(reach[net]), max(reach[net])) for net in nets]
        return base + height + 0.6 - y, tracks

    @staticmethod
    def mos(top, part, x, base):
        shapes, layers = pcell(part)
        for polygon in shapes:
            top.add(polygon.copy().translate(x, base))
        strips = sorted(bounds for bounds in layers[METAL1])
        fingers = sorted(bounds for bounds in layers[POLY])

        # gate bar below the channel
        left, right = x + fingers[0][0][0], x + fingers[-1][1][0]
        box(top, POLY, left, base - 0.52, right, base - 0.18)
        for finger in fingers:
            middle = x + (finger[0][0] + finger[1][0]) / 2
            box(top, CONT, middle - 0.08, base - 0.45, middle + 0.08, base - 0.29)
        box(top, METAL1, left, base - 0.50, right, base - 0.24)
        terminals = [(part.gate, x + (fingers[0][0][0] + fingers[0][1][0]) / 2, base - 0.37, False)]

        # sources on even strips, drains on odd
        for index, strip in enumerate(strips):
            middle = x + (strip[0][0] + strip[1][0]) / 2
            box(top, METAL1, middle - 0.145, base, middle + 0.145, base + 0.29)
            terminals.append((part.drain if index % 2 else part.source, middle, base + 0.145, False))
        return terminals, size(part)[1]

    @staticmethod
    def resistor(top, part, x, base):
        """An rppd PCell with an odd number of bends, so that both heads lie at its foot."""
        if part.ng % 2 == 0:
            raise SystemExit(f"{part.name}: give an odd number of bends")
        shapes, layers = pcell(part)
        shift = x - extent([polygon.bounding_box() for polygon in shapes])[0]
        for polygon in shapes:
            top.add(polygon.copy().translate(shift, base))
        heads = sorted(layers[METAL1])
        terminals = [(net, shift + (head[0][0] + head[1][0]) / 2, base + (head[0][1] + head[1][1]) / 2, False)
                     for net, head in zip((part.drain, part.source), heads)]
        return terminals, extent([polygon.bounding_box() for polygon in shapes])[3]

    @staticmethod
    def capacitor(top, part, x, base):
        shapes, _ = pcell(part)
        left, bottom = x + 0.6, base + 2.5
        for polygon in shapes:
            top.add(polygon.copy().translate(left, bottom))
        pads = (base + 0.4, left + part.w - 1.2, left + 0.6)
        for layer, pad_x in ((TOPMETAL1, pads[1]), (METAL5, pads[2])):
            stack_shapes, _ = pcell(stack({TOPMETAL1: "TopMetal1", METAL5: "Metal5"}[layer]))
            for polygon in stack_shapes:
                top.add(polygon.copy().translate(pad_x, pads[0]))
        box(top, TOPMETAL1, pads[1] - 0.82, pads[0], pads[1] + 0.82, bottom + 1.0)
        box(top, METAL5, pads[2] - 0.35, pads[0], pads[2] + 0.35, bottom)
        return [(part.drain, pads[1], pads[0], True), (part.source, pads[2], pads[0], True)], bottom + part.l + 0.6 - base


# UNIT ARRAYS

class UnitArray:
    """Long-channel units turned upright in one row, with a dummy row above and below.

    Every source and every dummy terminal is on the rail. The gates share one M1 line across the
    middle of the row, and that line and each drain rise by M2 jumpers to tracks above the array.
    """

    PITCH = 1.6

    def __init__(self, units, rail):
        self.units, self.rail = units, rail

    def width(self):
        return self.PITCH * (len(self.units) - 1) + self.units[0].w + 0.6

    def unit(self, top, part, x, y):
        shapes, layers = pcell(part)
        for polygon in shapes:
            top.add(polygon.copy().rotate(1.5707963267948966).translate(x + part.w, y))
        length = size(part)[0]
        middle = y + length / 2
        box(top, POLY, x + part.w, middle - 0.3, x + part.w + 0.48, middle + 0.3)
        box(top, CONT, x + part.w + 0.25, middle - 0.08, x + part.w + 0.41, middle + 0.08)
        return length, (x + part.w + 0.33, middle)

    def draw(self, top, x, y):
        length = size(self.units[0])[0]
        right = x + self.width()
        rails = [y + 0.15 + index * (length + 1.2) for index in range(4)]
        rows = [rail + 0.6 for rail in rails[:3]]
        for rail in rails:
            box(top, METAL1, x - MARGIN, rail - 0.15, right, rail + 0.15)

        # substrate ties under the inner rails
        for rail in rails[1:3]:
            box(top, ACTIV, x - MARGIN, rail - 0.15, right, rail + 0.15)
            box(top, PSD, x - MARGIN - 0.1, rail - 0.25, right + 0.1, rail + 0.25)
            contacts(top, x - MARGIN + 0.2, rail - 0.15, right - 0.2, rail + 0.15)

        gates, rises = {}, {}
        for row, base in enumerate(rows):
            for index, part in enumerate(self.units):
                left = x + index * self.PITCH
                if row != 1:
                    part = dummy(part, self.rail)
                _, (pad_x, pad_y) = self.unit(top, part, left, base)
                gates.setdefault((row, part.gate), []).append((pad_x, pad_y))

                # strip ends
                box(top, METAL1, left + 0.07, rails[row] - 0.15, left + part.w - 0.07, base + 0.23)
                if part.drain == self.rail:
                    box(top, METAL1, left + 0.07, base + length - 0.23, left + part.w - 0.07, rails[row + 1] + 0.15)
                else:
                    drain_x = left + part.w / 2
                    box(top, METAL1, drain_x - 0.145, base + length - 0.3, drain_x + 0.145, base + length - 0.01)
                    rises.setdefault(part.drain, []).append((drain_x, base + length - 0.155))

        # gate lines and dummy gate drops
        for (row, net), pads in gates.items():
            pad_y = pads[0][1]
            if net == self.rail:
                for pad_x, _ in pads:
                    box(top, METAL1, pad_x - 0.13, rails[row] - 0.15, pad_x + 0.13, pad_y + 0.13)
            else:
                line_left, line_right = min(p[0] for p in pads) - 0.13, max(p[0] for p in pads) + 0.13
                box(top, METAL1, line_left, pad_y - 0.13, line_right, pad_y + 0.13)
                rises.setdefault(net, []).append((line_right - 0.3, pad_y))

        # drain and gate tracks above the top rail
        tracks = [(self.rail, rails[0], x - MARGIN, x - MARGIN)]
        first = rails[3] + 0.15 + 0.6 + TRACK / 2
        for index, (net, points) in enumerate(rises.items()):
            track_y = first + index * TRACK_PITCH
            for rise_x, rise_y in points:
                jumper(top, rise_x, rise_y, track_y)
            tracks.append((net, track_y, min(p[0] for p in points), max(p[0] for p in points)))
        return first + len(rises) * TRACK_PITCH + 0.3 - y, tracks


# ISLANDS AND BLOCKS

@dataclass
class Island:
    kind: str        # "n" inside a substrate ring, "p" inside an n-well ring
    tie: str         # the net of the ring
    rows: list


def tie(top, x0, y, x1, kind):
    box(top, ACTIV, x0, y, x1, y + RING)
    box(top, METAL1, x0, y, x1, y + RING)
    contacts(top, x0 + RING + 0.2, y, x1 - RING - 0.2, y + RING)
    if kind == "n":
        box(top, PSD, x0 - 0.1, y - 0.1, x1 + 0.1, y + RING + 0.1)


def ring(top, x0, y0, x1, y1, kind):
    inner = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING)]
    for side in inner:
        box(top, ACTIV, *side)
        box(top, METAL1, *side)
        if kind == "n":
            box(top, PSD, side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
    for sx0, sy0, sx1, sy1 in inner[:2]:
        contacts(top, sx0 + 0.1, sy0, sx1 - 0.1, sy1)
    for sx0, sy0, sx1, sy1 in inner[2:]:
        contacts(top, sx0, sy0 + 0.2, sx1, sy1 - 0.2)


def substrate_ties(top, reach=20.0, step=0.5):
    """Fails unless every part of each N+ area outside a well lies within reach of a substrate tie.

    The kit's LU.b flags an N+ area only when no part of it is in reach, so a long row of units
    passes it while its middle is far from any tie.
    """
    layer = lambda pair: [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == pair]
    wells = layer(NWELL)
    nplus = gdstk.boolean(layer(ACTIV), layer(PSD) + wells, "not")
    ties = gdstk.boolean(gdstk.boolean(layer(ACTIV), layer(PSD), "and"), wells, "not")
    covered = gdstk.offset(ties, reach)
    for polygon in nplus:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        points = [(x0 + i * step, y0 + j * step) for i in range(int((x1 - x0) / step) + 1) for j in range(int((y1 - y0) / step) + 1)]
        points = [point for point, inside in zip(points, polygon.contain(*points)) if inside] + list(map(tuple, polygon.points))
        far = [point for point, near in zip(points, gdstk.inside(points, covered)) if not near]
        if far:
            raise SystemExit(f"{top.name}: N+ at ({far[0][0]:.2f}, {far[0][1]:.2f}) is more than {reach:g} um from a substrate tie")


def block(name, islands):
    top = gdstk.Cell(name)
    pins = ports(name)
    content = max(row.width() for island in islands for row in island.rows)
    used = {island.tie: set() for island in islands}
    for island in islands:
        for row in island.rows:
            for part in getattr(row, "parts", getattr(row, "units", [])):
                for net in filter(None, (part.drain, part.gate, part.source)):
                    used.setdefault(net, set()).add(id(row))
    ties = {island.tie for island in islands}
    trunks = [net for net in used if net in pins or net in ties or len(used[net]) > 1]
    trunk_x = {net: RING + MARGIN + content + 1.0 + index * TRUNK_PITCH for index, net in enumerate(trunks)}
    right = RING + MARGIN + content + 1.0 + len(trunks) * TRUNK_PITCH + MARGIN

    y = 0.0
    reach = {net: [] for net in trunks}
    wells = []
    for island in islands:
        bottom = y
        y += RING + MARGIN
        for number, row in enumerate(island.rows):
            if number:
                tie(top, 0, y, right + RING, island.kind)
                y += RING + 0.6
            height, tracks = row.draw(top, RING + MARGIN, y)
            if getattr(row, "tap", None) is not None:
                tie(top, 0, row.tap, right + RING, island.kind)
            for net, track_y, left, far in tracks:
                end = trunk_x[net] + 0.15 if net in trunk_x else far + 0.15
                box(top, METAL1, left - 0.15, track_y - TRACK / 2, end, track_y + TRACK / 2)
                if net in trunk_x:
                    via(top, trunk_x[net], track_y)
                    reach[net].append(track_y)
            y += height + 0.6
        y += MARGIN
        ring(top, 0, bottom, right + RING, y + RING, island.kind)
        for edge in (bottom + RING / 2, y + RING / 2):
            via(top, trunk_x[island.tie], edge)
            reach[island.tie].append(edge)
        if island.kind == "p":
            wells.append((bottom, y + RING))
        y += RING + SPACING

    # trunks and labels
    for net, points in reach.items():
        low, high = min(points) - 0.3, max(points) + 0.3
        box(top, METAL2, trunk_x[net] - TRUNK / 2, low, trunk_x[net] + TRUNK / 2, high)
        if net in pins:
            middle = snap((low + high) / 2)
            box(top, METAL2_PIN, trunk_x[net] - TRUNK / 2, middle - 0.3, trunk_x[net] + TRUNK / 2, middle + 0.3)
            top.add(gdstk.Label(net, (trunk_x[net], middle), layer=METAL2_TEXT[0], texttype=METAL2_TEXT[1]))
    missing = [net for net in pins if net not in reach]
    if missing:
        raise SystemExit(f"{name}: ports {' '.join(missing)} are not drawn")

    for low, high in wells:
        box(top, NWELL, -WELL, low - WELL, right + RING + WELL, high + WELL)
    substrate_ties(top)
    box(top, THICKOX, -WELL - 0.5, -WELL - 0.5, right + RING + WELL + 0.5, y - SPACING + WELL + 0.5)
    return top


# BLOCKS

def trim_dac():
    devices = table("""
        XINV5A   nmos 0.5 0.5 1  SELP      TRIM5   VSSA     VSSA
        XINV5B   pmos 1   0.5 1  SELP      TRIM5   VDDA     VDDA
        XINV5C   nmos 0.5 0.5 1  SELN      SELP    VSSA     VSSA
        XINV5D   pmos 1   0.5 1  SELN      SELP    VDDA     VDDA
        XINV4A   nmos 0.5 0.5 1  DUMP16    TRIM4   VSSA     VSSA
        XINV4B   pmos 1   0.5 1  DUMP16    TRIM4   VDDA     VDDA
        XINV4C   nmos 0.5 0.5 1  SEL16     DUMP16  VSSA     VSSA
        XINV4D   pmos 1   0.5 1  SEL16     DUMP16  VDDA     VDDA
        XINV3A   nmos 0.5 0.5 1  DUMP8     TRIM3   VSSA     VSSA
        XINV3B   pmos 1   0.5 1  DUMP8     TRIM3   VDDA     VDDA
        XINV3C   nmos 0.5 0.5 1  SEL8      DUMP8   VSSA     VSSA
        XINV3D   pmos 1   0.5 1  SEL8      DUMP8   VDDA     VDDA
        XINV2A   nmos 0.5 0.5 1  DUMP4     TRIM2   VSSA     VSSA
        XINV2B   pmos 1   0.5 1  DUMP4     TRIM2   VDDA     VDDA
        XINV2C   nmos 0.5 0.5 1  SEL4      DUMP4   VSSA     VSSA
        XINV2D   pmos 1   0.5 1  SEL4      DUMP4   VDDA     VDDA
        XINV1A   nmos 0.5 0.5 1  DUMP2     TRIM1   VSSA     VSSA
        XINV1B   pmos 1   0.5 1  DUMP2     TRIM1   VDDA     VDDA
        XINV1C   nmos 0.5 0.5 1  SEL2      DUMP2   VSSA     VSSA
        XINV1D   pmos 1   0.5 1  SEL2      DUMP2   VDDA     VDDA
        XINV0A   nmos 0.5 0.5 1  DUMP1     TRIM0   VSSA     VSSA
        XINV0B   pmos 1   0.5 1  DUMP1     TRIM0   VDDA     VDDA
        XINV0C   nmos 0.5 0.5 1  SEL1      DUMP1   VSSA     VSSA
        XINV0D   pmos 1   0.5 1  SEL1      DUMP1   VDDA     VDDA
        XSIGNP   nmos 1   0.5 1  FOLDTOPP  SELP    SUM      VSSA
        XSIGNN   nmos 1   0.5 1  FOLDTOPN  SELN    SUM      VSSA
        XSEL16   nmos 1   0.5 1  SUM       SEL16   GROUP16  VSSA
        XDUMP16  nmos 1   0.5 1  VDDA      DUMP16  GROUP16  VSSA
        XSEL8    nmos 1   0.5 1  SUM       SEL8    GROUP8   VSSA
        XDUMP8   nmos 1   0.5 1  VDDA      DUMP8   GROUP8   VSSA
        XSEL4    nmos 1   0.5 1  SUM       SEL4    GROUP4   VSSA
        XDUMP4   nmos 1   0.5 1  VDDA      DUMP4   GROUP4   VSSA
        XSEL2    nmos 1   0.5 1  SUM       SEL2    GROUP2   VSSA
        XDUMP2   nmos 1   0.5 1  VDDA      DUMP2   GROUP2   VSSA
        XSEL1    nmos 1   0.5 1  SUM       SEL1    GROUP1   VSSA
        XDUMP1   nmos 1   0.5 1  VDDA      DUMP1   GROUP1   VSSA
        XDUMMYL  nmos 0.7 12  1  VSSA      VSSA    VSSA     VSSA
        XU01     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XU02     nmos 0.7 12  1  GROUP8    TAILN   VSSA     VSSA
        XU03     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XU04     nmos 0.7 12  1  GROUP4    TAILN   VSSA     VSSA
        XU05     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XU06     nmos 0.7 12  1  GROUP8    TAILN   VSSA     VSSA
        XU07     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XU08     nmos 0.7 12  1  GROUP2    TAILN   VSSA     VSSA
        XU09     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XU10     nmos 0.7 12  1  GROUP8    TAILN   VSSA     VSSA
        XU11     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XU12     nmos 0.7 12  1  GROUP4    TAILN   VSSA     VSSA
        XU13     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XU14     nmos 0.7 12  1  GROUP8    TAILN   VSSA     VSSA
        XU15     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XU16     nmos 0.7 12  1  GROUP1    TAILN   VSSA     VSSA
        XU17     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XU18     nmos 0.7 12  1  GROUP8    TAILN   VSSA     VSSA
        XU19     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XU20     nmos 0.7 12  1  GROUP4    TAILN   VSSA     VSSA
        XU21     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XU22     nmos 0.7 12  1  GROUP8    TAILN   VSSA     VSSA
        XU23     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XU24     nmos 0.7 12  1  GROUP2    TAILN   VSSA     VSSA
        XU25     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XU26     nmos 0.7 12  1  GROUP8    TAILN   VSSA     VSSA
        XU27     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XU28     nmos 0.7 12  1  GROUP4    TAILN   VSSA     VSSA
        XU29     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XU30     nmos 0.7 12  1  GROUP8    TAILN   VSSA     VSSA
        XU31     nmos 0.7 12  1  GROUP16   TAILN   VSSA     VSSA
        XDUMMYR  nmos 0.7 12  1  VSSA      VSSA    VSSA     VSSA
    """)
    fetch(devices.values())
    decoder = [device for name, device in devices.items() if name.startswith("XINV")]
    switches = [device for name, device in devices.items() if name.startswith(("XSIGN", "XSEL", "XDUMP"))]
    units = [device for name, device in devices.items() if name.startswith(("XU", "XDUMMY"))]

    return block("trim_dac", [
        Island("p", "VDDA", [Row([device for device in decoder if device.kind == "pmos"])]),
        Island("n", "VSSA", [Row([device for device in decoder if device.kind == "nmos"] + switches)]),
        Island("n", "VSSA", [UnitArray(units, "VSSA")]),
    ])


def input_pairs():
    devices = table("""
        XMNP  nmos 68   6     4   FOLDTOPP  SUMP   NCS   VSSA
        XMNN  nmos 68   6     4   FOLDTOPN  SUMN   NCS   VSSA
        XMPP  pmos 140  2.85  4   FOLDBOTP  SUMP   PCS   PCS
        XMPN  pmos 140  2.85  4   FOLDBOTN  SUMN   PCS   PCS
        XMTN  nmos 110  2     11  NCS       TAILN  VSSA  VSSA
        XMTP  pmos 330  2     11  PCS       TAILP  VDDA  VDDA
    """)

    # cross-coupled quads of half devices
    def quad(first, second, rail):
        one, two = split(devices[first], 2), split(devices[second], 2)
        end = dummy(replace(one, ng=1, w=one.w / one.ng), rail)
        tapped = max(one.w / one.ng, two.w / two.ng) > TALL
        return [Row([end, one, two, end], tapped), Row([end, two, one, end], tapped)]

    def tail(name, rail):
        device = devices[name]
        end = dummy(replace(device, ng=1, w=device.w / device.ng), rail)
        return Row([end, device, end])

    return block("input_pairs", [
        Island("p", "VDDA", [tail("XMTP", "VDDA")]),
        Island("p", "PCS", quad("XMPP", "XMPN", "PCS")),
        Island("n", "VSSA", [tail("XMTN", "VSSA")] + quad("XMNP", "XMNN", "VSSA")),
    ])


def current_switch():
    devices = table("""
        XMSN    nmos 165 0.5 11  NSWITCH   VREFN       NCS   VSSA
        XMPD1   pmos 30  1   1   NSWITCH   NSWITCH     VDDA  VDDA
        XMPD2   pmos 30  1   1   NSWITCH   NSWITCH     VDDA  VDDA
        XMPD3   pmos 30  1   1   NSWITCH   NSWITCH     VDDA  VDDA
        XMPD4   pmos 30  1   1   NSWITCH   NSWITCH     VDDA  VDDA
        XMPD5   pmos 30  1   1   NSWITCH   NSWITCH     VDDA  VDDA
        XMPO1   pmos 30  1   1   PCS       NSWITCHLAG  VDDA  VDDA
        XMPO2   pmos 30  1   1   PCS       NSWITCHLAG  VDDA  VDDA
        XMPO3   pmos 30  1   1   PCS       NSWITCHLAG  VDDA  VDDA
        XMPO4   pmos 30  1   1   PCS       NSWITCHLAG  VDDA  VDDA
        XMPO5   pmos 30  1   1   PCS       NSWITCHLAG  VDDA  VDDA
        XMPO6   pmos 30  1   1   PCS       NSWITCHLAG  VDDA  VDDA
        XMPO7   pmos 30  1   1   PCS       NSWITCHLAG  VDDA  VDDA
        XMPO8   pmos 30  1   1   PCS       NSWITCHLAG  VDDA  VDDA
        XMPO9   pmos 30  1   1   PCS       NSWITCHLAG  VDDA  VDDA
        XMPO10  pmos 30  1   1   PCS       NSWITCHLAG  VDDA  VDDA
        XMPO11  pmos 30  1   1   PCS       NSWITCHLAG  VDDA  VDDA
        XMPO12  pmos 30  1   1   PCS       NSWITCHLAG  VDDA  VDDA
        XMPO13  pmos 30  1   1   PCS       NSWITCHLAG  VDDA  VDDA
        XMPO14  pmos 30  1   1   PCS       NSWITCHLAG  VDDA  VDDA
        XMPO15  pmos 30  1   1   PCS       NSWITCHLAG  VDDA  VDDA
        XMPT    pmos 30  1   1   TRACKBOT  NSWITCH     VDDA  VDDA
        XMSP    pmos 396 0.5 11  PSWITCH   VREFP       PCS   PCS
        XMND1   nmos 8   1   1   PSWITCH   PSWITCH     VSSA  VSSA
        XMND2   nmos 8   1   1   PSWITCH   PSWITCH     VSSA  VSSA
        XMND3   nmos 8   1   1   PSWITCH   PSWITCH     VSSA  VSSA
        XMND4   nmos 8   1   1   PSWITCH   PSWITCH     VSSA  VSSA
        XMND5   nmos 8   1   1   PSWITCH   PSWITCH     VSSA  VSSA
        XMNO1   nmos 8   1   1   NCS       PSWITCHLAG  VSSA  VSSA
        XMNO2   nmos 8   1   1   NCS       PSWITCHLAG  VSSA  VSSA
        XMNO3   nmos 8   1   1   NCS       PSWITCHLAG  VSSA  VSSA
        XMNO4   nmos 8   1   1   NCS       PSWITCHLAG  VSSA  VSSA
        XMNO5   nmos 8   1   1   NCS       PSWITCHLAG  VSSA  VSSA
        XMNO6   nmos 8   1   1   NCS       PSWITCHLAG  VSSA  VSSA
        XMNO7   nmos 8   1   1   NCS       PSWITCHLAG  VSSA  VSSA
        XMNO8   nmos 8   1   1   NCS       PSWITCHLAG  VSSA  VSSA
        XMNO9   nmos 8   1   1   NCS       PSWITCHLAG  VSSA  VSSA
        XMNO10  nmos 8   1   1   NCS       PSWITCHLAG  VSSA  VSSA
        XMNO11  nmos 8   1   1   NCS       PSWITCHLAG  VSSA  VSSA
        XMNO12  nmos 8   1   1   NCS       PSWITCHLAG  VSSA  VSSA
        XMNO13  nmos 8   1   1   NCS       PSWITCHLAG  VSSA  VSSA
        XMNO14  nmos 8   1   1   NCS       PSWITCHLAG  VSSA  VSSA
        XMNO15  nmos 8   1   1   NCS       PSWITCHLAG  VSSA  VSSA
        XMNT    nmos 8   1   1   TRACKTOP  PSWITCH     VSSA  VSSA
        XRLP    rppd 1   385 7   PSWITCH   PSWITCHLAG  VSSA
        XRLN    rppd 1   48  1   NSWITCH   NSWITCHLAG  VSSA
        XCLN    cmim 52  52  0   VDDA      NSWITCHLAG  VSSA
        XMLN    nmos 8   1   1   VREFN     PSWITCH     VSSA  VSSA
        XMLP    pmos 30  1   1   VREFP     NSWITCH     VDDA  VDDA
        XMKN    pmos 3   10  1   PSWITCH   TAILP       VDDA  VDDA
        XMKP    nmos 1   10  1   NSWITCH   TAILN       VSSA  VSSA
    """)
    fetch(devices.values())

    # mirror units interleaved around the diodes, lockout unit among them
    def mirror(prefix, lockout, pattern, rail):
        pools = {letter: [device for name, device in devices.items() if name.startswith(prefix + letter)] for letter in "DOT"}
        pools["L"] = [devices[lockout]]
        units = [pools[letter].pop(0) for letter in pattern]
        if any(pools.values()):
            raise SystemExit(f"{prefix}: the pattern leaves units out")
        end = dummy(units[0], rail)
        return Row([end] + units + [end])

    def switch(name, rail):
        device = devices[name]
        end = dummy(replace(device, ng=1, w=device.w / device.ng), rail)
        return Row([end, device, end])

    return block("current_switch", [
        Island("p", "VDDA", [mirror("XMP", "XMLP", "OODOOODOOTDOLOODOOODOO", "VDDA"), Row([devices["XMKN"]])]),
        Island("p", "PCS", [switch("XMSP", "PCS")]),
        Island("n", "VSSA", [switch("XMSN", "VSSA"), mirror("XMN", "XMLN", "OODOOODOOTDOLOODOOODOO", "VSSA"),
                             Row([devices["XMKP"], devices["XRLN"], devices["XRLP"]]), Row([devices["XCLN"]])]),
    ])


def folded_cascode():
    devices = table("""
        XRTP   rppd 4     73   1   VDDA      STP       VSSA
        XRTN   rppd 4     73   1   VDDA      STN       VSSA
        XMTP   pmos 230   1    10  FOLDTOPP  VTOP      STP   VDDA
        XMTN   pmos 230   1    10  FOLDTOPN  VTOP      STN   VDDA
        XRTRD  rppd 1     90   5   VDDA      STRD      VSSA
        XMTRD  pmos 24    0.5  2   TRACKTOP  TRACKTOP  STRD  VDDA
        XRTRP  rppd 9.85  90   1   VDDA      STRP      VSSA
        XRTRN  rppd 9.85  90   1   VDDA      STRN      VSSA
        XMTRP  pmos 236   0.5  20  FOLDTOPP  TRACKTOP  STRP  VDDA
        XMTRN  pmos 236   0.5  20  FOLDTOPN  TRACKTOP  STRN  VDDA
        XMCPP  pmos 200   0.5  20  FIRSTP    VCP       FOLDTOPP  VDDA
        XMCPN  pmos 200   0.5  20  FIRSTN    VCP       FOLDTOPN  VDDA
        XMCNP  nmos 60    0.5  12  FIRSTP    VCN       FOLDBOTP  VSSA
        XMCNN  nmos 60    0.5  12  FIRSTN    VCN       FOLDBOTN  VSSA
        XMCMP  nmos 18    1    3   FOLDBOTP  CMCTL     SCMP  VSSA
        XMCMN  nmos 18    1    3   FOLDBOTN  CMCTL     SCMN  VSSA
        XRCMP  rppd 2     170  1   SCMP      VSSA      VSSA
        XRCMN  rppd 2     170  1   SCMN      VSSA      VSSA
        XRCS   rppd 1     385  7   CMCTL     CMSLOW    VSSA
        XCCS   cmim 52    52   0   CMSLOW    VSSA      VSSA
        XMCSP  nmos 54    1    9   FOLDBOTP  CMSLOW    SCSP  VSSA
        XMCSN  nmos 54    1    9   FOLDBOTN  CMSLOW    SCSN  VSSA
        XRCSP  rppd 6     170  1   SCSP      VSSA      VSSA
        XRCSN  rppd 6     170  1   SCSN      VSSA      VSSA
        XMTBD  nmos 11.2  1    2   TRACKBOT  TRACKBOT  STBD  VSSA
        XRTBD  rppd 1     130  5   STBD      VSSA      VSSA
        XMTBP  nmos 116.4 1    20  FOLDBOTP  TRACKBOT  STBP  VSSA
        XMTBN  nmos 116.4 1    20  FOLDBOTN  TRACKBOT  STBN  VSSA
        XRTBP  rppd 10.4  130  1   STBP      VSSA      VSSA
        XRTBN  rppd 10.4  130  1   STBN      VSSA      VSSA
        XMKT   nmos 1     10   1   TRACKTOP  TAILN     VSSA  VSSA
        XMKB   pmos 3     10   1   TRACKBOT  TAILP     VDDA  VDDA
    """)

    # A B B A halves between dummies; resistor halves in series
    def centroid(first, second, rail=None):
        one, two = devices[first], devices[second]
        if one.kind == "rppd":
            a = [replace(one, l=one.l / 2, source=first + "_MID"), replace(one, l=one.l / 2, drain=first + "_MID")]
            b = [replace(two, l=two.l / 2, source=second + "_MID"), replace(two, l=two.l / 2, drain=second + "_MID")]
            end = replace(one, l=one.l / 2, drain="VSSA", source="VSSA")
            return [end, a[0], b[0], b[1], a[1], end]
        end = dummy(replace(one, ng=1, w=one.w / one.ng), rail)
        return [end, split(one, 2), split(two, 2), split(two, 2), split(one, 2), end]

    # odd-fingered pairs in thirds, A B A over B A B
    def thirds(first, second, rail):
        one, two = split(devices[first], 3), split(devices[second], 3)
        end = dummy(replace(one, ng=1, w=one.w / one.ng), rail)
        return [Row([end, one, two, one, end]), Row([end, two, one, two, end])]

    fetch(devices.values())
    return block("folded_cascode", [
        Island("p", "VDDA", [
            Row(centroid("XMTP", "XMTN", "VDDA")),
            Row(centroid("XMTRP", "XMTRN", "VDDA") + [devices["XMTRD"]]),
            Row(centroid("XMCPP", "XMCPN", "VDDA") + [devices["XMKB"]]),
        ]),
        Island("n", "VSSA", [
            Row(centroid("XMCNP", "XMCNN", "VSSA") + [devices["XMTBD"], devices["XMKT"]]),
            Row(centroid("XMTBP", "XMTBN", "VSSA")),
            *thirds("XMCMP", "XMCMN", "VSSA"),
            *thirds("XMCSP", "XMCSN", "VSSA"),
        ]),
        Island("n", "VSSA", [
            Row(centroid("XRTP", "XRTN") + [devices["XRTRD"]]),
            Row(centroid("XRTRP", "XRTRN")),
            Row(centroid("XRTBP", "XRTBN") + [devices["XRTBD"]]),
            Row(centroid("XRCMP", "XRCMN") + centroid("XRCSP", "XRCSN") + [devices["XRCS"]]),
            Row([devices["XCCS"]]),
        ]),
    ])


BLOCKS = {"trim_dac": trim_dac, "input_pairs": input_pairs, "current_switch": current_switch, "folded_cascode": folded_cascode}


def main(names):
    BUILD.mkdir(parents=True, exist_ok=True)
    for name in names or BLOCKS:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(BLOCKS[name]())
        library.write_gds(str(BUILD / f"{name}.gds"))
        print(f"wrote build/layout/{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
