#!/usr/bin/env python3
import argparse
import pathlib
import statistics

import gdstk

from common import (MCON, MET1, MET2, MET3, MET4, ROOT, VIA2, VIA3, box, centres,
                    draw_devices, first_moment, flatten, pack_tracks, print_area, read_back,
                    read_subckts, rect, set_path, snap, via1)

# device cells, drawn by the kit's generators
DEVICES = {
    "unit": ("sky130_fd_pr__nfet_01v8", 2.7, 10),
    "half": ("sky130_fd_pr__nfet_01v8", 1.35, 10),
    "switch": ("sky130_fd_pr__nfet_01v8", 2, 0.15),
    "level": ("sky130_fd_pr__nfet_01v8", 4.5, 4),
    "cascode": ("sky130_fd_pr__nfet_g5v0d10v5", 16, 1),
}

# Abutted rows of these share their guard rings. Their rings are drawn without
# contacts along the top edge, since two rows' contact pitches clash where they overlap.
SHARED_RING = {"unit", "half", "switch"}
STRAPPED = {"unit", "half"}

# rows from bottom to top, with the space left below each
ROWS = [
    ("c", 0.0),
    ("h-", 3.0),
    ("u-1", 0.0),
    ("s-", 0.0),
    ("u0", 0.0),
    ("s+", 0.0),
    ("u+1", 0.0),
    ("h+", 0.0),
]

# placement: instance path, device, row, column, slot, drain on the left
# A column is one unit pitch from the input diode. Slots step by the device's own
# abutment pitch, so switch pairs sit centred on their leg's column.
PLACEMENT = [
    # centre unit row
    ("dummy", "unit", "u0", -5, 0, False),
    ("xladder.xser2b", "unit", "u0", -4, 0, True),
    ("xladder.xser1b", "unit", "u0", -3, 0, True),
    ("xladder.xleg4", "unit", "u0", -2, 0, False),
    ("xladder.xleg5", "unit", "u0", -1, 0, False),
    ("xladder.xdiode", "unit", "u0", 0, 0, True),
    ("xladder.xleg6", "unit", "u0", 1, 0, False),
    ("xladder.xser2s1", "unit", "u0", 2, 0, True),
    ("xladder.xser1a", "unit", "u0", 3, 0, True),
    ("xladder.xser2a", "unit", "u0", 4, 0, False),
    ("dummy", "unit", "u0", 5, 0, False),

    # upper unit row
    ("dummy", "unit", "u+1", -5, 0, False),
    ("xladder.xser3a", "unit", "u+1", -4, 0, False),
    ("xladder.xser4a", "unit", "u+1", -3, 0, False),
    ("xladder.xser5a", "unit", "u+1", -2, 0, False),
    ("xladder.xser4s1", "unit", "u+1", -1, 0, False),
    ("xladder.xleg3", "unit", "u+1", 0, 0, False),
    ("xladder.xser5s1", "unit", "u+1", 1, 0, False),
    ("xladder.xser6s1", "unit", "u+1", 2, 0, False),
    ("xladder.xser6a", "unit", "u+1", 3, 0, False),
    ("dummy", "unit", "u+1", 4, 0, False),

    # lower unit row
    ("dummy", "unit", "u-1", -4, 0, False),
    ("xladder.xser6b", "unit", "u-1", -3, 0, False),
    ("xladder.xleg0", "unit", "u-1", -2, 0, False),
    ("xladder.xleg1", "unit", "u-1", -1, 0, False),
    ("xladder.xlegt", "unit", "u-1", 0, 0, False),
    ("xladder.xleg2", "unit", "u-1", 1, 0, False),
    ("xladder.xser5b", "unit", "u-1", 2, 0, False),
    ("xladder.xser4b", "unit", "u-1", 3, 0, False),
    ("xladder.xser3b", "unit", "u-1", 4, 0, False),
    ("dummy", "unit", "u-1", 5, 0, False),

    # upper switch row
    ("xladder.xsp4", "switch", "s+", -2, -0.5, True),
    ("xladder.xsm4", "switch", "s+", -2, 0.5, False),
    ("xladder.xsp5", "switch", "s+", -1, -0.5, True),
    ("xladder.xsm5", "switch", "s+", -1, 0.5, False),
    ("xladder.xsp3", "switch", "s+", 0, -2.5, True),
    ("xladder.xsm3", "switch", "s+", 0, -1.5, False),
    ("xladder.xreplica", "switch", "s+", 0, 1.5, False),
    ("xladder.xsp6", "switch", "s+", 1, -0.5, True),
    ("xladder.xsm6", "switch", "s+", 1, 0.5, False),

    # lower switch row
    ("xladder.xsp0", "switch", "s-", -2, -0.5, True),
    ("xladder.xsm0", "switch", "s-", -2, 0.5, False),
    ("xladder.xsp1", "switch", "s-", -1, -0.5, True),
    ("xladder.xsm1", "switch", "s-", -1, 0.5, False),
    ("xladder.xspt", "switch", "s-", 0, -0.5, True),
    ("xladder.xsmt", "switch", "s-", 0, 0.5, False),
    ("xladder.xsp2", "switch", "s-", 1, -0.5, True),
    ("xladder.xsm2", "switch", "s-", 1, 0.5, False),

    # upper stack row, one chain from n2s1 through n2 to n3
    ("dummy", "half", "h+", -5, 0, False),
    ("xladder.xser2s2", "half", "h+", -4, 0, False),
    ("xladder.xser2s3", "half", "h+", -3, 0, False),
    ("xladder.xser2s4", "half", "h+", -2, 0, False),
    ("xladder.xser2s5", "half", "h+", -1, 0, False),
    ("xladder.xser2s6", "half", "h+", 0, 0, False),
    ("xladder.xser3s1", "half", "h+", 1, 0, False),
    ("xladder.xser3s2", "half", "h+", 2, 0, False),
    ("xladder.xser3s3", "half", "h+", 3, 0, False),
    ("dummy", "half", "h+", 4, 0, False),

    # lower stack row
    ("dummy", "half", "h-", -4, 0, False),
    ("xladder.xser4s2", "half", "h-", -3, 0, False),
    ("xladder.xser4s3", "half", "h-", -2, 0, False),
    ("xladder.xser5s2", "half", "h-", -1, 0, False),
    ("xladder.xser5s3", "half", "h-", 0, 0, False),
    ("xladder.xser6s2", "half", "h-", 1, 0, False),
    ("xladder.xser6s3", "half", "h-", 2, 0, False),
    ("xladder.xser6s4", "half", "h-", 3, 0, False),
    ("dummy", "half", "h-", 4, 0, False),

    # cascodes on the centre line, level diode beside the bias diode
    ("xcascode.xlevel", "level", "c", 0, -2, False),
    ("xcascode.xbias", "cascode", "c", 0, -1.5, False),
    ("xcascode.xcasp", "cascode", "c", 0, -0.5, True),
    ("xcascode.xcasm", "cascode", "c", 0, 0.5, True),
    ("xcascode.xcasi", "cascode", "c", 0, 1.5, True),
]

# binary weights of the legs in LSB
WEIGHTS = {
    "xladder.xleg6": 64, "xladder.xleg5": 32, "xladder.xleg4": 16, "xladder.xleg3": 8,
    "xladder.xleg2": 4, "xladder.xleg1": 2, "xladder.xleg0": 1, "xladder.xlegt": 1,
}
CENTRE = "xladder.xdiode"

PORTS = ("vdd vddio vss ir icas bp6 bp5 bp4 bp3 bp2 bp1 bp0 "
         "bn6 bn5 bn4 bn3 bn2 bn1 bn0 iop").split()
PROBES = ["op", "om", "dtop"]

# ports that leave at the bottom edge, the rest leave at the top
BOTTOM_PORTS = {"vdd", "icas", "iop", "bp2", "bp1", "bp0", "bn2", "bn1", "bn0"}

# vss straps on met4, and the gate trunk on the centre line
COLUMN = 11.43
VSS_TRUNKS = [-5 * COLUMN, 0.5 * COLUMN, 5 * COLUMN]
GATE_NET = "ir"
GATE_TRUNK = 0.0

# layers
TAP, PSDM = (65, 44), (94, 20)
PIN, LABEL = 16, 5

# wiring rules used here, in um
STUB = 0.26        # met2 stub width
VIA2_PAD = (0.28, 0.37)
TRACK = 0.34       # met3 track width
TRACK_PITCH = 0.68
TRACK_SPACE = 0.3
TRACK_END = 0.2    # met3 beyond the outermost via
TRACK_MIN = 0.8
TRUNK = 0.4        # met4 trunk width
TRUNK_PITCH = 0.8
BAND_MARGIN = 0.36
EDGE = 1.2         # room for the vss rails and the port pins
# device cells

def device_cells(folder):
    specs = {name: (model, {"w": w, "l": l, "gtc": int(name not in SHARED_RING)})
             for name, (model, w, l) in DEVICES.items()}
    cells = draw_devices(folder, specs, "kolstep_nfet_")
    return {name: (cell, measure(cell)) for name, cell in cells.items()}


def measure(cell):
    shapes = {}
    for polygon in cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
    (x0, y0), (x1, y1) = cell.bounding_box()
    strips = [b for b in shapes[MET1] if b[1][1] - b[0][1] > b[1][0] - b[0][0]]
    gates = [b for b in shapes[MET1] if b[1][0] - b[0][0] >= b[1][1] - b[0][1] and b[0][1] > 0]
    ring_x = max(b[0][0] + b[1][0] for b in shapes[TAP]) / 2
    ring_y = max(b[0][1] + b[1][1] for b in shapes[TAP]) / 2
    source = max(strips, key=lambda b: b[1][0])
    (gate,) = gates
    return {
        "width": x1 - x0, "height": y1 - y0,
        "sd_x": (source[0][0] + source[1][0]) / 2, "sd_top": source[1][1],
        "gate_y": (gate[0][1] + gate[1][1]) / 2, "gate_x": gate[1][0],
        "gate_h": gate[1][1] - gate[0][1],
        "ring_x": snap(ring_x), "ring_y": snap(ring_y),
        "psdm_y": max(b[1][1] for b in shapes[PSDM]),
    }


# placement

class Device:
    def __init__(self, path, kind, row, column, slot, flip, size):
        self.path, self.kind, self.row = path, kind, row
        self.column, self.slot, self.flip = column, slot, flip
        self.size = size
        self.pitch = 2 * size["ring_x"] if kind in SHARED_RING else size["width"]
        self.x = self.y = 0.0
        self.nets = {}

    @property
    def dummy(self):
        return self.path == "dummy"

    def side_nets(self):
        if self.dummy:
            return "vss", "vss"
        if self.flip:
            return self.nets["d"], self.nets["s"]
        return self.nets["s"], self.nets["d"]


def place(cells, schematic):
    if abs(2 * cells["unit"][1]["ring_x"] - COLUMN) > 1e-6:
        raise SystemExit("the column pitch is not the unit's abutment pitch")
    devices = []
    seen = set()
    for path, kind, row, column, slot, flip in PLACEMENT:
        size = cells[kind][1]
        device = Device(path, kind, row, column, slot, flip, size)
        if not device.dummy:
            if path in seen:
                raise SystemExit(f"{path} is placed twice")
            seen.add(path)
            entry = schematic.get(path)
            if entry is None:
                raise SystemExit(f"{path} is not in the schematic")
            model, w, l = DEVICES[kind]
            params = entry["params"]
            if (entry["model"], params["w"], params["l"]) != (model, w, l):
                raise SystemExit(f"{path} is {entry['model']} w={params['w']} l={params['l']}, "
                                 f"drawn as {kind}")
            nets = dict(zip("dgsb", entry["nets"]))
            if nets["b"] != "vss":
                raise SystemExit(f"{path}: body on {nets['b']}")
            device.nets = {key: nets[key] for key in "dgs"}
        devices.append(device)
    missing = sorted(set(schematic) - seen)
    if missing:
        raise SystemExit("not placed: " + " ".join(missing))

    # abutted rows share the tap strip between them
    rows = {}
    below = None
    for name, space in ROWS:
        members = [d for d in devices if d.row == name]
        ring = max(d.size["ring_y"] for d in members)
        half = max(d.size["height"] / 2 for d in members)
        if below is None:
            centre = half
        elif space:
            centre = rows[below]["centre"] + rows[below]["half"] + space + half
        else:
            centre = rows[below]["centre"] + rows[below]["ring"] + ring
        rows[name] = {"centre": snap(centre), "ring": ring, "half": half, "abut": not space}
        below = name
    for device in devices:
        device.x = snap(device.column * COLUMN + device.slot * device.pitch)
        device.y = rows[device.row]["centre"]
    return devices, rows


# pins and local metal

class Pin:
    def __init__(self, net, x, y, row):
        self.net, self.x, self.y, self.row = net, snap(x), snap(y), row


def side_pins(top, members, y, row):
    pins = []
    sides = []
    for device in members:
        left, right = device.side_nets()
        strip = device.size["sd_x"]
        reach = device.size["ring_x"] if device.kind == "switch" else strip
        sides.append((device, left, device.x - reach, device.x - strip))
        sides.append((device, right, device.x + reach, device.x + strip))

    index = 0
    while index < len(sides):
        device, net, x, strip = sides[index]
        index += 1
        if index % 2 == 0 and index < len(sides):
            other, other_net, _, other_strip = sides[index]
            touching = (other.kind == device.kind and device.kind in SHARED_RING
                        and abs(other.x - device.x - device.pitch) < 1e-6)
            if touching and net == other_net:
                rect(top, MET1, strip - 0.115, y - 0.16, other_strip + 0.115, y + 0.16)
                x = (strip + other_strip) / 2
                via1(top, x, y)
                pins.append(Pin(net, x, y, row))
                index += 1
                continue
            if touching and device.kind == "switch":
                raise SystemExit(f"{device.path} and {other.path} abut on {net} and {other_net}")
        if device.dummy:
            continue

        # a switch's contacts are too close for three stubs, so its sides move out onto the ring
        if device.kind == "switch":
            rect(top, MET1, min(strip, x) - 0.115, y - 0.16, max(strip, x) + 0.115, y + 0.16)
        via1(top, x, y)
        pins.append(Pin(net, x, y, row))
    return pins


def gate_pins(top, members, y, row):
    pins = []
    for device in members:
        size = device.size
        if device.dummy:
            tie_dummy(top, device)
            if any(abs(device.x - x) < 1.0 for x in VSS_TRUNKS):
                pins.append(Pin("vss", device.x, device.y, row))
        elif device.kind not in STRAPPED:
            # the generator's gate pads of a short switch are below the met1 minimum area
            via1(top, device.x, y + size["gate_y"], 0.36, 0.26)
            box(top, MET1, device.x, y - size["gate_y"], 0.36, 0.26)
            pins.append(Pin(device.nets["g"], device.x, y + size["gate_y"], row))
    if members[0].kind not in STRAPPED:
        return pins

    # gate strap along the row
    active = [d for d in members if not d.dummy]
    inner = members[members.index(active[0]):members.index(active[-1]) + 1]
    if any(d.dummy for d in inner):
        raise SystemExit(f"row {row}: a dummy breaks the gate strap")
    nets = {d.nets["g"] for d in active}
    if len(nets) != 1:
        raise SystemExit(f"row {row}: gates on {sorted(nets)}")
    size = active[0].size
    y += size["gate_y"]
    rect(top, MET1, active[0].x - size["gate_x"], y - size["gate_h"] / 2,
         active[-1].x + size["gate_x"], y + size["gate_h"] / 2)
    nearest = min(active, key=lambda d: abs(d.x - GATE_TRUNK))
    via1(top, nearest.x, y)
    pins.append(Pin(nets.pop(), nearest.x, y, row))
    return pins


def tie_dummy(top, device):
    size = device.size
    ring = size["ring_x"]
    reach = size["gate_y"] + size["gate_h"] / 2
    rect(top, MET1, device.x - ring - 0.12, device.y - reach, device.x + ring + 0.12, device.y + reach)
    for side in (-1, 1):
        for step in (-1, 0, 1):
            box(top, MCON, device.x + side * ring, device.y + step * size["sd_top"] * 0.6, 0.17, 0.17)


def local_metal(top, devices, rows):
    pins = []
    for row in rows:
        members = sorted((d for d in devices if d.row == row), key=lambda d: d.x)
        y = rows[row]["centre"]
        pins += side_pins(top, members, y, row)
        pins += gate_pins(top, members, y, row)

    # psdm across the joints of the thick-oxide row, whose rings touch without overlap
    cascodes = sorted((d for d in devices if d.kind == "cascode"), key=lambda d: d.x)
    for left, right in zip(cascodes, cascodes[1:]):
        if abs(right.x - left.x - left.pitch) < 1e-6:
            ring = left.size["ring_x"]
            rect(top, PSDM, left.x + ring, left.y - left.size["psdm_y"],
                 right.x - ring, right.y + right.size["psdm_y"])

    # ring ties of the rows that share no ring
    for device in devices:
        if device.kind in SHARED_RING:
            continue
        size = device.size
        if device.kind == "cascode":
            x, y = device.x + size["ring_x"], device.y
        else:
            x, y = device.x - size["ring_x"], device.y - size["ring_y"] / 2
        box(top, MCON, x, y, 0.17, 0.17)
        via1(top, x, y)
        pins.append(Pin("vss", x, y, device.row))
    return pins


# straight wiring: met2 stubs, met3 tracks over each row, met4 trunks between rows

def track_bands(rows):
    names = list(rows)
    bands = {}
    for index, name in enumerate(names):
        row = rows[name]
        if index and row["abut"]:
            low = row["centre"] - row["ring"]
        else:
            low = row["centre"] - row["half"]
        above = rows[names[index + 1]] if index + 1 < len(names) else None
        if above is None:
            high = row["centre"] + row["half"]
        elif above["abut"]:
            high = row["centre"] + row["ring"]
        else:
            high = above["centre"] - above["half"]
        count = int((high - low - 2 * BAND_MARGIN) / TRACK_PITCH) + 1
        bands[name] = [snap(low + BAND_MARGIN + k * TRACK_PITCH) for k in range(count)]
    return bands


def place_trunks(nets, order, right_edge):
    trunks = [("vss", x, -1, len(order)) for x in VSS_TRUNKS]
    trunks.append((GATE_NET, GATE_TRUNK, -1, len(order)))

    def free(x, low, high):
        return all(abs(x - other) >= TRUNK_PITCH - 1e-6 or high < other_low or low > other_high
                   for _, other, other_low, other_high in trunks)

    def span(used, net):
        low = min(order.index(r) for r in used)
        high = max(order.index(r) for r in used)
        if net in BOTTOM_PORTS:
            low = -1
        elif net in PORTS:
            high = len(order)
        return low, high

    for net in sorted(nets, key=lambda n: (-len({p.row for p in nets[n]}), n)):
        used = {p.row for p in nets[net]}
        if net in ("vss", GATE_NET) or len(used) < 2 and net not in PORTS:
            continue
        low, high = span(used, net)
        centre = statistics.median(p.x for p in nets[net])
        for step in range(400):
            x = snap(centre + (step + 1) // 2 * TRUNK_PITCH / 2 * (1 if step % 2 else -1))
            if free(x, low, high):
                break
        else:
            raise SystemExit(f"no room for the trunk of {net}")
        trunks.append((net, x, low, high))

    # a port with no device still gets its pin
    for net in PORTS:
        if net not in nets:
            low, high = span([order[-1]], net)
            x = snap(right_edge - 2.0)
            while not free(x, low, high):
                x = snap(x - TRUNK_PITCH / 2)
            trunks.append((net, x, low, high))
    return trunks


def assign_tracks(nets, trunks, order, bands):
    segments = {name: [] for name in order}
    for net, members in nets.items():
        own = [x for name, x, _, _ in trunks if name == net]
        for row in order:
            here = [p for p in members if p.row == row]
            groups = {}
            for pin in here:
                nearest = min(own, key=lambda x: abs(x - pin.x)) if own else None
                groups.setdefault(nearest, []).append(pin)
            for trunk, group in groups.items():
                xs = [p.x for p in group] + ([trunk] if trunk is not None else [])
                if len(xs) < 2:
                    continue
                left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
                if right - left < TRACK_MIN:
                    left, right = (left + right - TRACK_MIN) / 2, (left + right + TRACK_MIN) / 2
                segments[row].append({"left": left, "right": right, "net": net,
                                      "pins": group, "trunk": trunk})

    # left edge first
    for row in order:
        pack_tracks(segments[row], bands[row], TRACK_SPACE, f"row {row}")
    return segments


def route(top, pins, rows, edges):
    order = list(rows)
    bands = track_bands(rows)
    for row in order:
        xs = sorted(p.x for p in pins if p.row == row)
        for a, b in zip(xs, xs[1:]):
            if b - a < 0.45:
                raise SystemExit(f"row {row}: pins at {a} and {b} are too close for their stubs")

    nets = {}
    for pin in pins:
        nets.setdefault(pin.net, []).append(pin)
    trunks = place_trunks(nets, order, edges["right"])
    segments = assign_tracks(nets, trunks, order, bands)

    reach = {}
    for row in order:
        for segment in segments[row]:
            y = segment["y"]
            rect(top, MET3, segment["left"], y - TRACK / 2, segment["right"], y + TRACK / 2)
            for pin in segment["pins"]:
                rect(top, MET2, pin.x - STUB / 2, min(pin.y, y), pin.x + STUB / 2, max(pin.y, y))
                box(top, MET2, pin.x, y, *VIA2_PAD)
                box(top, VIA2, pin.x, y, 0.2, 0.2)
            if segment["trunk"] is not None:
                key = (segment["net"], segment["trunk"])
                box(top, VIA3, segment["trunk"], y, 0.2, 0.2)
                low, high = reach.get(key, (y, y))
                reach[key] = (min(low, y), max(high, y))

    ends = {}
    for net, x, low, high in trunks:
        y0, y1 = reach.get((net, x), (None, None))
        if low < 0:
            y0 = edges["bottom"]
        if high >= len(order):
            y1 = edges["top"]
            y0 = y1 - 1.0 if y0 is None else y0
        if y0 is None or y1 is None:
            raise SystemExit(f"the trunk of {net} reaches no track")
        rect(top, MET4, x - TRUNK / 2, y0 - TRUNK / 2, x + TRUNK / 2, y1 + TRUNK / 2)
        ends.setdefault(net, []).append((x, y0, y1, low < 0))

    # vss rails along both edges
    for y in (edges["bottom"] + EDGE / 2, edges["top"] - EDGE / 2):
        rect(top, MET3, min(VSS_TRUNKS) - TRUNK / 2, y - TRUNK / 2,
             max(VSS_TRUNKS) + TRUNK / 2, y + TRUNK / 2)
        for x in VSS_TRUNKS:
            box(top, VIA3, x, y, 0.2, 0.2)
    return ends


def label(top, ends):
    for net in PORTS:
        x, y0, y1, at_bottom = ends[net][0]
        y = y0 if at_bottom and net in BOTTOM_PORTS else y1
        box(top, (MET4[0], PIN), x, y, TRUNK, TRUNK)
        top.add(gdstk.Label(net, (x, y), layer=MET4[0], texttype=LABEL))
    for net in PROBES:
        x, y0, y1, _ = ends[net][0]
        top.add(gdstk.Label(net, (x, snap((y0 + y1) / 2)), layer=MET4[0], texttype=LABEL))


# reading back

def build(out):
    subckts = read_subckts(ROOT / "spice/kolstep_array.spice", {})
    if subckts["kolstep_array"]["ports"] != PORTS:
        raise SystemExit("the ports differ from the schematic's")
    schematic = flatten(subckts, "kolstep_array", "", {p: p for p in PORTS})

    cells = device_cells(ROOT / "build/layout/devices")
    devices, rows = place(cells, schematic)

    library = gdstk.Library("kolstep", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("kolstep_array")
    for cell, _ in cells.values():
        library.add(cell)
    library.add(top)
    for device in devices:
        reference = gdstk.Reference(cells[device.kind][0], (device.x, device.y))
        set_path(reference, device.path)
        top.add(reference)

    pins = local_metal(top, devices, rows)
    (x0, y0), (x1, y1) = top.bounding_box()
    ends = route(top, pins, rows, {"bottom": snap(y0 - EDGE), "top": snap(y1 + EDGE),
                                   "right": snap(x1)})
    label(top, ends)

    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    return schematic, pins


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/gds/kolstep_array.gds"))
    out = pathlib.Path(parser.parse_args().out)
    schematic, _ = build(out)

    array = read_back(out, "kolstep_array", schematic)
    mx, my = first_moment(centres(array), CENTRE, WEIGHTS)
    print_area(array)
    print(f"first moment about the input diode: x {mx:.3f} LSB um, y {my:.3f} LSB um")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
