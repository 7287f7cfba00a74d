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
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = "sky130_fd_pr__res_high_po_0p35"

# device kinds: kit device and generator parameters, w per finger
KINDS = {
    "unit": (PFET, {"w": 26, "l": 5, "nf": 1}),
    "cascode": (PFET, {"w": 15, "l": 1, "nf": 1}),
    "bias": (PFET, {"w": 20, "l": 8, "nf": 1}),
    "keeper": (PFET, {"w": 0.42, "l": 8, "nf": 1}),
    "shift_p": (PFET, {"w": 0.42, "l": 0.5, "nf": 1}),
    "shift_n": (NFET, {"w": 6, "l": 0.5, "nf": 1}),
    "small_n": (NFET, {"w": 1, "l": 0.5, "nf": 1}),
    "drive_p": (PFET, {"w": 4, "l": 0.5, "nf": 1}),
    "drive_n": (NFET, {"w": 2, "l": 0.5, "nf": 1}),
    "gate_p": (PFET, {"w": 24, "l": 0.5, "nf": 1}),
    "gate_n": (NFET, {"w": 12, "l": 0.5, "nf": 1}),
    "clamp": (NFET, {"w": 11, "l": 0.5, "nf": 6}),
    "thin_p": ("sky130_fd_pr__pfet_01v8", {"w": 1, "l": 0.15, "nf": 1}),
    "thin_n": ("sky130_fd_pr__nfet_01v8", {"w": 0.5, "l": 0.15, "nf": 1}),
    "cap_pin": (MIM, {"w": 6, "l": 6}),
    "cap_filter": (MIM, {"w": 2, "l": 2}),
    "cap_inverter": (MIM, {"w": 3, "l": 3}),
    "cap_gate": (MIM, {"w": 20, "l": 20}),
    "cap_kick": (MIM, {"w": 5.8, "l": 5.8}),
    "resistor": (POLY, {"l": 20}),
    "follower": (NATIVE, {"w": 10, "l": 0.5, "nf": 4}),
    "pull_down": (NFET, {"w": 20, "l": 1, "nf": 6}),
    "pull_diode": (NFET, {"w": 5, "l": 1, "nf": 1}),
    "bias_source": (PFET, {"w": 1.25, "l": 8, "nf": 1}),
    "standing": (NFET, {"w": 0.42, "l": 20, "nf": 1}),
    "isolation": (POLY, {"l": 9}),
    "cap_loop": (MIM, {"w": 12.25, "l": 12.25}),
    # The 20 output cascodes are the fingers of one device, source, drain and so on to a
    # source, so that neighbouring fingers share each drain stripe. Their drains carry the bit
    # line, so their contacts and metal cover only the middle fifth of each stripe, and their
    # gate contacts are on the top side only, away from the bit line below. The sources take
    # the full contact columns of the same device drawn with full coverage, because a source
    # contacted over a fifth of its length would lift dout by about 16 mV at full scale.
    "cascodes": (PFET, {"w": 15, "l": 1, "nf": 20, "diffcov": 20, "viadrn": 20, "viasrc": 20,
                        "botc": 0}),
    "cascodes_contacts": (PFET, {"w": 15, "l": 1, "nf": 20, "viadrn": 20, "viasrc": 20,
                                 "botc": 0}),
}
CONTACTS = {"cascodes": "cascodes_contacts"}
LICON = (66, 44)
ROTATED = {"standing"}
ARRAYS = {"unit"}

# schematic instances drawn as the fingers of one device, in stripe order
GROUPS = {"xmirror.xcout1-20": [f"xmirror.xcout{k}" for k in range(1, 21)]}

# Bands from bottom to top: name, space below (None abuts the shared rings), tracks, left edge,
# alignment and room for tracks below and above the devices. The output cascodes sit right
# above the clamp, so the bit line runs from their drains through the clamp to the pin in a few
# um. The gate drive sits on top with its tracks below it, next to the units' top row.
BANDS = [
    ("clamp", None, False, -13.48, "top", (0.0, 0.0)),
    ("cascode", 3.0, True, -31.0, "bottom", (0.0, 4.4)),
    ("u-1", 3.0, True, 33.0, "centre", (0.0, 0.0)),
    ("u0", None, True, 33.0, "centre", (0.0, 0.0)),
    ("u+1", None, True, 33.0, "centre", (0.0, 0.0)),
    ("drive", 3.0, True, -31.0, "bottom", (4.8, 0.0)),
]

# The cascode bias diode is taller than the cascodes. It is placed against the top of its band
# and reaches below the band and up into its tracks, so that the units keep their places.
TALL = {"xmirror.xmb"}

# Placement: instance path, kind, band, position, drain on the left. An array kind's position
# is a column of its own abutment pitch from the centre line. Any other kind takes ("at", x)
# for its centre, or else the space in um from the device on its left in a band with a left
# edge, and its x in um in a band without one.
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

    # gate drive, the follower, resistor and pull-down next to the input unit's column
    ("xmirror.xmpb", "bias_source", "drive", 0.0, False),
    ("xmirror.xcc", "cap_loop", "drive", 1.0, False),
    ("xmirror.xns", "standing", "drive", 1.0, True),
    ("xmirror.xnf", "follower", "drive", 1.0, True),
    ("xmirror.xrg", "isolation", "drive", 1.0, False),
    ("xmirror.xnb", "pull_down", "drive", 1.0, False),
    ("xmirror.xnbd", "pull_diode", "drive", 0.8, False),

    # cascode bias diode and input cascode, the output cascodes on the centre line, then the
    # kick capacitor's inverter
    ("xmirror.xmb", "bias", "cascode", 0, False),
    ("xmirror.xcin", "cascode", "cascode", 0, False),
    ("xmirror.xcout1-20", "cascodes", "cascode", ("at", 0.0), False),
    ("xclamp.xbn", "drive_n", "cascode", 2.0, False),
    ("xclamp.xbp", "drive_p", "cascode", 2.0, False),

    # clamp gate drivers, input filter, thin inverter and shifter beside the units, the
    # shifter's output stage beside the shifter so that its weak pull-up sees a short net
    ("xclamp.xd2p", "gate_p", "u-1", 0, False),
    ("xclamp.xd2n", "gate_n", "u-1", 2.0, False),
    ("xclamp.xrin", "resistor", "u-1", 2.0, False),
    ("xclamp.xinn", "thin_n", "u-1", 1.5, False),
    ("xclamp.xinp", "thin_p", "u-1", 1.0, False),
    ("xclamp.xlsn1", "shift_n", "u-1", 3.0, False),
    ("xclamp.xlsn2", "shift_n", "u-1", 0.8, False),
    ("xclamp.xpun", "small_n", "u0", 0, False),
    ("xclamp.xlsr", "small_n", "u0", 0.8, False),
    ("xclamp.xd1n", "drive_n", "u0", 0.8, False),
    ("xclamp.xd1p", "drive_p", "u0", 2.0, False),
    ("xclamp.xlsp1", "shift_p", "u0", 0, False),
    ("xclamp.xlsp2", "shift_p", "u0", 0, False),
    ("xclamp.xpup1", "keeper", "u+1", 0, False),
    ("xclamp.xpup2", "keeper", "u+1", 0, False),

    # clamp on the centre line, its kick capacitor beside it, then the other capacitors
    ("xclamp.xc1", "clamp", "clamp", 0, False),
    ("xclamp.xc2", "clamp", "clamp", 0, False),
    ("xclamp.xc3", "clamp", "clamp", 0, False),
    ("xclamp.xc4", "clamp", "clamp", 0, False),
    ("xclamp.xck", "cap_kick", "clamp", 2.0, False),
    ("xclamp.xcg", "cap_gate", "clamp", 3.4, False),
    ("xclamp.xcpin", "cap_pin", "clamp", 2.0, False),
    ("xclamp.xcinb", "cap_inverter", "clamp", 2.0, False),
    ("xclamp.xcinf", "cap_filter", "clamp", 2.0, False),
]

# The input unit's gate leaves its pad straight up on met4 to the follower, and the loop
# capacitor's top plate lies under the iin trunk, so that neither gin nor iin takes a track
# through the units.
RISERS = {"xmirror.gin"}
THROUGH = {"iin"}

# Trunk searches start here. iin lies over the input cascode's drain and imir over the bias
# source's gate, and dout and vddio keep a few um from gin on either side.
TRUNK_AT = {"iin": -17.1, "imir": -25.7, "xmirror.gin": 1.5, "xmirror.gate": 6.9,
            "xmirror.dout": -3.3, "vddio": 4.5}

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

# clamp buses and straps: met3 bus edges from the clamp's centre, the met4 straps to the pins,
# and the vss bus's reach past the clamp, where the rest of the cell's vss lands on it
BUS_INNER, BUS_OUTER = 0.75, 5.1
STRAP = 3.0
STRAP_MIN = 0.8
STRAP_GAP = 1.0
VSS_REACH = 2.6
VIA1_PITCH = 0.32
VIA2_PITCH = 0.4
VIA3_PITCH = 0.4

# bit line from the cascodes' drains: met2 stubs, a met3 collector below the cascodes, and a
# met4 riser down to the clamp's iout bus
COLLECTOR = 0.5
COLLECTOR_GAP = 0.45
RISER = 0.8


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
    size["bottom_pads"] = sorted((b for b in pads if b[3] < 0), key=lambda b: b[0])
    top = (size["top_pads"] or size["bottom_pads"])[0]
    size["pad_y"] = abs(top[1] + top[3]) / 2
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


def members_of(path):
    return GROUPS.get(path, [path])


def check_size(path, kind, entry, finger=False):
    model, params = KINDS[kind]
    drawn = entry["params"]
    if entry["model"] != model:
        raise SystemExit(f"{path} is {entry['model']}, drawn as {kind}")
    if model == MIM:
        wanted = {"w": params["w"], "l": params["l"]}
    elif model.startswith("sky130_fd_pr__res"):
        wanted = {"l": params["l"]}
    elif finger:
        wanted = {"w": params["w"], "l": params["l"], "nf": 1}
        drawn = dict(drawn, nf=drawn.get("nf", 1))
    else:
        wanted = {"w": params["w"] * params["nf"], "l": params["l"], "nf": params["nf"]}
        drawn = dict(drawn, nf=drawn.get("nf", 1))
    for key, value in wanted.items():
        if abs(float(drawn.get(key, -1)) - value) > 1e-6:
            raise SystemExit(f"{path}: {key}={drawn.get(key)} in the schematic, "
                             f"{value} drawn as {kind}")


def compare(devices, schematic):
    """Every schematic device is placed once, at its own size, and every finger group in full."""
    seen = set()
    for device in devices:
        if device.dummy:
            continue
        members = members_of(device.path)
        grouped = device.path in GROUPS
        if grouped and len(members) != KINDS[device.kind][1]["nf"]:
            raise SystemExit(f"{device.path}: {len(members)} instances on "
                             f"{KINDS[device.kind][1]['nf']} fingers")
        for path in members:
            if path in seen:
                raise SystemExit(f"{path} is placed twice")
            seen.add(path)
            check_size(path, device.kind, schematic[path], grouped)
    missing = sorted(set(schematic) - seen)
    if missing:
        raise SystemExit("not placed: " + " ".join(missing))


def group_nets(path, schematic):
    """Nets of a finger group, which must be those of every member."""
    nets = {tuple(schematic[p]["nets"]) for p in members_of(path) if p in schematic}
    if len(nets) != 1:
        raise SystemExit(f"{path}: the fingers are not in parallel")
    return list(nets.pop())


def place(cells, schematic):
    devices = []
    for path, kind, band, position, flip in PLACEMENT:
        device = Device(path, kind, band, position, flip, cells[kind][1])
        if not device.dummy:
            if not all(p in schematic for p in members_of(path)):
                raise SystemExit(f"{path} is not in the schematic")
            device.nets = group_nets(path, schematic)
        devices.append(device)

    # x within each band
    for name, _, _, left, _, _ in BANDS:
        members = [d for d in devices if d.band == name]
        edge = left
        for device in members:
            if device.kind in ARRAYS:
                device.x = snap(device.position * device.pitch)
            elif isinstance(device.position, tuple):
                device.x = snap(device.position[1])
                edge = device.x + device.half_w
            elif left is None:
                device.x = snap(device.position)
            else:
                device.x = snap(edge + device.position + device.half_w)
                edge = device.x + device.half_w

    # y of each band, and of each device by the band's alignment between the band's tracks
    bands = {}
    below = None
    for name, space, tracks, _, align, (room_below, room_above) in BANDS:
        members = [d for d in devices if d.band == name]
        sized = [d for d in members if d.path not in TALL]
        half = max(d.half_h for d in sized) + (room_below + room_above) / 2
        ring = max(d.size.get("ring_y", 0) for d in members)
        if below is None:
            centre = EDGE + half
        elif space is None:
            centre = below["centre"] + below["ring"] + ring
        else:
            centre = below["centre"] + below["half"] + space + half
        bands[name] = {"name": name, "centre": snap(centre), "half": half, "ring": ring,
                       "abut": space is None and below is not None, "tracks": tracks,
                       "floor": None, "ceiling": None}
        below = bands[name]
        low, high = centre - half + room_below, centre + half - room_above
        for device in members:
            if device.path in TALL:
                device.y = snap(centre + half - device.half_h)
            elif align == "top":
                device.y = snap(high - device.half_h)
            elif align == "bottom":
                device.y = snap(low + device.half_h)
            else:
                device.y = bands[name]["centre"]
        if room_above:
            # tracks only above the devices, clear of the cascodes' drain stubs
            bands[name]["floor"] = max(d.y + d.half_h for d in sized) + 0.3
        if room_below:
            # tracks only below the devices, 0.45 um from the capacitor's wide met3
            bands[name]["ceiling"] = min(d.y - d.half_h for d in sized) - 0.45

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
    """Strip pins of a row of units, and a gate strap for each run of units on one gate net.
    A run on a riser net leaves on met4 straight from its pad and returns an anchor."""
    pins, anchors = [], []
    for device in members:
        if device.dummy:
            pins.append(tie_dummy(top, device))
            continue
        left, right, _, _ = terminals(device)
        strips = device.size["strips"]
        for net, strip in ((left, strips[0]), (right, strips[-1])):
            pins.append(pin(top, net, device.x + (strip[0] + strip[2]) / 2, device.y,
                            device.band))

    runs = []
    for previous, device in zip([None] + members, members):
        if device.dummy:
            continue
        if previous is not None and not previous.dummy and previous.nets[1] == device.nets[1]:
            runs[-1].append(device)
        else:
            runs.append([device])
    size = members[0].size
    half = size["pad_w"] / 2
    for run in runs:
        net = run[0].nets[1]
        y = run[0].y + size["pad_y"]
        rect(top, MET1, run[0].x - half, y - size["pad_h"] / 2,
             run[-1].x + half, y + size["pad_h"] / 2)
        aim = TRUNK_AT.get(net, 0.0)
        nearest = min(run, key=lambda d: abs(d.x - aim))
        if net in RISERS:
            span = (nearest.x - half + 0.3, nearest.x + half - 0.3)
            anchors.append(Anchor(net, min(max(aim, span[0]), span[1]), y, span=span))
        else:
            pins.append(pin(top, net, nearest.x, y, nearest.band, 0.36, 0.26))
    return pins, anchors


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


def lower_pins(top, device):
    """A transistor over its band's tracks: a pin near the lower end of every stripe, stripes
    alternating between the left and right nets, the gate on the lower pads and the ring tie at
    the lower left corner."""
    size = device.size
    left, right, gate, body = terminals(device)
    strips = size["strips"]
    pins = []
    for index, strip in enumerate(strips):
        y = min((strip[1] + strip[3]) / 2, strip[1] + 0.3)
        pins.append(pin(top, right if index % 2 else left,
                        device.x + (strip[0] + strip[2]) / 2, device.y + y, device.band))

    # Fingers 0.79 um apart leave no room for the gate's stub between two stripes, so the gate
    # bar runs on over the ring past the last stripe and takes its pin there.
    pads = size["bottom_pads"]
    y = device.y - size["pad_y"]
    if len(strips) > 2:
        gate_x = device.x + (strips[-1][0] + strips[-1][2]) / 2 + 0.6
        rect(top, MET1, device.x + pads[0][0], y - size["pad_h"] / 2, gate_x + 0.18,
             y + size["pad_h"] / 2)
    else:
        gate_x = device.x
    pins.append(pin(top, gate, gate_x, y, device.band, 0.36, 0.26))

    tie = pin(top, body, device.x - size["ring_x"], device.y - size["ring_y"], device.band)
    box(top, MCON, tie.x, tie.y, 0.17, 0.17)
    pins.append(tie)
    return pins


def turned_pins(top, device):
    """A long device turned upright: its left stripe at the bottom, the right stripe on the body
    tied to the ring at the top, the gate taken at the lower end of its upper pad (on the left
    once turned) and the ring tie at the lower corner."""
    size = device.size
    ring = size["ring_x"]
    left, right, gate, body = terminals(device)
    if right != body:
        raise SystemExit(f"{device.path}: the upper stripe is not on the body")
    lower, upper = size["strips"][0], size["strips"][-1]
    pins = [pin(top, left, *device.point((lower[0] + lower[2]) / 2, 0), device.band)]

    device.rect(top, MET1, upper[0], -0.16, ring + 0.16, 0.16)
    box(top, MCON, *device.point(ring, 0), 0.17, 0.17)

    pad = size["top_pads"][0]
    pins.append(pin(top, gate, *device.point(pad[0] + 0.2, size["pad_y"]), device.band,
                    0.26, 0.36))

    tie = pin(top, body, *device.point(-ring, -size["ring_y"]), device.band)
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


def source_contacts(top, device, cells):
    """Licon and li of every source stripe, from the same device drawn with full coverage."""
    reference, size = cells[CONTACTS[device.kind]]
    if abs(size["half_w"] - device.size["half_w"]) > 1e-6 or \
            abs(size["half_h"] - device.size["half_h"]) > 1e-6:
        raise SystemExit(f"{device.kind}: the full-coverage drawing has another outline")
    sources = [s for index, s in enumerate(device.size["strips"]) if index % 2 == 0]
    copied = 0
    for polygon in reference.polygons:
        layer = (polygon.layer, polygon.datatype)
        if layer not in (LICON, LI):
            continue
        x0, y0, x1, y1 = bounds(polygon)
        if layer == LI and y1 - y0 < 4 * (x1 - x0):
            continue
        centre = (x0 + x1) / 2
        if not any(abs(centre - (s[0] + s[2]) / 2) < 0.1 for s in sources):
            continue
        rect(top, layer, device.x + x0, device.y + y0, device.x + x1, device.y + y1)
        copied += 1
    if copied < 2 * len(sources):
        raise SystemExit(f"{device.path}: {copied} source contact shapes copied")


def finger_pins(top, device, cells):
    """The output cascodes: sources, gate and ring go to the tracks above, drains down to the
    bit line. Even stripes are sources and odd ones drains."""
    size = device.size
    drain, gate, source, body = device.nets
    strips = size["strips"]
    if len(strips) != KINDS[device.kind][1]["nf"] + 1:
        raise SystemExit(f"{device.path}: {len(strips)} stripes drawn")
    pins, drains = [], []
    source_contacts(top, device, cells)
    for index, strip in enumerate(strips):
        x = device.x + (strip[0] + strip[2]) / 2
        y = device.y + (strip[1] + strip[3]) / 2
        if index % 2:
            via1(top, snap(x), snap(y))
            drains.append((snap(x), snap(y)))
        else:
            pins.append(pin(top, source, x, y, device.band))
    if drain != "iout":
        raise SystemExit(f"{device.path}: drains on {drain}, not on the bit line")

    # gate bar over the upper pads, its pin midway between two stripes
    pads = size["top_pads"]
    y = device.y + size["pad_y"]
    rect(top, MET1, device.x + pads[0][0], y - size["pad_h"] / 2,
         device.x + pads[-1][2], y + size["pad_h"] / 2)
    middle = len(strips) // 2
    gate_x = device.x + (strips[middle][2] + strips[middle + 1][0]) / 2
    pins.append(pin(top, gate, gate_x, y, device.band, 0.36, 0.26))

    # ring tie on the upper side, on the other side of the middle stripe
    tie_x = device.x + (strips[middle - 1][2] + strips[middle][0]) / 2
    tie = pin(top, body, tie_x, device.y + size["ring_y"], device.band)
    box(top, MCON, tie.x, tie.y, 0.17, 0.17)
    pins.append(tie)
    return pins, drains


def local_metal(top, devices, bands, cells):
    pins, drains, anchors = [], [], []
    for name in bands:
        members = sorted((d for d in devices if d.band == name), key=lambda d: d.x)
        arrays = [d for d in members if d.kind in ARRAYS]
        if arrays:
            found, risers = array_pins(top, arrays)
            pins += found
            anchors += risers
        for device in members:
            if device.kind in ARRAYS or device.kind == "clamp" or device.dummy:
                continue
            model = KINDS[device.kind][0]
            if model == MIM:
                continue
            if device.path in GROUPS:
                found, ends = finger_pins(top, device, cells)
                pins += found
                drains += ends
            elif model == POLY:
                pins += resistor_pins(top, device)
            elif device.rotated:
                pins += turned_pins(top, device)
            elif bands[name]["ceiling"] is not None:
                pins += lower_pins(top, device)
            else:
                pins += single_pins(top, device)
    return pins, drains, anchors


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


def clamp_metal(top, devices, drains):
    """The clamp's stripes and buses, the straps to the pins, and the bit line from the
    cascodes' drains and the kick capacitor."""
    clamps = sorted((d for d in devices if d.kind == "clamp"), key=lambda d: d.x)
    kick = next(d for d in devices if d.kind == "cap_kick")
    centre = clamps[0].y
    vss_bus = (centre - BUS_OUTER, centre - BUS_INNER)
    iout_bus = (centre + BUS_INNER, centre + BUS_OUTER)
    anchors = []
    stripes = {"iout": [], "vss": []}

    for device in clamps:
        size = device.size
        for index, strip in enumerate(size["strips"]):
            x = device.x + (strip[0] + strip[2]) / 2
            half = strip[3]
            net = "iout" if index % 2 else "vss"
            # met2 and via1 only over the half of the stripe under its own bus, so that no
            # met2 of iout runs beside met2 of vss; the far half carries its current on met1
            reach = half - 0.04
            if net == "iout":
                span = (centre, centre + reach)
            else:
                span = (centre - reach, centre)
            rect(top, MET1, x - 0.13, span[0], x + 0.13, span[1])
            via_columns(top, VIA1, 0.15, x - 0.075, span[0] + 0.085, x + 0.075, span[1] - 0.085,
                        VIA1_PITCH)
            rect(top, MET2, x - 0.16, span[0], x + 0.16, span[1])
            low, high = iout_bus if net == "iout" else vss_bus
            low = max(low + 0.065, centre - reach + 0.085)
            high = min(high - 0.065, centre + reach - 0.085)
            via_columns(top, VIA2, 0.2, x - 0.1, low, x + 0.1, high, VIA2_PITCH)
            stripes[net].append(x)

    # psdm across the joints of the abutted clamp rings
    for left, right in zip(clamps, clamps[1:]):
        x, y = left.size["psdm"]
        rect(top, PSDM, left.x + x, centre - y, right.x - x, centre + y)

    # The gate strap runs over the lower pads, under the vss bus, and on past the kick
    # capacitor to its way up, so that the gate stays away from the bit line.
    size = clamps[0].size
    pads = size["bottom_pads"]
    y = centre + (pads[0][1] + pads[0][3]) / 2
    anchor_x = snap(kick.x + kick.half_w + 1.7)
    rect(top, MET1, clamps[0].x + pads[0][0], y - size["pad_h"] / 2, anchor_x + 0.16,
         y + size["pad_h"] / 2)
    stack(top, anchor_x, y)
    anchors.append(Anchor(clamps[0].nets[1], anchor_x, y))

    left = min(stripes["iout"] + stripes["vss"]) - 0.3
    right = max(stripes["iout"] + stripes["vss"]) + 0.3
    rect(top, MET3, left, iout_bus[0], right, iout_bus[1])
    rect(top, MET3, left - VSS_REACH, vss_bus[0], right, vss_bus[1])

    # the rest of the cell's vss lands on the far end of the bus beyond the clamp
    vss_x = snap(left - VSS_REACH + TRUNK / 2 + 0.1)
    via_columns(top, VIA3, 0.2, vss_x - 0.1, vss_bus[0] + 0.06, vss_x + 0.1, vss_bus[1] - 0.06,
                VIA3_PITCH)
    rect(top, MET4, vss_x - TRUNK / 2, vss_bus[0], vss_x + TRUNK / 2, vss_bus[1])
    anchors.append(Anchor("vss", vss_x, (vss_bus[0] + vss_bus[1]) / 2))

    # iout strap right of the middle, vss strap left of it, each landing on its own bus only;
    # a clamp too narrow for both puts the vss strap on the bus beyond it
    middle = (left + right) / 2
    width = min(STRAP, max(STRAP_MIN, (right - left - STRAP_GAP) / 2))
    iout_x = snap(min(middle + STRAP_GAP / 2 + width / 2, right - width / 2))
    straps = {"vss": (snap(iout_x - width - STRAP_GAP), width, vss_bus),
              "iout": (iout_x, width, iout_bus)}
    for x, width, (low, high) in straps.values():
        via_columns(top, VIA3, 0.2, x - width / 2 + 0.065, low + 0.06,
                    x + width / 2 - 0.065, high - 0.06, VIA3_PITCH)

    # bit line: drain stubs down to the collector, the riser up from the iout bus
    cascodes = next(d for d in devices if d.path in GROUPS)
    collector_y = snap(cascodes.y - cascodes.half_h - COLLECTOR_GAP)
    for x, y in drains:
        rect(top, MET2, x - STUB / 2, collector_y, x + STUB / 2, y)
        via2(top, x, collector_y)
    xs = [x for x, _ in drains] + [iout_x]
    rect(top, MET3, min(xs) - 0.2, collector_y - COLLECTOR / 2, max(xs) + 0.2,
         collector_y + COLLECTOR / 2)
    for offset in (-VIA3_PITCH / 2, VIA3_PITCH / 2):
        via3(top, iout_x + offset, collector_y)
    rect(top, MET4, iout_x - RISER / 2, iout_bus[1] - 0.5, iout_x + RISER / 2,
         collector_y + COLLECTOR / 2)

    # kick capacitor's top plate to the iout strap, over the iout bus
    plate = kick.size["top"]
    strap_edge = iout_x + straps["iout"][1] / 2
    bar_low = max(iout_bus[0] + 0.5, kick.y + plate[1] + 0.2)
    bar_high = min(iout_bus[1] - 0.5, kick.y + plate[3] - 0.2)
    if bar_high - bar_low < 1.0:
        raise SystemExit("the kick capacitor's plate does not face the iout bus")
    rect(top, MET4, strap_edge, bar_low, kick.x + plate[0] + 0.5, bar_high)

    tops = {"iout": snap(iout_bus[1]), "vss": snap(vss_bus[1])}
    return anchors, {net: (x, width, tops[net]) for net, (x, width, _) in straps.items()}


def capacitor_anchors(devices, bands):
    """Each plate goes up on met4 from its upper edge, or down from its lower edge in a band
    with its tracks below; the rest of met4 over a capacitor is kept out. The kick capacitor's
    top plate joins the bit line in the clamp's own metal, and a plate on a net that passes
    through takes that net's trunk instead, which must then lie over the plate."""
    anchors, keepouts, through = [], [], {}
    for device in devices:
        if KINDS[device.kind][0] != MIM:
            continue
        drop = bands[device.band]["ceiling"] is not None
        top_net, bottom_net = device.nets
        for net, plate in ((top_net, device.size["top"]), (bottom_net, device.size["strip"])):
            x0, y0, x1, y1 = plate
            x = snap(device.x + (x0 + x1) / 2)
            if net in THROUGH and plate is device.size["top"]:
                through[net] = (device.x + x0, device.x + x1)
            elif drop:
                anchors.append(Anchor(net, x, device.y + y0 + 0.2, drop=True))
            elif net != "iout":
                anchors.append(Anchor(net, x, device.y + y1 - 0.2))
            keepouts.append((net, device.x + x0, device.y + y0, device.x + x1, device.y + y1))
    return anchors, keepouts, through


# straight wiring: met2 stubs, met3 tracks over each band, met4 trunks between bands

class Anchor:
    """A point that a met4 trunk of its own joins to its net's tracks: up to a band above, down
    to the tracks of its band, or, for a riser, up from the first free place in a span."""
    def __init__(self, net, x, y, drop=False, span=None):
        self.net, self.x, self.y, self.drop, self.span = net, snap(x), snap(y), drop, span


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
        if band["floor"] is not None:
            low = band["floor"] - BAND_MARGIN + TRACK / 2
        above = bands[names[index + 1]] if index + 1 < len(names) else None
        if above is not None and above["abut"]:
            high = band["centre"] + band["ring"]
        else:
            high = band["centre"] + band["half"]
        if band["ceiling"] is not None:
            high = band["ceiling"] + BAND_MARGIN - TRACK / 2
        count = int((high - low - 2 * BAND_MARGIN) / TRACK_PITCH) + 1
        tracks[name] = [snap(low + BAND_MARGIN + k * TRACK_PITCH) for k in range(count)]
    return tracks


def route(top, pins, bands, anchors, keepouts, through, straps, edges):
    order = [name for name in bands if bands[name]["tracks"]]
    for name in order:
        xs = sorted(p.x for p in pins if p.band == name)
        for a, b in zip(xs, xs[1:]):
            if b - a < PIN_SPACE:
                raise SystemExit(f"band {name}: pins at {a} and {b} are too close for their stubs")

    nets = {}
    for pin_ in pins:
        nets.setdefault(pin_.net, []).append(pin_)
    trunks = []

    def free(x, low, high, width, net):
        if any(t.clashes(x, low, high, width) for t in trunks):
            return False
        for other, x0, y0, x1, y1 in keepouts:
            if other == net and x0 <= x - width / 2 and x + width / 2 <= x1:
                continue
            # a capacitor's plates are wide metal, which needs 0.4 um
            if (x + width / 2 + 0.45 > x0 and x - width / 2 - 0.45 < x1
                    and high + 0.45 > y0 and low - 0.45 < y1):
                return False
        return True

    # the clamp's straps run from the bottom edge to their own bus
    for net, (x, width, high) in straps.items():
        trunks.append(Trunk(net, x, edges["bottom"], high, width, "bus"))

    # Anchors rise to the lowest band whose tracks lie above them and hold pins of their net,
    # or drop to the tracks of their own band. A riser takes the first free place on its pad.
    tracks = track_list(bands)
    for anchor in anchors:
        net, y = anchor.net, anchor.y
        if anchor.drop:
            join = next(b for b in bands.values() if band_range(b)[0] <= y <= band_range(b)[1])
            low, high, role = band_range(join)[0], y, "drop"
        else:
            above = [bands[p.band] for p in nets.get(net, [])
                     if p.band in tracks and tracks[p.band][-1] > y]
            if not above:
                raise SystemExit(f"{net} at {anchor.x}, {y} has no pins above it")
            join = min(above, key=lambda b: b["centre"])
            low, high, role = y, band_range(join)[1], "anchor"
        places = [anchor.x]
        if anchor.span is not None:
            count = int((anchor.span[1] - anchor.span[0]) / 0.1) + 1
            places = sorted((snap(anchor.span[0] + 0.1 * k) for k in range(count)),
                            key=lambda x: abs(x - anchor.x))
        x = next((x for x in places if free(x, low, high, TRUNK, net)), None)
        if x is None:
            raise SystemExit(f"the way from {net} at {anchor.x}, {y} is blocked")
        anchor.x = x
        if anchor.span is not None:
            stack(top, x, y)
        trunks.append(Trunk(net, x, low, high, role=role))

    # one trunk for each net that spans bands or leaves at an edge; a net with a strap
    # leaves through its strap
    for net in sorted(nets, key=lambda n: (-len({p.band for p in nets[n]}), n)):
        used = {p.band for p in nets[net]}
        if len(used) < 2 and (net not in PORTS or net in straps):
            continue
        low = min(band_range(bands[b])[0] for b in used)
        high = max(band_range(bands[b])[1] for b in used)
        if net in PORTS and net not in straps:
            if net in TOP_PORTS:
                high = edges["top"]
            else:
                low = edges["bottom"]
        width = WIDE.get(net, TRUNK)
        centre = TRUNK_AT.get(net, statistics.median(p.x for p in nets[net]))
        left, right = through.get(net, (edges["left"], edges["right"]))
        for step in range(800):
            x = snap(centre + (step + 1) // 2 * 0.4 * (1 if step % 2 else -1))
            if x - width / 2 > left and x + width / 2 < right \
                    and free(x, low, high, width, net):
                break
        else:
            raise SystemExit(f"no room for the trunk of {net}")
        trunks.append(Trunk(net, x, low, high, width))

    # segments: in each band, a net's pins and the trunks of its net that reach the band
    segments = {name: [] for name in order}
    for net, members in nets.items():
        for name in order:
            here = [p for p in members if p.band == name]
            if not here:
                continue
            low, high = band_range(bands[name])
            reaching = [t for t in trunks if t.net == net and t.role != "bus"
                        and t.low <= high and t.high >= low]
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

    for name in order:
        pack_tracks(segments[name], tracks[name], TRACK_SPACE, f"band {name}")

    # a riser's met3 pad sits among the tracks of its row
    for anchor in anchors:
        for name in order:
            for segment in segments[name]:
                if anchor.span is not None and segment["net"] != anchor.net \
                        and segment["left"] - 0.55 < anchor.x < segment["right"] + 0.55 \
                        and abs(segment["y"] - anchor.y) < TRACK / 2 + 0.55:
                    raise SystemExit(f"band {name}: the track of {segment['net']} runs into "
                                     f"the riser of {anchor.net} at {anchor.x}, {anchor.y}")

    for name in order:
        for segment in segments[name]:
            y = segment["y"]
            rect(top, MET3, segment["left"], y - TRACK / 2, segment["right"], y + TRACK / 2)
            for pin_ in segment["pins"]:
                rect(top, MET2, pin_.x - STUB / 2, min(pin_.y, y), pin_.x + STUB / 2,
                     max(pin_.y, y))
                via2(top, pin_.x, y)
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
        end = {"anchor": trunk.low, "drop": trunk.high}.get(trunk.role)
        if end is not None:
            low, high = min(low, end), max(high, end)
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
        if len(ends) != 1:
            raise SystemExit(f"port {net} reaches an edge {len(ends)} times")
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
    for kind in sorted({d.kind for d in devices}):
        library.add(cells[kind][0])
    library.add(top)
    for device in devices:
        reference = gdstk.Reference(cells[device.kind][0], (device.x, device.y),
                                    rotation=math.pi / 2 if device.rotated else 0)
        set_path(reference, device.path)
        top.add(reference)

    pins, drains, risers = local_metal(top, devices, bands, cells)
    anchors, straps = clamp_metal(top, devices, drains)
    cap_anchors, keepouts, through = capacitor_anchors(devices, bands)
    (x0, y0), (x1, y1) = top.bounding_box()
    edges = {"bottom": 0.0, "top": snap(y1 + EDGE), "left": snap(x0), "right": snap(x1)}
    trunks = route(top, pins, bands, risers + anchors + cap_anchors, keepouts, through, straps,
                   edges)
    for net, (x0, x1) in through.items():
        if not any(t.net == net and x0 <= t.x - t.width / 2 and t.x + t.width / 2 <= x1
                   for t in trunks):
            raise SystemExit(f"no trunk of {net} passes over its capacitor's plate")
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
