#!/usr/bin/env python3
# ==============================================================================
# core.py
# Draws the kearam core from the kit's PCells
# ==============================================================================
"""Draws ip/kearam_core.sp into build/gds/kearam_core.gds.

The storage cell is drawn by hand in two rows with shared diffusions and
tiled in both columns. Every periphery device is one kit PCell in a single
row per block, whose sources and drains rise on Metal2 to Metal3 tracks
above the row while gates drop to tracks below it, one track a net. Column
nets run down on Metal4, the two columns' shared rails meet on Metal5, and
the reference pad is a kit MIM. Device sizes come from the subcircuit files
at run time.

    python3 layout/core.py [OUTPUT.gds] [--png PICTURE.png]
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path.append(str(KLAYOUT_TECH / "python"))
sys.path.append(str(KLAYOUT_TECH / "python/pycell4klayout-api/source/python"))

import pya                 # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401  registers SG13_dev

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0),
    "nwell": (31, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------

CONT = 0.16           # contact and its poly pad
POLY_PAD = 0.30
VIA = 0.19            # Via1 to Via4
PAD = 0.29            # metal around a via, 0.05 on every side
WIRE = 0.20           # Metal2 and Metal4 verticals
TRACK_PITCH = 0.60    # Metal3 tracks
LINE_SPACING = 2.00   # Metal4 column lines, apart to limit coupling
GATE_PAD = 0.31       # Metal1 under Via1, for M1.d
MIN_LENGTH = 0.60     # shortest track or line, for M3.d and M4.d
GATE_VIA_DROP = 0.40  # gate contact below the active edge
ROW_GAP_N = 0.40      # between NMOS bounding boxes
ROW_GAP_WELL = 0.60   # between a well item and a substrate item
ROW_GAP_P = 0.20      # within one NWell
WELL_GAP = 1.90       # between NWells on different rails (NW.b1)
TAP_EVERY = 10.0      # latch-up: a tap at least this often along the row
COLUMN_GAP = 4.0
BLOCK_GAP = 1.0

MOS_CELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}

# Sense amplifier row: the out1_n side mirrors the out0_n side about the
# input pair, and each output's track lies next to its own side's nets, so
# that both outputs see the same coupling.
SENSE_AMP_ORDER = ["xreset_o1", "xreset_d1", "xlatch_p1", "xlatch_n1",
                   "xdummy_l", "xin1_a", "xin0_a", "xin0_b", "xin1_b", "xdummy_r", "xtail",
                   "xlatch_n0", "xlatch_p0", "xreset_d0", "xreset_o0"]


def amp_tracks(instance, net):
    inner = lambda name: f"{instance}_{name}"
    high = [inner("drain1"), net["out1_n"], net["vdd"], inner("tail"), net["vss"],
            net["out0_n"], inner("drain0")]
    low = [net["inp"], net["out1_n"], net["sae"], net["vss"], net["out0_n"], net["inn"]]
    return high, low


# Inner nets of the critical cell, labelled for the strike bench
CRITICAL_INSTANCE = "xr15"
CRITICAL_NETS = ["q", "qb1", "qb2", "a", "b"]


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


# ==============================================================================
# Netlists
# ==============================================================================

def spice_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read value {text!r}")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix] if suffix else 1e6)


def read_subckts(path):
    """Subcircuits of one file: name -> (pins, elements)."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    subckts, current = {}, None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1]
            subckts[current] = ([t for t in tokens[2:] if "=" not in t], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            nodes = [t for t in tokens[1:] if "=" not in t]
            params = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
            subckts[current][1].append((tokens[0].lower(), nodes[:-1], nodes[-1], params))
    if not subckts:
        raise SystemExit(f"{path}: no subcircuit")
    return subckts


def leaf_devices(subckt_name):
    pins, elements = read_subckts(ROOT / "ip" / f"{subckt_name}.sp")[subckt_name]
    devices = []
    for name, nodes, model, params in elements:
        if model not in MOS_CELLS or len(nodes) != 4:
            raise SystemExit(f"{subckt_name}: {name} is not a four-terminal sg13_lv device")
        drain, gate, source, body = nodes
        devices.append(dict(name=name, cell=MOS_CELLS[model], d=drain, g=gate, s=source,
                            b=body, w=spice_value(params["w"]), l=spice_value(params["l"]),
                            ng=int(params.get("ng", "1"))))
    return pins, devices


def core_netlist():
    subckts = read_subckts(ROOT / "ip" / "kearam_core.sp")
    if "kearam_core" not in subckts:
        raise SystemExit("ip/kearam_core.sp has no kearam_core")
    return subckts["kearam_core"]


def instance_devices(instance, nodes, model):
    """The leaf's devices with nets renamed to the core's."""
    pins, devices = leaf_devices(model)
    if len(pins) != len(nodes):
        raise SystemExit(f"{instance}: {len(nodes)} nets for {len(pins)} pins of {model}")
    mapping = dict(zip(pins, nodes))
    renamed = []
    for device in devices:
        device = dict(device, name=f"{instance}.{device['name']}")
        for terminal in "dgsb":
            net = device[terminal]
            device[terminal] = mapping.get(net, f"{instance}_{net}")
        renamed.append(device)
    return renamed


# ==============================================================================
# Drawing
# ==============================================================================

class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise SystemExit("the SG13_dev PCell library did not load")
        self.layer = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.pcells = {}

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"PCell {name} {params} failed")
            self.pcells[key] = cell
        return self.pcells[key]

    def well_tap(self):
        """The kit's ntap1 without its buried layer, which NBL.a and NBL.e refuse here."""
        if "well_tap" not in self.pcells:
            source = self.pcell("ntap1", {"w": "1u", "l": "0.78u"})
            cell = self.layout.create_cell("kearam_well_tap")
            for index in self.layout.layer_indexes():
                if self.layout.get_info(index).layer != 32:
                    cell.shapes(index).insert(source.shapes(index))
            del self.pcells[next(k for k, v in self.pcells.items() if v is source)]
            self.layout.delete_cell(source.cell_index())
            self.pcells["well_tap"] = cell
        return self.pcells["well_tap"]

    def shapes_of(self, cell, layer):
        index = self.layer[layer]
        return sorted((s.bbox() for s in cell.shapes(index).each()), key=lambda b: (b.left, b.bottom))

    def rect(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layer[layer]).insert(box(x1, y1, x2, y2))

    def via(self, cell, level, x, y):
        """Via of level 1 to 4 with its pads, centred on (x, y)."""
        lower, upper = f"metal{level}", f"metal{level + 1}"
        self.rect(cell, f"via{level}", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        low_pad = GATE_PAD if level == 1 else PAD
        self.rect(cell, lower, x - low_pad / 2, y - low_pad / 2, x + low_pad / 2, y + low_pad / 2)
        self.rect(cell, upper, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def label(self, cell, metal, text, x, y, size=0.2):
        index = self.layout.layer(LAYERS[metal][0], TEXT_DATATYPE)
        cell.shapes(index).insert(pya.Text(text, pya.Trans(um(x), um(y))))
        pin = self.layout.layer(LAYERS[metal][0], PIN_DATATYPE)
        cell.shapes(pin).insert(box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


# ------------------------------------------------------------------------------
# Row items
# ------------------------------------------------------------------------------

def mos_item(drawing, device, flip=False):
    params = {"w": f"{device['w']:.3f}u", "l": f"{device['l']:.3f}u", "ng": str(device["ng"])}
    cell = drawing.pcell(device["cell"], params)
    active = drawing.shapes_of(cell, "activ")
    left = min(b.left for b in active) / 1000
    right = max(b.right for b in active) / 1000
    top = max(b.top for b in active) / 1000
    strips = [b for b in drawing.shapes_of(cell, "metal1")]
    strips = sorted({(b.left, b.bottom, b.right, b.top) for b in strips})
    gates = sorted({(b.left, b.right) for b in drawing.shapes_of(cell, "gatpoly")})
    nets = [device["s"] if i % 2 == 0 else device["d"] for i in range(len(strips))]
    if flip:
        nets.reverse()
    well = device["cell"] == "pmos"
    margin = 0.31 if well else 0.0
    return dict(kind="mos", name=device["name"], cell=cell, well=well, body=device["b"],
                left=left - margin, right=right + margin, active=(left, right), top=top,
                strips=[(s[0] / 1000, s[1] / 1000, s[2] / 1000, s[3] / 1000, net)
                        for s, net in zip(strips, nets)],
                gates=[(g[0] / 1000, g[1] / 1000, device["g"]) for g in gates])


def tap_item(drawing, body=None):
    if body is None:
        cell = drawing.pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
        return dict(kind="ptap", cell=cell, well=False, body="vss", left=-0.03, right=0.81,
                    top=0.78, strips=[(0.14, 0.14, 0.64, 0.64, "vss")], gates=[])
    cell = drawing.well_tap()
    return dict(kind="ntap", cell=cell, well=True, body=body, left=-0.24, right=1.24,
                top=0.78, strips=[(0.08, 0.14, 0.92, 0.64, body)], gates=[])


def row_gap(previous, item):
    if previous["well"] and item["well"]:
        return ROW_GAP_P if previous["body"] == item["body"] else WELL_GAP
    if previous["well"] or item["well"]:
        return ROW_GAP_WELL
    return ROW_GAP_N


def interdigitated(drawing, devices, inputs, vss):
    """Input pair on one shared diffusion between two dummies, or None.

    Each pair device is split into units of two fingers around its drain,
    placed in1, in0, in0, in1 and so on. The dummies are the schematic's
    own where it has them (gate on vss, one side on the tail), or else
    shorted devices on the tail, which LVS drops.
    """
    pair = [d for d in devices if d["g"] in inputs]
    if len(pair) < 2 or len({(d["w"] / d["ng"], d["l"], d["s"]) for d in pair}) != 1:
        return None, []
    if any(d["ng"] % 2 for d in pair):
        return None, []
    tail, finger, length = pair[0]["s"], pair[0]["w"] / pair[0]["ng"], pair[0]["l"]
    sides = []
    for net in inputs:
        units = []
        for d in (d for d in pair if d["g"] == net):
            units += [dict(d, name=f"{d['name']}_{k}", w=2 * finger, ng=2) for k in range(d["ng"] // 2)]
        sides.append(units)
    if len(sides[0]) != len(sides[1]) or not sides[0]:
        return None, []
    units = []
    for i, (a, b) in enumerate(zip(*sides)):
        units += [a, b] if i % 2 == 0 else [b, a]

    dummies = [d for d in devices if d["g"] == vss and {d["d"], d["s"]} == {tail, vss}
               and d["cell"] == "nmos" and d["l"] == length and d["w"] / d["ng"] == finger]
    if len(dummies) >= 2:
        left, right, outer = dummies[0], dummies[1], vss
    else:
        shorted = dict(cell="nmos", g=vss, b=vss, w=finger, l=length, ng=1)
        left = dict(shorted, name=f"{tail}_dummy_left")
        right = dict(shorted, name=f"{tail}_dummy_right")
        outer, dummies = tail, []
    items = [mos_item(drawing, dict(left, d=tail, s=outer))]
    items += [mos_item(drawing, d) for d in units]
    items.append(mos_item(drawing, dict(right, d=tail, s=outer), flip=True))
    return items, pair + dummies[:2]


def build_row(drawing, devices, order=None, inputs=None):
    """Row items in placement order, with taps."""
    devices = list(devices)
    if order:
        rank = {name: i for i, name in enumerate(order)}
        devices.sort(key=lambda d: rank.get(d["name"].split(".")[-1], len(rank)))
    else:
        devices.sort(key=lambda d: (d["cell"] == "pmos", d["cell"] == "pmos" and d["b"]))

    clusters = []
    pair_items, used = interdigitated(drawing, devices, inputs, "vss") if inputs else (None, [])
    used_names = {d["name"] for d in used}
    placed_pair = False
    for device in devices:
        if device["name"] in used_names:
            if not placed_pair:
                clusters.append(pair_items)
                placed_pair = True
            continue
        clusters.append([mos_item(drawing, device)])

    # Taps: a substrate tap at both ends and often enough between; an NWell
    # tap at the start of every well run and often enough within it.
    row = [[tap_item(drawing)]]
    since_ptap, since_ntap, well_body = 0.0, 0.0, None
    for cluster in clusters:
        first = cluster[0]
        width = sum(item["right"] - item["left"] for item in cluster)
        if first["well"]:
            if well_body != first["body"] or since_ntap + width > TAP_EVERY:
                row.append([tap_item(drawing, first["body"])])
                since_ntap = 0.0
            well_body = first["body"]
            since_ntap += width
        else:
            well_body = None
            if since_ptap + width > TAP_EVERY:
                row.append([tap_item(drawing)])
                since_ptap = 0.0
            since_ptap += width
        row.append(cluster)
    row.append([tap_item(drawing)])
    return row


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

def place_row(row, start_x):
    placed, x, previous = [], start_x, None
    for cluster in row:
        if previous is not None:
            x += row_gap(previous, cluster[0])
        for index, item in enumerate(cluster):
            if index == 0:
                origin = x - item["left"]
            else:
                # abut on the shared source or drain pad
                prior = placed[-1]
                origin = prior["origin"] + prior["active"][1] - 0.30 - item["active"][0]
            placed.append(dict(item, origin=origin))
            x = origin + item["right"]
        previous = cluster[-1]
    return placed, x


def terminal_points(placed):
    points = {}
    for item in placed:
        for x1, _, x2, _, net in item["strips"]:
            points.setdefault(("high", net), set()).add(round(item["origin"] + (x1 + x2) / 2, 3))
        for g1, g2, net in item["gates"]:
            points.setdefault(("low", net), set()).add(round(item["origin"] + (g1 + g2) / 2, 3))
        if item["kind"] == "riser":
            for channel in ("high", "low"):
                points.setdefault((channel, item["net"]), set()).add(round(item["origin"], 3))
    return points


def place_block(drawing, devices, start_x, order=None, inputs=None, upper_first=(), lower_first=()):
    """Places one row and its tracks; wire_block draws it."""
    row = build_row(drawing, devices, order, inputs)
    placed, _ = place_row(row, start_x)

    # A net on both channels rises through a gap in the row near the middle
    # of its contacts, so that its tracks stay short.
    points = terminal_points(placed)
    both = [net for channel, net in points if channel == "low" and ("high", net) in points]
    ends = []
    boundaries, index = [], 0
    for cluster in row:
        index += len(cluster)
        boundaries.append(placed[index - 1]["origin"] + placed[index - 1]["right"])
    inserts = {}
    for net in both:
        middle = median(points[("low", net)] | points[("high", net)])
        slot = min(range(len(row) - 1), key=lambda i: abs(boundaries[i] - middle))
        inserts.setdefault(slot, []).append(net)
    risen = []
    for i, cluster in enumerate(row):
        risen.append(cluster)
        for net in inserts.get(i, []):
            risen.append([dict(kind="riser", net=net, well=cluster[-1]["well"], body=cluster[-1]["body"],
                               left=-0.35, right=0.35, top=0.0, strips=[], gates=[])])
    placed, row_end = place_row(risen, start_x)
    points = terminal_points(placed)

    # one track a net in each channel, listed nets first
    upper = [net for net in upper_first if ("high", net) in points]
    lower = [net for net in lower_first if ("low", net) in points]
    for channel, net in sorted(points, key=lambda key: min(points[key])):
        target = upper if channel == "high" else lower
        if net not in target:
            target.append(net)
    low_y = {net: 0.40 + TRACK_PITCH * i for i, net in enumerate(lower)}
    base = max(low_y.values(), default=0.40) + 1.0
    height = max(max(item["top"] for item in placed) + 0.18, 1.02)
    high_y = {net: base + height + 0.70 + TRACK_PITCH * i for i, net in enumerate(upper)}
    riser_x = {item["net"]: round(item["origin"], 3) for item in placed if item["kind"] == "riser"}
    return dict(placed=[item for item in placed if item["kind"] != "riser"], base=base,
                height=height, low_y=low_y, high_y=high_y, riser_x=riser_x, points=points,
                width=row_end + 0.4,
                top=base + height + 0.70 + TRACK_PITCH * max(len(upper) - 1, 0) + 0.45)


def line_track(plan, net):
    """The track of a net that meets the Metal4 lines."""
    if net in plan["high_y"]:
        return ("high", plan["high_y"][net])
    return ("low", plan["low_y"][net])


def wire_block(drawing, name, plan, lines, full=()):
    """Draws a placed block. lines: net -> x of the Metal4 lines it meets."""
    cell = drawing.layout.create_cell(name)
    placed, base, height = plan["placed"], plan["base"], plan["height"]
    low_y, high_y = plan["low_y"], plan["high_y"]

    # devices and one NWell over each run of well items
    runs, run_body = [], None
    for item in placed:
        cell.insert(pya.CellInstArray(item["cell"].cell_index(),
                                      pya.Trans(um(item["origin"]), um(base))))
        if not item["well"]:
            run_body = None
            continue
        x1, x2 = item["origin"] + item["left"], item["origin"] + item["right"]
        if runs and run_body == item["body"]:
            runs[-1][1] = x2
        else:
            runs.append([x1, x2])
        run_body = item["body"]
    for x1, x2 in runs:
        drawing.rect(cell, "nwell", x1, base - 0.31, x2, base + height + 0.13)

    # source and drain contacts up to their tracks
    done = set()
    for item in placed:
        for x1, y1, x2, y2, net in item["strips"]:
            xc = round(item["origin"] + (x1 + x2) / 2, 3)
            if (xc, net) in done:
                continue
            done.add((xc, net))
            yc = base + y2 - PAD / 2 + (0.05 if y2 - y1 < PAD else 0)
            if item["kind"] != "mos":
                yc = base + (y1 + y2) / 2
            drawing.via(cell, 1, xc, yc)
            drawing.rect(cell, "metal2", xc - WIRE / 2, yc - PAD / 2, xc + WIRE / 2, high_y[net] + PAD / 2)
            drawing.via(cell, 2, xc, high_y[net])

    # gates down to theirs
    for item in placed:
        for g1, g2, net in item["gates"]:
            x1, x2 = item["origin"] + g1, item["origin"] + g2
            xc = round((x1 + x2) / 2, 3)
            yc = base - GATE_VIA_DROP
            half = max(x2 - x1, POLY_PAD) / 2
            drawing.rect(cell, "gatpoly", x1, yc, x2, base)
            drawing.rect(cell, "gatpoly", xc - half, yc - POLY_PAD / 2, xc + half, yc + POLY_PAD / 2)
            drawing.rect(cell, "cont", xc - CONT / 2, yc - CONT / 2, xc + CONT / 2, yc + CONT / 2)
            drawing.rect(cell, "metal1", xc - GATE_PAD / 2, yc - GATE_PAD / 2, xc + GATE_PAD / 2, yc + GATE_PAD / 2)
            drawing.via(cell, 1, xc, yc)
            drawing.rect(cell, "metal2", xc - WIRE / 2, low_y[net] - PAD / 2, xc + WIRE / 2, yc + PAD / 2)
            drawing.via(cell, 2, xc, low_y[net])

    # risers between the channels
    for net, xc in plan["riser_x"].items():
        drawing.rect(cell, "metal2", xc - WIRE / 2, low_y[net] - PAD / 2, xc + WIRE / 2, high_y[net] + PAD / 2)
        drawing.via(cell, 2, xc, low_y[net])
        drawing.via(cell, 2, xc, high_y[net])

    # tracks from their first via to their last, or across the block
    tracks = {}
    for (channel, net), xs in plan["points"].items():
        y = (high_y if channel == "high" else low_y)[net]
        xs = set(xs)
        if (channel, y) == line_track(plan, net):
            xs |= set(lines.get(net, []))
            tracks[net] = y
        if net in full:
            x1, x2 = 0.0, max(plan["width"], max(xs) + PAD / 2)
        else:
            x1, x2 = min(xs) - PAD / 2, max(max(xs) + PAD / 2, min(xs) + MIN_LENGTH)
        drawing.rect(cell, "metal3", x1, y - PAD / 2, x2, y + PAD / 2)
    return dict(cell=cell, tracks=tracks, width=plan["width"], height=plan["top"])


def choose_lines(wanted, taken):
    """Metal4 line positions near their preferred x and clear of the others."""
    chosen = {}
    for net, x in wanted:
        x = round(x, 3)
        while any(abs(x - other) < LINE_SPACING for other in taken):
            x = round(x + LINE_SPACING, 3)
        chosen[net] = x
        taken.append(x)
    return chosen


def median(values):
    values = sorted(values)
    return values[len(values) // 2]


# ==============================================================================
# Compact storage cell
# ==============================================================================

def device_shape(drawing, device):
    """A device's PCell and the geometry the cell drawing needs, in its own um."""
    params = {"w": f"{device['w']:.3f}u", "l": f"{device['l']:.3f}u", "ng": str(device["ng"])}
    cell = drawing.pcell(device["cell"], params)
    active = drawing.shapes_of(cell, "activ")
    poly = drawing.shapes_of(cell, "gatpoly")
    return dict(cell=cell, right=max(b.right for b in active) / 1000,
                top=max(b.top for b in active) / 1000,
                gate=((poly[0].left + poly[0].right) / 2000),
                gate_left=poly[0].left / 1000, gate_right=poly[0].right / 1000,
                poly_bottom=min(b.bottom for b in poly) / 1000,
                poly_top=max(b.top for b in poly) / 1000)


def draw_bitcell(drawing, devices):
    """The storage cell in two rows, NMOS below PMOS, with M3 wordlines.

    Left block: p1 p3 p4 p2 over n1 n3 n4 n2, each row one diffusion with
    qb1 and qb2 at its ends and the unbiased vdd, q, vdd (vss, q, vss)
    diffusions between them. p3/n3 and p4/n4 share a gate. Right block:
    p5 over n5 on one gate, in the chain rbl n8 q n5 b n7 wbl n6 a.
    """
    by_name = {d["name"]: d for d in devices}
    shape = {name: device_shape(drawing, d) for name, d in by_name.items()}
    cell = drawing.layout.create_cell("kearam_bitcell")
    rect = lambda layer, *c: drawing.rect(cell, layer, *c)

    # rows and levels
    wwl_y, rwl_y = 0.19, 0.69
    gate_y = 1.15                     # gate contacts below the NMOS row, b on Metal2
    nmos_y = 1.60
    qb_y = nmos_y + 0.95              # shared gates' contacts, qb links, rbl stub
    upper_y = nmos_y + 1.45           # q link, wbl stub
    pmos_y = nmos_y + 1.70
    a_y = pmos_y + 0.60               # a contacts and the a line
    vdd_y = a_y + 0.50
    height = vdd_y + 0.35
    x0 = 1.60
    strip = 0.15

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------
    origin = {}

    def chain(names, start):
        x = start
        for name in names:
            origin[name] = x
            x += shape[name]["right"] - 0.30
        return x + 0.30

    chain(["xmp1", "xmp3", "xmp4", "xmp2"], x0)
    # NMOS gates under their PMOS partners; n3 and n4 then share a bridged q diffusion
    origin["xmn3"] = origin["xmp3"] + shape["xmp3"]["gate"] - shape["xmn3"]["gate"]
    origin["xmn4"] = origin["xmp4"] + shape["xmp4"]["gate"] - shape["xmn4"]["gate"]
    origin["xmn1"] = origin["xmn3"] - shape["xmn1"]["right"] + 0.30
    origin["xmn2"] = origin["xmn4"] + shape["xmn4"]["right"] - 0.30
    left_end = max(origin["xmn2"] + shape["xmn2"]["right"], origin["xmp2"] + shape["xmp2"]["right"])
    right_end = chain(["xmn8", "xmn5", "xmn7", "xmn6"], origin["xmn2"] + shape["xmn2"]["right"] + 0.90)
    origin["xmp5"] = origin["xmn5"]
    width = right_end + 0.35

    # Wider NMOS sit lower so that every contact of a shared diffusion is at
    # one height, or abutted contacts merge into a bar (CntB.a1).
    contact_y = {name: min(b.bottom for b in drawing.shapes_of(shape[name]["cell"], "cont")) / 1000
                 for name in origin}
    lowest = min(contact_y.values())
    shift = {name: lowest - contact_y[name] for name in origin}
    for name, x in origin.items():
        y = (pmos_y if by_name[name]["cell"] == "pmos" else nmos_y) + shift[name]
        cell.insert(pya.CellInstArray(shape[name]["cell"].cell_index(), pya.Trans(um(x), um(y))))

    left = lambda name: origin[name] + strip
    right = lambda name: origin[name] + shape[name]["right"] - strip
    gate = lambda name: origin[name] + shape[name]["gate"]

    # q diffusion of n3 and n4 as one
    bottom = nmos_y + shift["xmn3"]
    rect("activ", right("xmn3") - strip, bottom, left("xmn4") + strip, bottom + shape["xmn3"]["top"])
    rect("metal1", right("xmn3") - 0.08, bottom, left("xmn4") + 0.08, bottom + shape["xmn3"]["top"])

    # taps and the well
    ptap = drawing.pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
    cell.insert(pya.CellInstArray(ptap.cell_index(), pya.Trans(um(0.20), um(nmos_y - 0.14))))
    ntap = drawing.well_tap()
    cell.insert(pya.CellInstArray(ntap.cell_index(), pya.Trans(um(0.30), um(pmos_y - 0.24))))
    rect("nwell", 0.06, pmos_y - 0.48, right("xmp5") + strip + 0.31, pmos_y + 0.78)

    # ------------------------------------------------------------------
    # Poly: shared gates, their contacts and the gate drops
    # ------------------------------------------------------------------
    def contact(x, y):
        rect("gatpoly", x - POLY_PAD / 2, y - POLY_PAD / 2, x + POLY_PAD / 2, y + POLY_PAD / 2)
        rect("cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        rect("metal1", x - GATE_PAD / 2, y - GATE_PAD / 2, x + GATE_PAD / 2, y + GATE_PAD / 2)

    for nmos, pmos in (("xmn3", "xmp3"), ("xmn4", "xmp4")):
        x = gate(nmos)
        rect("gatpoly", x - 0.065, nmos_y + shift[nmos] + shape[nmos]["poly_top"] - 0.01,
             x + 0.065, pmos_y + shape[pmos]["poly_bottom"] + 0.01)
        contact(x, qb_y)
    x = gate("xmn5")
    rect("gatpoly", x - 0.25, nmos_y + shape["xmn5"]["poly_top"] - 0.01,
         x + 0.25, pmos_y + shape["xmp5"]["poly_bottom"] + 0.01)
    rect("gatpoly", gate("xmn4"), qb_y - 0.08, x, qb_y + 0.08)        # qb2 to p5 and n5

    def drop(name, to_x):
        """Gate poly down from the NMOS row to a contact at gate_y."""
        x = gate(name)
        rect("gatpoly", x - 0.065, gate_y, x + 0.065, nmos_y + shift[name] + shape[name]["poly_bottom"] + 0.01)
        rect("gatpoly", min(x - 0.065, to_x), gate_y - POLY_PAD / 2,
             max(x + 0.065, to_x), gate_y + POLY_PAD / 2)

    b_left = left("xmn1") - 0.02
    b_right = gate("xmn2") + 0.20
    drop("xmn1", b_left)
    contact(b_left, gate_y)
    drop("xmn2", b_right)
    contact(b_right, gate_y)
    drop("xmn8", gate("xmn8"))
    contact(gate("xmn8"), gate_y)
    wwl_x = (gate("xmn7") + gate("xmn6")) / 2
    drop("xmn7", wwl_x)
    drop("xmn6", wwl_x)
    contact(wwl_x, gate_y)

    for name in ("xmp1", "xmp2"):
        x = gate(name)
        rect("gatpoly", shape[name]["gate_left"] + origin[name], pmos_y + 0.2,
             shape[name]["gate_right"] + origin[name], a_y)
        contact(x, a_y)

    # ------------------------------------------------------------------
    # Metal1 and Metal2
    # ------------------------------------------------------------------
    def m1(x1, y1, x2, y2):
        rect("metal1", min(x1, x2) - 0.08, min(y1, y2) - 0.08, max(x1, x2) + 0.08, max(y1, y2) + 0.08)

    def m2(x1, y1, x2, y2):
        rect("metal2", min(x1, x2) - WIRE / 2, min(y1, y2) - WIRE / 2,
             max(x1, x2) + WIRE / 2, max(y1, y2) + WIRE / 2)

    def stack(x, y, top):
        for level in range(1, top):
            drawing.via(cell, level, x, y)
        rect("metal2", x - 0.25, y - PAD / 2, x + 0.25, y + PAD / 2)       # M2.d

    nmid = nmos_y + 0.15
    pmid = pmos_y + 0.15

    # qb1 and qb2
    m1(left("xmp1"), pmid, left("xmp1"), qb_y)
    m1(left("xmp1"), qb_y, gate("xmn3"), qb_y)
    m1(left("xmn1"), nmid, left("xmn1"), qb_y)
    m1(right("xmp2"), pmid, right("xmp2"), qb_y)
    m1(gate("xmn4"), qb_y, right("xmp2"), qb_y)
    m1(right("xmn2"), nmid, right("xmn2"), qb_y)

    # q
    q_left = (right("xmp3") + left("xmp4")) / 2
    m1(q_left, nmid, q_left, pmid)
    m1(left("xmp5"), nmid, left("xmp5"), pmid)
    for x in (q_left, left("xmp5")):
        stack(x, upper_y, 3)
    rect("metal3", 0.59 - PAD / 2, upper_y - PAD / 2, left("xmp5") + PAD / 2, upper_y + PAD / 2)

    # rails
    vss_strips = [right("xmn1"), right("xmn4")]
    for x in vss_strips + [0.59]:
        m1(x, wwl_y, x, nmid)
    m1(0.59, wwl_y, vss_strips[-1], wwl_y)
    rect("metal1", 0.59 - 0.15, wwl_y - 0.15, vss_strips[-1] + 0.15, wwl_y + 0.15)
    vdd_strips = [right("xmp1"), right("xmp4")]
    for x in vdd_strips + [0.80]:
        m1(x, pmid, x, vdd_y)
    rect("metal1", 0.80 - 0.15, vdd_y - 0.15, vdd_strips[-1] + 0.15, vdd_y + 0.15)

    # b: n1 and n2 gates, n5 and n7 drains, on Metal2 below the NMOS row
    b_x = right("xmn5")
    drawing.via(cell, 1, b_x, nmid)
    m2(b_x, nmid, b_x, gate_y)
    m2(b_left, gate_y, b_x, gate_y)
    for x in (b_left, b_right):
        drawing.via(cell, 1, x, gate_y)

    # a: p1 and p2 gates, p5 and n6 drains, on Metal2 above the PMOS row
    a_x = right("xmn6")
    m1(right("xmp5"), pmid, right("xmp5"), a_y)
    m1(a_x, nmid, a_x, a_y)
    for x in (gate("xmp1"), gate("xmp2"), right("xmp5"), a_x):
        drawing.via(cell, 1, x, a_y)
    m2(gate("xmp1"), a_y, a_x, a_y)

    # wordlines
    rwl_x = gate("xmn8")
    rect("metal1", rwl_x - GATE_PAD / 2, rwl_y, rwl_x + GATE_PAD / 2, gate_y)       # no notch
    stack(rwl_x, rwl_y, 3)
    drawing.via(cell, 1, wwl_x, gate_y)
    m2(wwl_x, gate_y, wwl_x, wwl_y)
    drawing.via(cell, 2, wwl_x, wwl_y)
    for y in (wwl_y, rwl_y):
        rect("metal3", 0.0, y - PAD / 2, width, y + PAD / 2)

    # bitlines up to their stubs
    rbl_x, wbl_x = left("xmn8"), right("xmn7")
    drawing.via(cell, 1, rbl_x, nmid)
    m2(rbl_x, nmid, rbl_x, qb_y)
    drawing.via(cell, 2, rbl_x, qb_y)
    drawing.via(cell, 1, wbl_x, nmid)
    m2(wbl_x, nmid, wbl_x, upper_y)
    drawing.via(cell, 2, wbl_x, upper_y)

    # ------------------------------------------------------------------
    # Column line stubs on Metal3
    # ------------------------------------------------------------------
    lines = {"vss": 0.59, "vdd": 2.60, "rbl": rbl_x, "rwlr": round((rbl_x + wbl_x) / 2, 3), "wbl": wbl_x}
    vss_y = nmos_y + 0.25
    stack(lines["vss"], vss_y, 3)
    rect("metal3", lines["vss"] - MIN_LENGTH / 2, vss_y - PAD / 2, lines["vss"] + MIN_LENGTH / 2, vss_y + PAD / 2)
    stack(lines["vdd"], vdd_y, 3)
    rect("metal3", lines["vdd"] - MIN_LENGTH / 2, vdd_y - PAD / 2, lines["vdd"] + MIN_LENGTH / 2, vdd_y + PAD / 2)
    rect("metal3", rbl_x - PAD / 2, qb_y - PAD / 2, wbl_x + PAD / 2, qb_y + PAD / 2)
    rect("metal3", wbl_x - MIN_LENGTH / 2, upper_y - PAD / 2, wbl_x + MIN_LENGTH / 2, upper_y + PAD / 2)

    tracks = {"vss": vss_y, "vdd": vdd_y, "rbl": qb_y, "wbl": upper_y, "q": upper_y,
              "rwl": rwl_y, "wwl": wwl_y}
    labels = {"q": ("metal3", q_left, upper_y), "qb1": ("metal1", gate("xmn3") - 0.4, qb_y),
              "qb2": ("metal1", gate("xmn4") + 0.4, qb_y), "a": ("metal2", gate("xmp2") + 1.0, a_y),
              "b": ("metal2", b_x - 1.0, gate_y)}
    return dict(cell=cell, tracks=tracks, width=width, height=height, lines=lines, labels=labels)


# ==============================================================================
# Core
# ==============================================================================

def check_replica_matches(bitcell_devices):
    _, replica = leaf_devices("kearam_cell_replica")
    sizes = lambda devices: {d["name"]: (d["cell"], d["w"], d["l"], d["ng"]) for d in devices}
    if sizes(replica) != sizes(bitcell_devices):
        raise SystemExit("kearam_cell_replica differs from kearam_bitcell in its devices")


def draw_core(output):
    drawing = Drawing()
    pins, elements = core_netlist()
    top = drawing.layout.create_cell("kearam_core")

    data_cells, replica_cells, data_periphery, replica_precharge, caps = [], [], [], [], []
    for name, nodes, model, params in elements:
        if model == "kearam_bitcell":
            data_cells.append((name, nodes))
        elif model == "kearam_cell_replica":
            replica_cells.append((name, nodes))
        elif model == "cap_cmim":
            caps.append((name, nodes, params))
        elif model == "kearam_precharge" and nodes[0] in ("rblt", "ref"):
            replica_precharge.extend(instance_devices(name, nodes, model))
        else:
            data_periphery.append((name, nodes, model))
    row_of = lambda item: int(re.sub(r"\D", "", item[0]))
    data_cells.sort(key=row_of)
    replica_cells.sort(key=row_of)
    if len(caps) != 1:
        raise SystemExit("the core needs exactly one reference pad")

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------
    tile_pins, tile_devices = leaf_devices("kearam_bitcell")
    replica_pins, _ = leaf_devices("kearam_cell_replica")
    check_replica_matches(tile_devices)
    tile = draw_bitcell(drawing, tile_devices)

    rank = {"kearam_sense_amp": 0, "kearam_write_driver": 1, "kearam_precharge": 2}
    data_periphery.sort(key=lambda item: rank.get(item[2], len(rank)))
    periphery_plans = []
    for name, nodes, model in data_periphery:
        inputs = None
        devices = instance_devices(name, nodes, model)
        if model == "kearam_sense_amp":
            amp_pins, _ = leaf_devices(model)
            net = dict(zip(amp_pins, nodes))
            inputs = [net[pin] for pin in ("inp", "inn")]
            high, low = amp_tracks(name, net)
            plan = place_block(drawing, devices, 0.6, order=SENSE_AMP_ORDER, inputs=inputs,
                               upper_first=high, lower_first=low)
        else:
            plan = place_block(drawing, devices, 0.6)
        periphery_plans.append((name, plan))
    precharge_plan = place_block(drawing, replica_precharge, 0.6)

    # ------------------------------------------------------------------
    # Metal4 lines, column-relative x
    # ------------------------------------------------------------------
    def prefer(plan, net):
        channel, _ = line_track(plan, net)
        return median(plan["points"][(channel, net)])

    cell_lines = tile["lines"]
    data_x = {"rbl": cell_lines["rbl"], "wbl": cell_lines["wbl"], "vdda": cell_lines["vdd"],
              "vss": cell_lines["vss"]}
    replica_x = {"rblt": cell_lines["rbl"], "ref": cell_lines["wbl"], "vdda": cell_lines["vdd"],
                 "vss": cell_lines["vss"], "rwlr": cell_lines["rwlr"]}
    taken = list(data_x.values())
    replica_taken = list(replica_x.values())

    wanted = []
    for name, plan in periphery_plans:
        for channel, net in plan["points"]:
            if net in pins and net not in data_x and net not in dict(wanted):
                wanted.append((net, prefer(plan, net)))
    data_x.update(choose_lines(wanted, taken))
    wanted = [(net, prefer(precharge_plan, net)) for net in ("pre_n", "vdd")]
    replica_x.update(choose_lines(wanted, replica_taken))

    stack = []
    for name, plan in periphery_plans:
        lines = {net: [x] for net, x in data_x.items()}
        stack.append(wire_block(drawing, f"kearam_core_{name}", plan, lines))
    precharge = wire_block(drawing, "kearam_core_replica_precharge", precharge_plan,
                           {net: [x] for net, x in replica_x.items()})

    # ------------------------------------------------------------------
    # Floorplan: periphery at the bottom, row 15 at the top
    # ------------------------------------------------------------------
    vias3, extent = [], {}

    def reach(column, net, y):
        low, high = extent.get((column, net), (y, y))
        extent[(column, net)] = (min(low, y), max(high, y))

    def put(block, x0, y0, lines_x, column, mapping):
        top.insert(pya.CellInstArray(block["cell"].cell_index(), pya.Trans(um(x0), um(y0))))
        for net, y in block["tracks"].items():
            core_net = mapping.get(net)
            if core_net in lines_x:
                vias3.append((x0 + lines_x[core_net], y0 + y))
                reach(column, core_net, y0 + y)

    data_width = max([block["width"] for block in stack] + [tile["width"]] +
                     [x + 0.5 for x in data_x.values()])
    replica_x0 = data_width + COLUMN_GAP

    _, cap_nodes, cap_params = caps[0]
    cap_w, cap_l = spice_value(cap_params["w"]), spice_value(cap_params["l"])
    cap_cell = drawing.pcell("cmim", {"w": f"{cap_w:.2f}u", "l": f"{cap_l:.2f}u"})
    cap_y = 4.0
    precharge_y = cap_y + cap_l + 3.0

    y = 0.0
    for block in stack:
        put(block, 0.0, y, data_x, "data", {net: net for net in data_x})
        y += block["height"] + BLOCK_GAP
    array_base = max(y, precharge_y + precharge["height"] + BLOCK_GAP)
    put(precharge, replica_x0, precharge_y, replica_x, "replica", {net: net for net in replica_x})

    pitch = tile["height"]
    for row, (name, nodes) in enumerate(data_cells):
        mapping = dict(zip(tile_pins, nodes))
        y0 = array_base + pitch * row
        put(tile, 0.0, y0, data_x, "data", mapping)
        for pin in ("rwl", "wwl"):
            drawing.label(top, "metal3", mapping[pin], 0.15, y0 + tile["tracks"][pin])
        if name == CRITICAL_INSTANCE:
            for net in CRITICAL_NETS:
                metal, x, y = tile["labels"][net]
                drawing.label(top, metal, f"{name}_{net}", x, y0 + y, size=0.1)
    for row, (name, nodes) in enumerate(replica_cells):
        mapping = dict(zip(replica_pins, nodes))
        mapping.update(q="vss", wwl="vss")       # the replica's metal ties
        put(tile, replica_x0, array_base + pitch * row, replica_x, "replica", mapping)

    # ------------------------------------------------------------------
    # Reference pad: bottom plate to vss, top plate to ref through Metal5
    # ------------------------------------------------------------------
    vss_x, ref_x = replica_x0 + replica_x["vss"], replica_x0 + replica_x["ref"]
    cap_x = vss_x - 2.0
    top.insert(pya.CellInstArray(cap_cell.cell_index(), pya.Trans(um(cap_x), um(cap_y))))
    for k in range(-3, 4):
        drawing.via(top, 4, vss_x, cap_y + cap_l / 2 + 0.6 * k)
    reach("replica", "vss", cap_y + cap_l / 2 - 1.8)
    island_y = cap_y - 2.2
    strap = min(max(ref_x, cap_x + 1.4), cap_x + cap_w - 1.4)
    drawing.rect(top, "topmetal1", strap - 0.82, island_y - 0.8, strap + 0.82, cap_y + 2.0)
    drawing.rect(top, "metal5", strap - 0.82, island_y - 0.8, strap + 0.82, island_y + 0.6)
    drawing.rect(top, "topvia1", strap - 0.21, island_y - 0.31, strap + 0.21, island_y + 0.11)
    drawing.rect(top, "metal5", min(ref_x, strap) - PAD / 2, island_y - PAD / 2,
                 max(ref_x, strap) + PAD / 2, island_y + PAD / 2)
    drawing.via(top, 4, ref_x, island_y)
    reach("replica", "ref", island_y)

    # ------------------------------------------------------------------
    # Nets of both columns meet on Metal5 below the core
    # ------------------------------------------------------------------
    shared = [net for net in data_x if net in replica_x]
    strap_y = island_y - 2.0
    for i, net in enumerate(shared):
        ys = strap_y - TRACK_PITCH * i
        x1, x2 = data_x[net], replica_x0 + replica_x[net]
        drawing.rect(top, "metal5", x1 - PAD / 2, ys - PAD / 2, x2 + PAD / 2, ys + PAD / 2)
        drawing.via(top, 4, x1, ys)
        drawing.via(top, 4, x2, ys)
        reach("data", net, ys)
        reach("replica", net, ys)

    # ------------------------------------------------------------------
    # Metal4 lines, their vias and the port labels
    # ------------------------------------------------------------------
    for (column, net), (low, high) in extent.items():
        x = data_x[net] if column == "data" else replica_x0 + replica_x[net]
        high = max(high, low + MIN_LENGTH)
        drawing.rect(top, "metal4", x - WIRE / 2, low - PAD / 2, x + WIRE / 2, high + PAD / 2)
        if net in pins and (column == "data" or net not in data_x):
            drawing.label(top, "metal4", net, x, low)
    for x, yy in vias3:
        drawing.via(top, 3, x, yy)
    lined = {net for _, net in extent}
    row_ports = {f"{kind}{row}" for kind in ("rwl", "wwl") for row in range(len(data_cells))}
    missing = [pin for pin in pins if pin not in lined and pin not in row_ports]
    if missing:
        raise SystemExit(f"ports without a line: {missing}")

    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    bbox = top.bbox().to_dtype(drawing.layout.dbu)
    print(f"kearam_core: {bbox.width():.2f} um x {bbox.height():.2f} um, "
          f"cell {tile['width']:.2f} um x {tile['height']:.2f} um -> {output}")
    return drawing, top


def write_png(gds, path):
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KLAYOUT_TECH / "tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(path), 700, 1000)
    print(f"picture -> {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", nargs="?", default=str(ROOT / "build/gds/kearam_core.gds"))
    parser.add_argument("--png", help="also write a picture of the core to this file")
    args = parser.parse_args()
    draw_core(Path(args.output))
    if args.png:
        write_png(Path(args.output), Path(args.png))


if __name__ == "__main__":
    main()
