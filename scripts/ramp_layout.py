#!/usr/bin/env python3
"""Draw the ramp core of circuits/ramp.spice as build/gds/ramp.gds, from the kit's PCells."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
THICKOX = (44, 0)
NWELL = (31, 0)
METAL3_TEXT = (30, 25)

TRACK_PITCH = 0.8
SPINE_PITCH = 1.2
SPINE_START = -8.0
DEVICE_GAP = 1.2
ROW_GAP = 2.0
CAP_COLUMN_GAP = 2.0
CAP_ROW_GAP = 5.2
MATCHED = ("xm4", "xm5", "xm7")


def snap(value):
    return round(value / 0.005) * 0.005


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    number = re.match(r"[-+0-9.e]+", text).group(0)
    suffix = text[len(number):len(number) + 1]
    return float(number) * scale[suffix] if suffix else float(number) * 1e6


# netlist

def read_netlist(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, devices = None, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif words[0][0].lower() == "x":
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            plain = [word.lower() for word in words if "=" not in word]
            devices.append({"name": plain[0], "nets": plain[1:-1], "model": plain[-1], "params": params})
    if ports is None:
        raise SystemExit(f"{path}: no .subckt line")
    return ports, devices


# pcells

# The kit's pcell import writes fixed helper files under /tmp and deletes them, so each device
# is made in a process of its own, one at a time, and kept in build/gds/pcells.

def klayout_python():
    probe = subprocess.run([sys.executable, "-c", "import klayout.db"], capture_output=True)
    if probe.returncode == 0:
        return sys.executable
    return os.environ.get("PYTHON_EXE", "python3")


def make_pcell(kind, out, params):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(kind, "SG13_dev", params)
    flat = layout.create_cell(Path(out).stem)
    flat.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    flat.flatten(True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(flat.cell_index())
    layout.write(out, options)


class Pcells:
    def __init__(self, library, folder):
        self.library = library
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = {}
        self.python = klayout_python()

    def get(self, kind, **params):
        name = kind + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items()))
        name = re.sub(r"[^A-Za-z0-9_]", "p", name)
        if name in self.cells:
            return self.cells[name]
        path = self.folder / f"{name}.gds"
        if not path.exists():
            arguments = [f"{key}={value}" for key, value in params.items()]
            subprocess.run([self.python, __file__, "--pcell", kind, str(path)] + arguments, check=True)
        cell = gdstk.read_gds(str(path)).top_level()[0]
        cell.name = name
        self.library.add(cell)
        self.cells[name] = cell
        return cell


def layer_boxes(cell, layer):
    boxes = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((x0, y0, x1, y1))
    return sorted(boxes)


# wire helpers

def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, bottom, top):
    stack = [(METAL1, VIA1), (METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4), (METAL5, None)]
    names = [layer for layer, _ in stack]
    for index in range(names.index(bottom), names.index(top)):
        metal, cut = stack[index]
        square(cell, metal, x, y, 0.39)
        square(cell, cut, x, y, 0.19)
        square(cell, stack[index + 1][0], x, y, 0.39)


def topvia(cell, x, y):
    square(cell, METAL5, x, y, 1.0)
    square(cell, TOPVIA1, x, y, 0.42)
    square(cell, TOPMETAL1, x, y, 1.7)


def hwire(cell, layer, x0, x1, y, width):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


# placement

class Terminal:
    def __init__(self, net, x, y, side, width=0.16):
        self.net, self.x, self.y, self.side, self.width = net, x, y, side, width


def place_mos(top, pcells, device, x, terminals):
    kind = "pmosHV" if "pmos" in device["model"] else "nmosHV"
    fingers = int(device["params"].get("ng", "1"))
    cell = pcells.get(kind, w=device["params"]["w"], l=device["params"]["l"], ng=str(fingers))
    top.add(gdstk.Reference(cell, (x, 0)))
    drain, gate, source, body = device["nets"]

    for index, (x0, _, x1, y1) in enumerate(layer_boxes(cell, METAL1)):
        net = drain if index % 2 == 0 else source
        terminals.append(Terminal(net, x + (x0 + x1) / 2, y1, "up"))

    gates = layer_boxes(cell, POLY)
    first, last = gates[0], gates[-1]
    rect(top, POLY, x + first[0], -0.65, x + last[2], first[1] + 0.01)
    for x0, _, x1, _ in gates:
        square(top, CONT, x + (x0 + x1) / 2, -0.38, 0.16)
    center = x + (first[0] + last[2]) / 2
    rect(top, METAL1, x + (first[0] + first[2]) / 2 - 0.18, -0.56,
         x + (last[0] + last[2]) / 2 + 0.18, -0.20)
    terminals.append(Terminal(gate, center, -0.56, "down", 0.2))

    (x0, _), (x1, y1) = cell.bounding_box()
    return x + x1 - min(x0, 0), body, y1


def place_resistor(top, pcells, device, x, terminals, seen):
    cell = pcells.get("rppd", w=device["params"]["w"], l=device["params"]["l"], b="0", ps="0.18u")
    top.add(gdstk.Reference(cell, (x, 0)))
    heads = layer_boxes(cell, METAL1)
    lower, upper = heads[0], heads[-1]
    if lower[1] > upper[1]:
        lower, upper = upper, lower
    first, second = device["nets"][0], device["nets"][1]
    if first in seen["down"] or second in seen["up"]:
        up_net, down_net = second, first
    else:
        up_net, down_net = first, second
    seen["up"].add(up_net)
    seen["down"].add(down_net)
    terminals.append(Terminal(up_net, x + (upper[0] + upper[2]) / 2, upper[3], "up", 0.3))
    terminals.append(Terminal(down_net, x + (lower[0] + lower[2]) / 2, lower[1], "down", 0.3))
    (x0, _), (x1, y1) = cell.bounding_box()
    return x + x1 - x0, y1


def tap_strip(top, pcells, kind, x0, x1, y, anchors, marks):
    cell = pcells.get(kind, w=f"{snap(x1 - x0):.3f}u", l="1u")
    top.add(gdstk.Reference(cell, (x0, y - 0.5)))
    for anchor in anchors:
        rect(top, METAL1, anchor, y - 0.2, x0 + 0.5 if anchor < x0 else x1 - 0.5, y + 0.2)
        via(top, anchor, y, METAL1, METAL3)
        marks.setdefault(snap(anchor), []).append(y)


def centroid_rows(groups, per_row):
    total = sum(len(group) for group in groups)
    rows = max(1, math.ceil(total / per_row))
    columns = math.ceil(total / rows)
    middle_row, middle_column = (rows - 1) / 2, (columns - 1) / 2
    slots = sorted(((row, column) for row in range(rows) for column in range(columns)),
                   key=lambda slot: ((slot[0] - middle_row) ** 2 + (slot[1] - middle_column) ** 2,
                                     slot[0], slot[1]))
    grid = {}
    free = list(slots)
    for group in sorted(groups, key=len):
        units = list(group)
        while len(units) >= 2:
            for slot in free:
                partner = (rows - 1 - slot[0], columns - 1 - slot[1])
                if partner != slot and partner in free:
                    break
            else:
                break
            grid[slot], grid[partner] = units.pop(0), units.pop(0)
            free.remove(slot)
            free.remove(partner)
        for unit in units:
            grid[free.pop(0)] = unit
    return [[grid.get((row, column)) for column in range(columns)] for row in range(rows)]


# channels and spines

class Spines:
    def __init__(self, nets):
        self.x = {net: SPINE_START - index * SPINE_PITCH for index, net in enumerate(nets)}
        self.local = {}

    def check(self):
        split = sorted(net for net, count in self.local.items() if count > 1)
        if split:
            raise SystemExit(f"local nets in more than one channel: {split}")


def route_channel(top, terminals, base, side, anchors, marks, local):
    """Tracks of one channel, nearest track first. Returns the outer edge of the channel."""
    spans = {}
    for terminal in terminals:
        low, high = spans.get(terminal.net, (terminal.x, terminal.x))
        spans[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
    for net, points in anchors.items():
        points = list(points) + list(spans.get(net, ()))
        spans[net] = (min(points), max(points))
    for net in spans:
        if net not in anchors:
            local[net] = local.get(net, 0) + 1

    tracks, track_of = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(tracks):
            if end + 1.0 < low:
                tracks[index] = high
                track_of[net] = index
                break
        else:
            tracks.append(high)
            track_of[net] = len(tracks) - 1

    sign = 1 if side == "up" else -1
    level = {net: base + sign * (0.8 + track_of[net] * TRACK_PITCH) for net in spans}
    for net, (low, high) in spans.items():
        hwire(top, METAL2, low - 0.2, high + 0.2, level[net], 0.3)
        for anchor in anchors.get(net, ()):
            via(top, anchor, level[net], METAL2, METAL3)
            marks.setdefault(snap(anchor), []).append(level[net])
    for terminal in terminals:
        vwire(top, METAL1, terminal.x, terminal.y, level[terminal.net] + sign * 0.2, terminal.width)
        via(top, terminal.x, level[terminal.net], METAL1, METAL2)
    return base + sign * (0.8 + len(tracks) * TRACK_PITCH + 0.4)


def spine_anchors(terminals, spines):
    return {t.net: [spines.x[t.net]] for t in terminals if t.net in spines.x}


def mos_row(top, pcells, devices, y, spines, marks, well=False):
    row = pcells.library.new_cell(f"row{len(top.references)}")
    terminals, bodies, x, height = [], set(), 0.0, 0.0
    for device in devices:
        end, body, device_height = place_mos(row, pcells, device, x, terminals)
        bodies.add(body)
        height = max(height, device_height)
        x = snap(end + DEVICE_GAP)
    width = x - DEVICE_GAP
    if len(bodies) != 1:
        raise SystemExit(f"one body net per row, found {sorted(bodies)}")
    body = bodies.pop()

    gates = [terminal for terminal in terminals if terminal.side == "down"]
    drains = [terminal for terminal in terminals if terminal.side == "up"]
    crossings = {}
    lower = route_channel(row, gates, -0.56, "down", spine_anchors(gates, spines), crossings, spines.local)
    upper = route_channel(row, drains, height, "up", spine_anchors(drains, spines), crossings, spines.local)
    strip = lower - 0.9
    tap_strip(row, pcells, "ntap1" if well else "ptap1", 0, width, strip, [spines.x[body]], crossings)
    rect(row, THICKOX, -0.8, strip - 1.3, width + 0.8, height + 0.8)
    if well:
        rect(row, NWELL, -0.8, strip - 1.3, width + 0.8, height + 0.8)

    shift = y - (strip - 0.5 - (1.0 if well else 0))
    top.add(gdstk.Reference(row, (0, shift)))
    add_marks(marks, crossings, shift)
    return upper + shift + ROW_GAP, width


def add_marks(marks, crossings, shift):
    for x, levels in crossings.items():
        marks.setdefault(x, []).extend(level + shift for level in levels)


def resistor_row(top, pcells, devices, x, clear, spines, marks):
    """R1 beside the transistor rows, with its upper channel above them to reach the spines."""
    row = pcells.library.new_cell("resistors")
    start, terminals, seen, height = x, [], {"up": set(), "down": set()}, 0.0
    for device in devices:
        end, device_height = place_resistor(row, pcells, device, x, terminals, seen)
        height = max(height, device_height)
        x = snap(end + DEVICE_GAP)
    bodies = {device["nets"][2] for device in devices}
    if len(bodies) != 1:
        raise SystemExit(f"one substrate net for the resistors, found {sorted(bodies)}")
    body = bodies.pop()

    # risers on the right carry the lower channel's shared nets up
    down = [terminal for terminal in terminals if terminal.side == "down"]
    up = [terminal for terminal in terminals if terminal.side == "up"]
    shared = [body] + [net for net in dict.fromkeys(t.net for t in down) if net in spines.x and net != body]
    riser = {net: x + 0.5 + index * SPINE_PITCH for index, net in enumerate(shared)}
    lower_anchors = {net: [riser[net]] for net in shared if net in {t.net for t in down}}
    upper_anchors = spine_anchors(up, spines)
    for net in shared[1:]:
        upper_anchors[net] = [spines.x[net], riser[net]]

    crossings = {}
    lower = route_channel(row, down, min(t.y for t in down), "down", lower_anchors, crossings, spines.local)
    upper = route_channel(row, up, max(t.y for t in up), "up", upper_anchors, crossings, spines.local)
    tap_strip(row, pcells, "ptap1", start, x - DEVICE_GAP, lower - 0.9, [riser[body]], crossings)
    tap_strip(row, pcells, "ptap1", start, x - DEVICE_GAP, upper + 0.9, [spines.x[body], riser[body]], crossings)
    for net, position in riser.items():
        levels = crossings[snap(position)]
        vwire(row, METAL3, position, min(levels) - 0.3, max(levels) + 0.3, 0.4)

    shift = max(clear - max(t.y for t in up), 1.4 - lower)
    top.add(gdstk.Reference(row, (0, shift)))
    risers = {snap(position) for position in riser.values()}
    add_marks(marks, {x: levels for x, levels in crossings.items() if x not in risers}, shift)
    return upper + 1.4 + shift + ROW_GAP


def cap_array(top, pcells, devices, ground, y, spines, spine_marks):
    array = pcells.library.new_cell("caps")
    count = len(devices)
    tops = {device["nets"][0] for device in devices}
    bottoms = {device["nets"][1] for device in devices}
    sizes = {(device["params"]["w"], device["params"]["l"]) for device in devices}
    if len(tops) != 1 or len(bottoms) != 1 or len(sizes) != 1:
        raise SystemExit("the capacitor units must be of one size and share their plates")
    top_net, bottom_net = tops.pop(), bottoms.pop()

    rows = max(d for d in range(1, count + 1) if count % d == 0 and d <= math.sqrt(count))
    columns = count // rows
    width = microns(devices[0]["params"]["w"])
    length = microns(devices[0]["params"]["l"])
    cell = pcells.get("cmim", w=devices[0]["params"]["w"], l=devices[0]["params"]["l"])
    pitch_x, pitch_y = width + CAP_COLUMN_GAP, length + CAP_ROW_GAP
    total_rows, total_columns = rows + 2, columns + 2

    def origin(row, column):
        return column * pitch_x, row * pitch_y

    ring = [(0, c) for c in range(total_columns)] + [(r, total_columns - 1) for r in range(1, total_rows)]
    ring += [(total_rows - 1, c) for c in range(total_columns - 2, -1, -1)]
    ring += [(r, 0) for r in range(total_rows - 2, 0, -1)]

    for row in range(total_rows):
        for column in range(total_columns):
            array.add(gdstk.Reference(cell, origin(row, column)))

    # dummy ring: plates shorted, bottom plates joined
    for index, (row, column) in enumerate(ring):
        x, y0 = origin(row, column)
        following = ring[(index + 1) % len(ring)]
        fx, fy = origin(*following)
        if following[0] == row:
            rect(array, METAL5, min(x, fx) + width, y0 + length / 2 - 1, max(x, fx), y0 + length / 2 + 1)
        else:
            rect(array, METAL5, x + width / 2 - 1, min(y0, fy) + length, x + width / 2 + 1, max(y0, fy))
        if column == 0:
            dx, dy = -1, 0
        elif column == total_columns - 1:
            dx, dy = 1, 0
        else:
            dx, dy = 0, -1 if row == 0 else 1
        cx, cy = x + width / 2 + dx * (width / 2 + 2.6), y0 + length / 2 + dy * (length / 2 + 2.6)
        if dx:
            rect(array, METAL5, x + width / 2 + dx * width / 2, cy - 1, cx + dx * 0.5, cy + 1)
            rect(array, TOPMETAL1, x + width / 2 + dx * (width / 2 - 1.0), cy - 1, cx + dx * 0.85, cy + 1)
        else:
            rect(array, METAL5, cx - 1, y0 + length / 2 + dy * length / 2, cx + 1, cy + dy * 0.5)
            rect(array, TOPMETAL1, cx - 1, y0 + length / 2 + dy * (length / 2 - 1.0), cx + 1, cy + dy * 0.85)
        topvia(array, cx, cy)

    # ring to ground
    x, y0 = origin(0, 0)
    rect(array, METAL5, spines.x[ground], y0 + length / 2 - 2.5, x - 0.6, y0 + length / 2 - 1.5)
    via(array, spines.x[ground], y0 + length / 2 - 2.0, METAL3, METAL5)
    marks = [(spines.x[ground], y0 + length / 2 - 2.0)]

    right = origin(0, total_columns - 2)[0] + width
    for row in range(1, total_rows - 1):
        y0 = origin(row, 0)[1]

        # top plates, from a strap below the row
        strap = y0 + 0.12 - 1.64 - 1.0
        hwire(array, TOPMETAL1, spines.x[top_net] - 0.85, right, strap, 2.0)
        for column in range(1, total_columns - 1):
            x = origin(row, column)[0]
            rect(array, TOPMETAL1, x + width / 2 - 1, strap, x + width / 2 + 1, y0 + 1.0)
        topvia(array, spines.x[top_net], strap)
        via(array, spines.x[top_net], strap, METAL3, METAL5)
        marks.append((spines.x[top_net], strap))

        # bottom plates, on Metal4 under the rim above the row
        rim = y0 + length + 0.3
        hwire(array, METAL4, spines.x[bottom_net] - 0.2, right, rim, 0.5)
        for column in range(1, total_columns - 1):
            x = origin(row, column)[0]
            for step in range(8):
                square(array, VIA4, x + width * (step + 0.5) / 8, rim, 0.19)
        via(array, spines.x[bottom_net], rim, METAL3, METAL4)
        marks.append((spines.x[bottom_net], rim))

    shift = y + 3.0
    top.add(gdstk.Reference(array, (0, shift)))
    for x, level in marks:
        spine_marks.setdefault(snap(x), []).append(level + shift)
    return total_rows * pitch_y + shift


# drawing

def draw(netlist, out):
    ports, devices = read_netlist(netlist)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("ramp")
    pcells = Pcells(library, Path(out).parent / "pcells")

    caps = [d for d in devices if d["model"] == "cap_cmim"]
    resistors = [d for d in devices if d["model"] == "rppd"]
    mos = [d for d in devices if d["model"].startswith("sg13_hv_")]
    unknown = [d["name"] for d in devices if d not in caps + resistors + mos]
    if unknown:
        raise SystemExit(f"no placement for {unknown}")
    matched = [d for d in mos if d["name"].startswith(MATCHED)]
    pmos = [d for d in mos if "pmos" in d["model"]]
    switches = [d for d in mos if d not in matched and d not in pmos]
    grounds = {d["nets"][3] for d in mos if d not in pmos}
    if len(grounds) != 1:
        raise SystemExit(f"the nmos devices must share one substrate net, not {sorted(grounds)}")
    ground = grounds.pop()

    kinds = [caps, resistors, matched, pmos, switches]
    shared = [net for device in devices for net in device["nets"]
              if sum(1 for kind in kinds if any(net in d["nets"] for d in kind)) > 1]
    spines = Spines(ports + [net for net in dict.fromkeys(shared) if net not in ports])
    spine_marks = {}

    # matched array with dummies at the row ends
    groups = {}
    for device in matched:
        groups.setdefault(re.match(r"x[a-z]+\d+", device["name"]).group(0), []).append(device)
    y, widths = 0.0, []
    for row in centroid_rows(list(groups.values()), 16):
        pattern = next(unit for unit in row if unit)
        dummy = {"name": "dummy", "model": pattern["model"], "params": pattern["params"],
                 "nets": [ground] * 4}
        units = [dummy] + [unit or dummy for unit in row] + [dummy]
        y, width = mos_row(top, pcells, units, y, spines, spine_marks)
        widths.append(width)

    y, width = mos_row(top, pcells, switches, y, spines, spine_marks)
    widths.append(width)
    y, width = mos_row(top, pcells, pmos, y + 2.0, spines, spine_marks, well=True)
    widths.append(width)
    y = max(y + 2.0, resistor_row(top, pcells, resistors, max(widths) + 3.0, y + 2.0, spines, spine_marks))
    cap_array(top, pcells, caps, ground, y, spines, spine_marks)
    spines.check()

    # spines and port labels
    for net, x in spines.x.items():
        levels = spine_marks.get(snap(x), [])
        low, high = (min(levels), max(levels)) if levels else (-3.0, -1.0)
        vwire(top, METAL3, x, low - 0.5, high + 0.5, 0.4)
        if net in ports:
            top.add(gdstk.Label(net, (x, low - 0.3), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} um x {y1 - y0:.1f} um, {len(devices)} devices")


def picture(gds, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    cell = gdstk.read_gds(gds).top_level()[0]
    shown = [(ACTIV, "#2e8b57", "Activ"), (POLY, "#c03030", "GatPoly"), ((128, 0), "#e06060", "PolyRes"),
             (METAL1, "#3060c0", "Metal1"), (METAL2, "#a040c0", "Metal2"), (METAL3, "#d08020", "Metal3"),
             ((36, 0), "#808080", "MIM"), (TOPMETAL1, "#c0a000", "TopMetal1")]
    figure, axes = plt.subplots(figsize=(7, 7), dpi=100)
    for layer, color, name in shown:
        polygons = [polygon.points for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
        axes.add_collection(PolyCollection(polygons, facecolors=color, edgecolors="none", alpha=0.45,
                                           label=name))
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8, frameon=False)
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title("ramp core, IHP SG13G2")
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(description="Draw the ramp core from its schematic.")
    parser.add_argument("--netlist", default=str(ROOT / "circuits/ramp.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/gds/ramp.gds"))
    parser.add_argument("--png", help="also write a picture of the layout")
    parser.add_argument("--pcell", nargs="+", metavar=("KIND OUT", "PARAM"),
                        help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.pcell:
        kind, out, *params = args.pcell
        make_pcell(kind, out, dict(param.split("=", 1) for param in params))
        return
    draw(args.netlist, args.out)
    if args.png:
        picture(args.out, args.png)


if __name__ == "__main__":
    main()
