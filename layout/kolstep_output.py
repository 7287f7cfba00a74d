#!/usr/bin/env python3
import argparse
import math
import pathlib
import statistics

import gdstk

from common import (MCON, MET1, MET2, MET3, MET4, ROOT, VIA1, VIA2, VIA3, box, centres,
                    draw_devices, first_moment, flatten, pack_tracks, print_area, read_back,
                    read_subckts, rect, set_path, snap, via1, via2, via3)

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# device kinds: kit device and generator parameters, w per finger
KINDS = {
    "unit": (PFET, {"w": 26, "l": 5, "nf": 1}),
    "cascode": (PFET, {"w": 15, "l": 1, "nf": 1}),
    "sink": (NFET, {"w": 2, "l": 8, "nf": 1}),
    "bias": (PFET, {"w": 7, "l": 8, "nf": 1}),
    "keeper": (PFET, {"w": 0.42, "l": 8, "nf": 1}),
    "shift_p": (PFET, {"w": 0.42, "l": 0.5, "nf": 1}),
    "shift_n": (NFET, {"w": 6, "l": 0.5, "nf": 1}),
    "small_n": (NFET, {"w": 1, "l": 0.5, "nf": 1}),
    "drive_p": (PFET, {"w": 4, "l": 0.5, "nf": 1}),
    "drive_n": (NFET, {"w": 2, "l": 0.5, "nf": 1}),
    "gate_p": (PFET, {"w": 24, "l": 0.5, "nf": 1}),
    "gate_n": (NFET, {"w": 12, "l": 0.5, "nf": 1}),
    "clamp": (NFET, {"w": 11, "l": 0.5, "nf": 6}),
    "kick": (NFET, {"w": 10, "l": 0.5, "nf": 4}),
    "thin_p": ("sky130_fd_pr__pfet_01v8", {"w": 1, "l": 0.15, "nf": 1}),
    "thin_n": ("sky130_fd_pr__nfet_01v8", {"w": 0.5, "l": 0.15, "nf": 1}),
    "cap_pin": (MIM, {"w": 6, "l": 6}),
    "cap_filter": (MIM, {"w": 2, "l": 2}),
    "cap_inverter": (MIM, {"w": 3, "l": 3}),
    "cap_gate": (MIM, {"w": 20, "l": 20}),
    "resistor": ("sky130_fd_pr__res_high_po_0p35", {"l": 20}),
}
ROTATED = {"sink"}
ARRAYS = {"unit", "cascode", "sink"}

# bands from bottom to top: name, space below (None abuts the shared rings), tracks, left edge
BANDS = [
    ("clamp", None, False, -45.0),
    ("logic", 3.0, True, -37.5),
    ("cascode", 3.0, True, None),
    ("sink", 3.0, True, None),
    ("u-1", 3.0, True, None),
    ("u0", None, True, None),
    ("u+1", None, True, None),
]

# Placement: instance path, kind, band, position, drain on the left. In a band with no left
# edge the position of an array kind is a column of its own abutment pitch from the centre
# line, and that of any other kind is its x in um. In a band with a left edge it is the space
# in um from the device on the left.
PLACEMENT = [
    # mirror units, the input unit at the centre
    ("dummy", "unit", "u+1", -4, False),
    ("xmirror.xmout1", "unit", "u+1", -3, False),
    ("xmirror.xmout2", "unit", "u+1", -2, False),
    ("xmirror.xmout3", "unit", "u+1", -1, False),
    ("xmirror.xmout4", "unit", "u+1", 0, False),
    ("xmirror.xmout5", "unit", "u+1", 1, False),
    ("xmirror.xmout6", "unit", "u+1", 2, False),
    ("xmirror.xmout7", "unit", "u+1", 3, False),
    ("dummy", "unit", "u+1", 4, False),

    ("dummy", "unit", "u0", -4, False),
    ("xmirror.xmout8", "unit", "u0", -3, False),
    ("xmirror.xmout9", "unit", "u0", -2, False),
    ("xmirror.xmout10", "unit", "u0", -1, False),
    ("xmirror.xmin", "unit", "u0", 0, False),
    ("xmirror.xmout11", "unit", "u0", 1, False),
    ("xmirror.xmout12", "unit", "u0", 2, False),
    ("xmirror.xmout13", "unit", "u0", 3, False),
    ("dummy", "unit", "u0", 4, False),

    ("dummy", "unit", "u-1", -4, False),
    ("xmirror.xmout14", "unit", "u-1", -3, False),
    ("xmirror.xmout15", "unit", "u-1", -2, False),
    ("xmirror.xmout16", "unit", "u-1", -1, False),
    ("xmirror.xmout17", "unit", "u-1", 0, False),
    ("xmirror.xmout18", "unit", "u-1", 1, False),
    ("xmirror.xmout19", "unit", "u-1", 2, False),
    ("xmirror.xmout20", "unit", "u-1", 3, False),
    ("dummy", "unit", "u-1", 4, False),

    # keep-alive sinks, the diode at the centre
    ("dummy", "sink", "sink", -11.5, False),
    ("xmirror.xnkout1", "sink", "sink", -10.5, False),
    ("xmirror.xnkout2", "sink", "sink", -9.5, False),
    ("xmirror.xnkout3", "sink", "sink", -8.5, False),
    ("xmirror.xnkout4", "sink", "sink", -7.5, False),
    ("xmirror.xnkout5", "sink", "sink", -6.5, False),
    ("xmirror.xnkout6", "sink", "sink", -5.5, False),
    ("xmirror.xnkout7", "sink", "sink", -4.5, False),
    ("xmirror.xnkout8", "sink", "sink", -3.5, False),
    ("xmirror.xnkout9", "sink", "sink", -2.5, False),
    ("xmirror.xnkout10", "sink", "sink", -1.5, False),
    ("xmirror.xnka", "sink", "sink", -0.5, False),
    ("xmirror.xnkin", "sink", "sink", 0.5, False),
    ("xmirror.xnkout11", "sink", "sink", 1.5, False),
    ("xmirror.xnkout12", "sink", "sink", 2.5, False),
    ("xmirror.xnkout13", "sink", "sink", 3.5, False),
    ("xmirror.xnkout14", "sink", "sink", 4.5, False),
    ("xmirror.xnkout15", "sink", "sink", 5.5, False),
    ("xmirror.xnkout16", "sink", "sink", 6.5, False),
    ("xmirror.xnkout17", "sink", "sink", 7.5, False),
    ("xmirror.xnkout18", "sink", "sink", 8.5, False),
    ("xmirror.xnkout19", "sink", "sink", 9.5, False),
    ("xmirror.xnkout20", "sink", "sink", 10.5, False),
    ("dummy", "sink", "sink", 11.5, False),

    # cascodes in the units' column order, three to a unit column, every other one turned so
    # that neighbouring strips share a net and no iout strip faces a dout strip
    ("dummy", "cascode", "cascode", -11, False),
    ("xmirror.xcout14", "cascode", "cascode", -10, False),
    ("xmirror.xcout8", "cascode", "cascode", -9, True),
    ("xmirror.xcout1", "cascode", "cascode", -8, False),
    ("xmirror.xcout15", "cascode", "cascode", -7, True),
    ("xmirror.xcout9", "cascode", "cascode", -6, False),
    ("xmirror.xcout2", "cascode", "cascode", -5, True),
    ("xmirror.xcout16", "cascode", "cascode", -4, False),
    ("xmirror.xcout10", "cascode", "cascode", -3, True),
    ("xmirror.xcout3", "cascode", "cascode", -2, False),
    ("xmirror.xcout17", "cascode", "cascode", -1, True),
    ("xmirror.xcin", "cascode", "cascode", 0, False),
    ("xmirror.xcout4", "cascode", "cascode", 1, False),
    ("xmirror.xcout18", "cascode", "cascode", 2, True),
    ("xmirror.xcout11", "cascode", "cascode", 3, False),
    ("xmirror.xcout5", "cascode", "cascode", 4, True),
    ("xmirror.xcout19", "cascode", "cascode", 5, False),
    ("xmirror.xcout12", "cascode", "cascode", 6, True),
    ("xmirror.xcout6", "cascode", "cascode", 7, False),
    ("xmirror.xcout20", "cascode", "cascode", 8, True),
    ("xmirror.xcout13", "cascode", "cascode", 9, False),
    ("xmirror.xcout7", "cascode", "cascode", 10, True),
    ("dummy", "cascode", "cascode", 11, False),

    # cascode bias diode and keep-alive source beside the cascodes
    ("xmirror.xmb", "bias", "cascode", -38.5, False),
    ("xmirror.xmka", "keeper", "cascode", 38.5, False),

    # clamp driver: input filter, thin inverter, thick nfets, then the thick pfets with the
    # gate drivers first, so that the gate and drive nets stay short above the gate capacitor
    ("xclamp.xrin", "resistor", "logic", 0, False),
    ("xclamp.xinn", "thin_n", "logic", 1.5, False),
    ("xclamp.xinp", "thin_p", "logic", 1.0, False),
    ("xclamp.xlsn1", "shift_n", "logic", 3.0, False),
    ("xclamp.xlsn2", "shift_n", "logic", 0.8, False),
    ("xclamp.xpun", "small_n", "logic", 0.8, False),
    ("xclamp.xlsr", "small_n", "logic", 0.8, False),
    ("xclamp.xd1n", "drive_n", "logic", 0.8, False),
    ("xclamp.xd2n", "gate_n", "logic", 0.8, False),
    ("xclamp.xbn", "drive_n", "logic", 0.8, False),
    ("xclamp.xbp", "drive_p", "logic", 2.0, False),
    ("xclamp.xd2p", "gate_p", "logic", 0, False),
    ("xclamp.xd1p", "drive_p", "logic", 0, False),
    ("xclamp.xlsp1", "shift_p", "logic", 0, False),
    ("xclamp.xlsp2", "shift_p", "logic", 0, False),
    ("xclamp.xpup1", "keeper", "logic", 0, False),
    ("xclamp.xpup2", "keeper", "logic", 0, False),

    # capacitors, then the clamp on the iout and vss buses, then the kick dummy
    ("xclamp.xcinf", "cap_filter", "clamp", 0, False),
    ("xclamp.xcinb", "cap_inverter", "clamp", 1.5, False),
    ("xclamp.xcpin", "cap_pin", "clamp", 1.5, False),
    ("xclamp.xcg", "cap_gate", "clamp", 1.5, False),
    ("xclamp.xc1", "clamp", "clamp", 2.0, False),
    ("xclamp.xc2", "clamp", "clamp", 0, False),
    ("xclamp.xc3", "clamp", "clamp", 0, False),
    ("xclamp.xc4", "clamp", "clamp", 0, False),
    ("xclamp.xdummy", "kick", "clamp", 1.0, False),
]

INPUT = "xmirror.xmin"
OUTPUTS = [f"xmirror.xmout{k}" for k in range(1, 21)]

PORTS = "vdd vddio vss iin imir wr_en iout".split()
TOP_PORTS = {"vddio", "iin", "imir"}
PROBES = ["wr_en_f", "wr_en_b"]

# layers
LI, PSDM = (67, 20), (94, 20)
PIN, LABEL = 16, 5

# wiring rules used here, in um
TRACK = 0.34
TRACK_PITCH = 0.68
TRACK_SPACE = 0.3
TRACK_END = 0.2
TRACK_MIN = 0.8
TRUNK = 0.4
TRUNK_SPACE = 0.4
BAND_MARGIN = 0.36
EDGE = 2.0
STUB = 0.26
PIN_SPACE = 0.45
WIDE = {"vddio": 1.2}

# Tracks of the cascode band from the bottom up. The bit line takes the track nearest the
# pins, with vddio between it and the cascodes' sources and gate bias, because imir is fed
# by 10 uA only and the bit line's swing kicked it through the shared tracks.
TRACK_ORDER = {
    "cascode": ["imir", "xmirror.nka", "xmirror.din", "iin", "xmirror.dout", "vddio", "iout"],
}

# clamp buses and straps: met3 bus edges from the band centre, and the met4 straps to the pins
BUS_INNER, BUS_OUTER = 0.25, 5.1
STRAP = 3.0
STRAP_GAP = 1.0
VIA1_PITCH = 0.32
VIA2_PITCH = 0.4
VIA3_PITCH = 0.4


def bounds(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0, y0, x1, y1)


def measure(kind, cell):
    shapes = {}
    for polygon in cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(bounds(polygon))
    (x0, y0), (x1, y1) = cell.bounding_box()
    if abs(x0 + x1) > 0.01 or abs(y0 + y1) > 0.01:
        raise SystemExit(f"{kind}: the generator's cell is not centred")
    size = {"half_w": x1, "half_h": y1}
    model = KINDS[kind][0]
    if model == MIM:
        plates = sorted(shapes[MET4], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        size["strip"], size["top"] = plates
        size["plate"] = shapes[MET3][0]
        return size
    ring = [b for b in shapes[LI] if b[2] - b[0] > 1.0 and b[3] - b[1] < 0.2]
    size["ring_y"] = snap(max(b[3] for b in ring) - 0.085)
    size["ring_x"] = snap(max(b[2] for b in shapes[LI]) - 0.085)
    metal = shapes[MET1]
    if model.startswith("sky130_fd_pr__res"):
        size["ends"] = sorted(metal, key=lambda b: b[1])
        return size
    if PSDM in shapes:
        size["psdm"] = (max(b[2] for b in shapes[PSDM]), max(b[3] for b in shapes[PSDM]))
    size["strips"] = sorted((b for b in metal if b[3] - b[1] > b[2] - b[0]), key=lambda b: b[0])
    pads = [b for b in metal if b[2] - b[0] >= b[3] - b[1]]
    size["top_pads"] = sorted((b for b in pads if b[1] > 0), key=lambda b: b[0])
    top = size["top_pads"][0]
    size["pad_y"] = (top[1] + top[3]) / 2
    size["pad_h"] = top[3] - top[1]
    size["pad_w"] = top[2] - top[0]
    return size


def device_cells(folder):
    specs = {}
    for kind, (model, params) in KINDS.items():
        specs[kind] = (model, dict(params))
    cells = draw_devices(folder, specs, "kolstep_output_")
    return {kind: (cell, measure(kind, cell)) for kind, cell in cells.items()}


# placement

class Device:
    def __init__(self, path, kind, band, position, flip, size):
        self.path, self.kind, self.band = path, kind, band
        self.position, self.flip, self.size = position, flip, size
        self.rotated = kind in ROTATED
        self.x = self.y = 0.0
        self.nets = []

    @property
    def dummy(self):
        return self.path == "dummy"

    @property
    def half_w(self):
        return self.size["half_h"] if self.rotated else self.size["half_w"]

    @property
    def half_h(self):
        return self.size["half_w"] if self.rotated else self.size["half_h"]

    @property
    def pitch(self):
        return 2 * (self.size["ring_y"] if self.rotated else self.size["ring_x"])

    def point(self, x, y):
        if self.rotated:
            x, y = -y, x
        return snap(self.x + x), snap(self.y + y)

    def rect(self, cell, layer, x0, y0, x1, y1):
        ax, ay = self.point(x0, y0)
        bx, by = self.point(x1, y1)
        rect(cell, layer, ax, ay, bx, by)


def check_size(device, entry):
    model, params = KINDS[device.kind]
    drawn = entry["params"]
    if entry["model"] != model:
        raise SystemExit(f"{device.path} is {entry['model']}, drawn as {device.kind}")
    if model == MIM:
        wanted = {"w": params["w"], "l": params["l"]}
    elif model.startswith("sky130_fd_pr__res"):
        wanted = {"l": params["l"]}
    else:
        wanted = {"w": params["w"] * params["nf"], "l": params["l"], "nf": params["nf"]}
        drawn = dict(drawn, nf=drawn.get("nf", 1))
    for key, value in wanted.items():
        if abs(float(drawn.get(key, -1)) - value) > 1e-6:
            raise SystemExit(f"{device.path}: {key}={drawn.get(key)} in the schematic, "
                             f"{value} drawn as {device.kind}")


def compare(devices, schematic):
    """Every schematic device is placed once, at its own size."""
    seen = set()
    for device in devices:
        if device.dummy:
            continue
        if device.path in seen:
            raise SystemExit(f"{device.path} is placed twice")
        seen.add(device.path)
        check_size(device, schematic[device.path])
    missing = sorted(set(schematic) - seen)
    if missing:
        raise SystemExit("not placed: " + " ".join(missing))


def place(cells, schematic):
    devices = []
    for path, kind, band, position, flip in PLACEMENT:
        device = Device(path, kind, band, position, flip, cells[kind][1])
        if not device.dummy:
            entry = schematic.get(path)
            if entry is None:
                raise SystemExit(f"{path} is not in the schematic")
            device.nets = entry["nets"]
        devices.append(device)

    # x within each band
    for name, _, _, left in BANDS:
        members = [d for d in devices if d.band == name]
        edge = left
        for device in members:
            if left is None:
                scale = device.pitch if device.kind in ARRAYS else 1.0
                device.x = snap(device.position * scale)
            else:
                device.x = snap(edge + device.position + device.half_w)
                edge = device.x + device.half_w

    # y of each band
    bands = {}
    below = None
    for name, space, tracks, _ in BANDS:
        members = [d for d in devices if d.band == name]
        half = max(d.half_h for d in members)
        ring = max(d.size.get("ring_y", 0) for d in members)
        if below is None:
            centre = EDGE + half
        elif space is None:
            centre = below["centre"] + below["ring"] + ring
        else:
            centre = below["centre"] + below["half"] + space + half
        bands[name] = {"name": name, "centre": snap(centre), "half": half, "ring": ring,
                       "abut": space is None and below is not None, "tracks": tracks}
        below = bands[name]
    for device in devices:
        device.y = bands[device.band]["centre"]

    # no two devices overlap unless they share a ring
    boxes = sorted(devices, key=lambda d: (d.band, d.x))
    for left, right in zip(boxes, boxes[1:]):
        if left.band != right.band:
            continue
        shared = left.kind == right.kind and left.kind in ARRAYS
        if shared and abs(right.x - left.x - left.pitch) < 1e-6:
            continue
        if right.x - right.half_w < left.x + left.half_w - 1e-6:
            raise SystemExit(f"{left.path} and {right.path} overlap")
    return devices, bands


# pins and local metal

class Pin:
    def __init__(self, net, x, y, band):
        self.net, self.x, self.y, self.band = net, snap(x), snap(y), band


def pin(top, net, x, y, band, pad_x=0.32, pad_y=0.32):
    made = Pin(net, x, y, band)
    via1(top, made.x, made.y, pad_x, pad_y)
    return made


def terminals(device):
    """Nets of a transistor's left strip, right strip, gate and body."""
    drain, gate, source, body = device.nets
    if device.flip:
        return drain, source, gate, body
    return source, drain, gate, body


def tie_dummy(top, device):
    size = device.size
    ring = size["ring_x"]
    reach = size["pad_y"] + size["pad_h"] / 2
    device.rect(top, MET1, -ring - 0.12, -reach, ring + 0.12, reach)
    strip = size["strips"][0]
    for side in (-1, 1):
        for step in (-1, 0, 1):
            x, y = device.point(side * ring, step * strip[3] * 0.6)
            box(top, MCON, x, y, 0.17, 0.17)
    x, y = device.point(0, 0)
    return pin(top, "vss" if KINDS[device.kind][0] == NFET else "vddio", x, y, device.band)


def array_pins(top, members):
    pins = []
    active = [d for d in members if not d.dummy]
    for device in members:
        if device.dummy:
            pins.append(tie_dummy(top, device))
            continue
        left, right, _, _ = terminals(device)
        strips = device.size["strips"]
        for net, strip, offset in ((left, strips[0], -0.5), (right, strips[-1], 0.5)):
            x = (strip[0] + strip[2]) / 2
            # the sinks' strips run along x once turned, so their two pins are set apart
            y = offset if device.rotated else 0.0
            pins.append(pin(top, net, *device.point(x, y), device.band))

    # one gate net for the whole row
    nets = {d.nets[1] for d in active}
    if len(nets) != 1:
        raise SystemExit(f"band {members[0].band}: gates on {sorted(nets)}")
    net = nets.pop()
    inner = members[members.index(active[0]):members.index(active[-1]) + 1]
    if any(d.dummy for d in inner):
        raise SystemExit(f"band {members[0].band}: a dummy breaks the gate strap")
    size = active[0].size
    if active[0].rotated:
        # bridges between neighbouring gate pads, which lie across the row once turned
        reach = size["pad_y"] - size["pad_h"] / 2
        for left, right in zip(active, active[1:]):
            ax, _ = left.point(0, -reach)
            bx, _ = right.point(0, reach)
            rect(top, MET1, ax, left.y - 0.16, bx, left.y + 0.16)
        centre = min(active[:-1], key=lambda d: abs(d.x))
        pins.append(pin(top, net, centre.x + centre.pitch / 2, centre.y, centre.band))
        return pins
    y = active[0].y + size["pad_y"]
    half = size["pad_w"] / 2
    rect(top, MET1, active[0].x - half, y - size["pad_h"] / 2,
         active[-1].x + half, y + size["pad_h"] / 2)
    centre = min(active, key=lambda d: abs(d.x))
    pins.append(pin(top, net, centre.x, y, centre.band, 0.36, 0.26))
    return pins


def single_pins(top, device):
    """A transistor with its own ring: both strips, the gate and the ring tie."""
    size = device.size
    ring = size["ring_x"]
    left, right, gate, body = terminals(device)
    strips = size["strips"]
    pins = []
    for side, net, strip in ((-1, left, strips[0]), (1, right, strips[-1])):
        inner = strip[0] if side < 0 else strip[2]
        centre = (strip[0] + strip[2]) / 2
        # close strips leave no room for three stubs, so both sides move out onto the ring
        moved = abs(centre) < 1.0 or net == body
        if moved:
            device.rect(top, MET1, inner, -0.16, side * (ring + 0.16), 0.16)
            x = side * ring
        else:
            x = centre
        if net == body:
            box(top, MCON, device.x + side * ring, device.y, 0.17, 0.17)
        pins.append(pin(top, net, device.x + x, device.y, device.band))

    # gate on the upper pad, widened for the via; the lower pad gets the same area
    gate_x = 0.2 if size["pad_w"] < 0.4 else 0.0
    pins.append(pin(top, gate, device.x + gate_x, device.y + size["pad_y"], device.band,
                    0.36, 0.26))
    rect(top, MET1, device.x - size["pad_w"] / 2, device.y + size["pad_y"] - 0.115,
         device.x + gate_x + 0.18, device.y + size["pad_y"] + 0.115)
    box(top, MET1, device.x, device.y - size["pad_y"], max(0.36, size["pad_w"]), 0.26)

    if body not in (left, right):
        tie = pin(top, body, device.x - ring / 2, device.y - size["ring_y"], device.band)
        box(top, MCON, tie.x, tie.y, 0.17, 0.17)
        pins.append(tie)
    return pins


def resistor_pins(top, device):
    size = device.size
    low, high = size["ends"]
    ring = size["ring_x"]
    first, second, body = device.nets
    pins = []

    # the ends lie on one line, so the lower pin moves aside onto a bar
    lower = pin(top, first, device.x - 0.6, device.y + (low[1] + low[3]) / 2, device.band)
    rect(top, MET1, device.x - 0.76, lower.y - 0.16, device.x + low[2], lower.y + 0.16)
    pins.append(lower)
    pins.append(pin(top, second, device.x + 0.1, device.y + (high[1] + high[3]) / 2, device.band))
    tie = pin(top, body, device.x + ring, device.y, device.band)
    box(top, MCON, tie.x, tie.y, 0.17, 0.17)
    pins.append(tie)
    return pins


def local_metal(top, devices, bands):
    pins = []
    for name in bands:
        members = sorted((d for d in devices if d.band == name), key=lambda d: d.x)
        arrays = [d for d in members if d.kind in ARRAYS]
        if arrays:
            pins += array_pins(top, arrays)
        for device in members:
            if device.kind in ARRAYS or device.kind in ("clamp", "kick") or device.dummy:
                continue
            model = KINDS[device.kind][0]
            if model == MIM:
                continue
            if model.startswith("sky130_fd_pr__res"):
                pins += resistor_pins(top, device)
            else:
                pins += single_pins(top, device)
    return pins


# clamp: met2 on every stripe, met3 buses for iout and vss, wide met4 straps to the pins

def stack(top, x, y, met3=0.5):
    """met1 to met4 at one point."""
    x, y = snap(x), snap(y)
    via1(top, x, y)
    via2(top, x, y)
    box(top, MET3, x, y, met3, met3)
    via3(top, x, y)


def via_columns(top, layer, size, x0, y0, x1, y1, pitch):
    """Cuts of one size on a pitch, centred in a box."""
    columns = int((x1 - x0 - size) / pitch) + 1
    rows = int((y1 - y0 - size) / pitch) + 1
    if columns < 1 or rows < 1:
        raise SystemExit(f"no room for a cut in {x0:.2f} {y0:.2f} {x1:.2f} {y1:.2f}")
    left = snap((x0 + x1) / 2 - (columns - 1) * pitch / 2)
    bottom = snap((y0 + y1) / 2 - (rows - 1) * pitch / 2)
    for column in range(columns):
        for row in range(rows):
            box(top, layer, left + column * pitch, bottom + row * pitch, size, size)
    return columns * rows


def clamp_metal(top, devices, bands):
    band = bands["clamp"]
    centre = band["centre"]
    clamps = sorted((d for d in devices if d.kind == "clamp"), key=lambda d: d.x)
    kicks = [d for d in devices if d.kind == "kick"]
    iout_bus = (centre - BUS_OUTER, centre - BUS_INNER)
    vss_bus = (centre + BUS_INNER, centre + BUS_OUTER)
    anchors = []
    stripes = {"iout": [], "vss": []}

    for device in clamps + kicks:
        size = device.size
        for index, strip in enumerate(size["strips"]):
            x = device.x + (strip[0] + strip[2]) / 2
            half = strip[3]
            net = "iout" if device.kind == "kick" or index % 2 else "vss"
            rect(top, MET1, x - 0.145, centre - half, x + 0.145, centre + half)
            # met2 and via1 only over the half of the stripe under its own bus, so that no
            # met2 of iout runs beside met2 of vss; the far half carries its current on met1
            reach = half - 0.04
            if net == "iout":
                span = (centre - reach, centre)
            else:
                span = (centre, centre + reach)
            via_columns(top, VIA1, 0.15, x - 0.075, span[0] + 0.085, x + 0.075, span[1] - 0.085,
                        VIA1_PITCH)
            rect(top, MET2, x - 0.16, span[0], x + 0.16, span[1])
            low, high = iout_bus if net == "iout" else vss_bus
            low = max(low + 0.065, centre - reach + 0.085)
            high = min(high - 0.065, centre + reach - 0.085)
            via_columns(top, VIA2, 0.2, x - 0.1, low, x + 0.1, high, VIA2_PITCH)
            if device.kind == "clamp":
                stripes[net].append(x)

    # psdm across the joints of the abutted clamp rings
    for left, right in zip(clamps, clamps[1:]):
        x, y = left.size["psdm"]
        rect(top, PSDM, left.x + x, centre - y, right.x - x, centre + y)

    # gate straps over the upper pads, each going up just outside its outer ring
    for group, outward in ((clamps, -1), (kicks, 1)):
        size = group[0].size
        pads = size["top_pads"]
        y = centre + size["pad_y"]
        left = group[0].x + pads[0][0]
        right = group[-1].x + pads[-1][2]
        if outward < 0:
            x = group[0].x - group[0].half_w - 0.7
        else:
            x = group[-1].x + group[-1].half_w + 0.7
        rect(top, MET1, min(x, left), y - size["pad_h"] / 2, max(x, right), y + size["pad_h"] / 2)
        stack(top, x, y)
        anchors.append((group[0].nets[1], snap(x), snap(y)))

    left = min(stripes["iout"] + stripes["vss"]) - 0.3
    right = max(stripes["iout"] + stripes["vss"]) + 0.3
    kick_right = max(d.x + d.size["strips"][-1][2] for d in kicks) + 0.3
    rect(top, MET3, left, iout_bus[0], kick_right, iout_bus[1])
    rect(top, MET3, left, vss_bus[0], right, vss_bus[1])

    # iout strap left of the middle, vss strap right of it, both within the buses
    middle = (left + right) / 2
    width = min(STRAP, (right - left) / 2 - STRAP_GAP)
    straps = {"iout": (snap(middle - STRAP_GAP / 2 - width / 2), width, iout_bus),
              "vss": (snap(middle + STRAP_GAP / 2 + width / 2), width, vss_bus)}
    for x, width, (low, high) in straps.values():
        via_columns(top, VIA3, 0.2, x - width / 2 + 0.065, low + 0.06,
                    x + width / 2 - 0.065, high - 0.06, VIA3_PITCH)

    # The iout strap stops at its bus, and a narrow riser over the kick dummy, clear of the
    # vss bus, takes the mirror's current up to the cascodes. A wide strap over the logic
    # band loaded the bit line with wiring to vss and to the driver's nets.
    riser = snap((right + kick_right) / 2)
    via_columns(top, VIA3, 0.2, riser - 0.1, iout_bus[0] + 0.06, riser + 0.1,
                iout_bus[1] - 0.06, VIA3_PITCH)
    anchors.append(("iout", riser, snap(iout_bus[0] + TRUNK / 2)))
    tops = {"iout": snap(iout_bus[1]), "vss": None}
    return anchors, {net: (x, width, tops[net]) for net, (x, width, _) in straps.items()}


def capacitor_anchors(devices):
    """Each plate goes up on met4 from its upper edge; the rest of met4 over a capacitor is kept out."""
    anchors, keepouts = [], []
    for device in devices:
        if KINDS[device.kind][0] != MIM:
            continue
        top_net, bottom_net = device.nets
        for net, plate in ((top_net, device.size["top"]), (bottom_net, device.size["strip"])):
            x0, y0, x1, y1 = plate
            anchors.append((net, snap(device.x + (x0 + x1) / 2), snap(device.y + y1 - 0.2)))
            keepouts.append((net, device.x + x0, device.y + y0, device.x + x1, device.y + y1))
    return anchors, keepouts


# straight wiring: met2 stubs, met3 tracks over each band, met4 trunks between bands

class Trunk:
    def __init__(self, net, x, low, high, width=TRUNK, role="main"):
        self.net, self.x, self.low, self.high = net, x, low, high
        self.width, self.role = width, role
        self.reach = []

    def clashes(self, x, low, high, width):
        if high < self.low - TRUNK_SPACE or low > self.high + TRUNK_SPACE:
            return False
        return abs(x - self.x) < (width + self.width) / 2 + TRUNK_SPACE - 1e-6


def band_range(band):
    return band["centre"] - band["half"], band["centre"] + band["half"]


def track_list(bands):
    names = list(bands)
    tracks = {}
    for index, name in enumerate(names):
        band = bands[name]
        if not band["tracks"]:
            continue
        low = band["centre"] - (band["ring"] if band["abut"] else band["half"])
        above = bands[names[index + 1]] if index + 1 < len(names) else None
        if above is not None and above["abut"]:
            high = band["centre"] + band["ring"]
        else:
            high = band["centre"] + band["half"]
        count = int((high - low - 2 * BAND_MARGIN) / TRACK_PITCH) + 1
        tracks[name] = [snap(low + BAND_MARGIN + k * TRACK_PITCH) for k in range(count)]
    return tracks


def route(top, pins, bands, anchors, keepouts, straps, edges):
    order = [name for name in bands if bands[name]["tracks"]]
    for name in order:
        xs = sorted(p.x for p in pins if p.band == name)
        for a, b in zip(xs, xs[1:]):
            if b - a < PIN_SPACE:
                raise SystemExit(f"band {name}: pins at {a} and {b} are too close for their stubs")

    nets = {}
    for pin in pins:
        nets.setdefault(pin.net, []).append(pin)
    trunks = []

    def free(x, low, high, width, net):
        if any(t.clashes(x, low, high, width) for t in trunks):
            return False
        for other, x0, y0, x1, y1 in keepouts:
            if other == net and x0 <= x - width / 2 and x + width / 2 <= x1:
                continue
            if (x + width / 2 + 0.3 > x0 and x - width / 2 - 0.3 < x1
                    and high + 0.3 > y0 and low - 0.3 < y1):
                return False
        return True

    # the clamp's straps run from the bottom edge to their bus or to the highest band of their net
    for net, (x, width, high) in straps.items():
        if high is None:
            high = max(band_range(bands[p.band])[1] for p in nets[net])
            trunks.append(Trunk(net, x, edges["bottom"], high, width, "strap"))
        else:
            trunks.append(Trunk(net, x, edges["bottom"], high, width, "bus"))

    # anchors rise to the first band above them with pins of their net
    for net, x, y in anchors:
        above = [bands[p.band] for p in nets.get(net, []) if bands[p.band]["centre"] > y]
        if not above:
            raise SystemExit(f"{net} at {x}, {y} has no pins above it")
        join = min(above, key=lambda b: b["centre"])
        high = band_range(join)[1]
        if not free(x, y, high, TRUNK, net):
            raise SystemExit(f"the way up from {net} at {x}, {y} is blocked")
        trunks.append(Trunk(net, x, y, high, role="anchor"))

    # one trunk for each net that spans bands or leaves at an edge
    for net in sorted(nets, key=lambda n: (-len({p.band for p in nets[n]}), n)):
        if net in straps:
            continue
        used = {p.band for p in nets[net]}
        if len(used) < 2 and net not in PORTS:
            continue
        low = min(band_range(bands[b])[0] for b in used)
        high = max(band_range(bands[b])[1] for b in used)
        if net in PORTS:
            if net in TOP_PORTS:
                high = edges["top"]
            else:
                low = edges["bottom"]
        width = WIDE.get(net, TRUNK)
        centre = statistics.median(p.x for p in nets[net])
        for step in range(800):
            x = snap(centre + (step + 1) // 2 * 0.4 * (1 if step % 2 else -1))
            if x - width / 2 > edges["left"] and x + width / 2 < edges["right"] \
                    and free(x, low, high, width, net):
                break
        else:
            raise SystemExit(f"no room for the trunk of {net}")
        trunks.append(Trunk(net, x, low, high, width))

    # segments: in each band, a net's pins and the trunks of its net that reach the band
    tracks = track_list(bands)
    segments = {name: [] for name in order}
    for net, members in nets.items():
        for name in order:
            here = [p for p in members if p.band == name]
            if not here:
                continue
            low, high = band_range(bands[name])
            reaching = [t for t in trunks if t.net == net and t.low <= high and t.high >= low]
            xs = [p.x for p in here] + [t.x for t in reaching]
            if len(xs) < 2:
                continue
            left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
            for trunk in reaching:
                left = min(left, trunk.x - trunk.width / 2)
                right = max(right, trunk.x + trunk.width / 2)
            if right - left < TRACK_MIN:
                left, right = (left + right - TRACK_MIN) / 2, (left + right + TRACK_MIN) / 2
            segments[name].append({"left": left, "right": right, "net": net,
                                   "pins": here, "trunks": reaching})

    # fixed order where given, else left edge first
    for name in order:
        if name in TRACK_ORDER:
            listed = TRACK_ORDER[name]
            for segment in segments[name]:
                if segment["net"] not in listed:
                    raise SystemExit(f"band {name}: {segment['net']} has no track in the order")
                segment["y"] = tracks[name][listed.index(segment["net"])]
            print(f"band {name}: {len(listed)} of {len(tracks[name])} tracks, in a fixed order")
            continue
        pack_tracks(segments[name], tracks[name], TRACK_SPACE, f"band {name}")

    for name in order:
        for segment in segments[name]:
            y = segment["y"]
            rect(top, MET3, segment["left"], y - TRACK / 2, segment["right"], y + TRACK / 2)
            for pin in segment["pins"]:
                rect(top, MET2, pin.x - STUB / 2, min(pin.y, y), pin.x + STUB / 2, max(pin.y, y))
                via2(top, pin.x, y)
            for trunk in segment["trunks"]:
                cuts = max(1, int((trunk.width - 0.13 - 0.2) / VIA3_PITCH) + 1)
                for k in range(cuts):
                    via3(top, trunk.x + (k - (cuts - 1) / 2) * VIA3_PITCH, y)
                trunk.reach.append(y)

    for trunk in trunks:
        if trunk.role == "bus":
            trunk.drawn = (trunk.low, trunk.high)
            rect(top, MET4, trunk.x - trunk.width / 2, trunk.low, trunk.x + trunk.width / 2,
                 trunk.high)
            continue
        if not trunk.reach:
            raise SystemExit(f"a trunk of {trunk.net} reaches no track")
        low, high = min(trunk.reach), max(trunk.reach)
        if trunk.role != "main":
            low = trunk.low
        if trunk.net in PORTS and trunk.low <= edges["bottom"]:
            low = edges["bottom"]
        if trunk.net in PORTS and trunk.high >= edges["top"]:
            high = edges["top"]
        trunk.drawn = (low, high)
        rect(top, MET4, trunk.x - trunk.width / 2,
             low if low <= edges["bottom"] else low - TRUNK / 2,
             trunk.x + trunk.width / 2,
             high if high >= edges["top"] else high + TRUNK / 2)
    return trunks


def label(top, trunks, edges):
    for net in PORTS:
        ends = [t for t in trunks if t.net == net and t.drawn[1 if net in TOP_PORTS else 0]
                in (edges["top"], edges["bottom"])]
        if not ends:
            raise SystemExit(f"port {net} reaches no edge")
        trunk = ends[0]
        y = edges["top"] - 0.5 if net in TOP_PORTS else edges["bottom"] + 0.5
        box(top, (MET4[0], PIN), trunk.x, y, trunk.width, 1.0)
        top.add(gdstk.Label(net, (trunk.x, y), layer=MET4[0], texttype=LABEL))
    for net in PROBES:
        trunk = next(t for t in trunks if t.net == net)
        low, high = trunk.drawn
        top.add(gdstk.Label(net, (trunk.x, snap((low + high) / 2)), layer=MET4[0],
                            texttype=LABEL))


def build(out):
    subckts = read_subckts(ROOT / "spice/kolstep_output.spice", {})
    if subckts["kolstep_output"]["ports"] != PORTS:
        raise SystemExit("the ports differ from the schematic's")
    schematic = flatten(subckts, "kolstep_output", "", {p: p for p in PORTS})

    cells = device_cells(ROOT / "build/layout/output_devices")
    devices, bands = place(cells, schematic)
    compare(devices, schematic)

    library = gdstk.Library("kolstep", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("kolstep_output")
    for cell, _ in cells.values():
        library.add(cell)
    library.add(top)
    for device in devices:
        reference = gdstk.Reference(cells[device.kind][0], (device.x, device.y),
                                    rotation=math.pi / 2 if device.rotated else 0)
        set_path(reference, device.path)
        top.add(reference)

    pins = local_metal(top, devices, bands)
    anchors, straps = clamp_metal(top, devices, bands)
    cap_anchors, keepouts = capacitor_anchors(devices)
    (x0, y0), (x1, y1) = top.bounding_box()
    edges = {"bottom": 0.0, "top": snap(y1 + EDGE), "left": snap(x0), "right": snap(x1)}
    trunks = route(top, pins, bands, anchors + cap_anchors, keepouts, straps, edges)
    label(top, trunks, edges)

    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    return [d.path for d in devices if not d.dummy]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/gds/kolstep_output.gds"))
    out = pathlib.Path(parser.parse_args().out)
    placed = build(out)

    output = read_back(out, "kolstep_output", placed)
    mx, my = first_moment(centres(output), INPUT, dict.fromkeys(OUTPUTS, 1))
    print_area(output)
    print(f"first moment of the output units about the input unit: x {mx:.3f} um, y {my:.3f} um")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
