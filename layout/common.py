import os
import re
import pathlib
import shutil
import subprocess

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

GRID = 0.005
DEVICE_PROPERTY = 1

# layers
MCON = (67, 44)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4 = (71, 20)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# schematic

def read_subckts(path, subckts):
    lines = []
    for raw in path.read_text().splitlines():
        raw = re.split(r";|\s\$", raw)[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".include":
            read_subckts(path.parent / words[1].strip("\"'"), subckts)
        elif key == ".subckt":
            current = subckts.setdefault(words[1], {"ports": words[2:], "items": []})
        elif key == ".ends":
            current = None
        elif current is not None and key[0] in "xcrvi":
            current["items"].append(words)
    return subckts


def number(text):
    try:
        return float(text)
    except ValueError:
        return text


def flatten(subckts, name, prefix="", nets=None):
    """Kit devices below a cell, by instance path, with their nets in the order of the kit's model."""
    nets = nets or {}
    devices = {}
    for words in subckts[name]["items"]:
        instance = words[0].lower()
        if instance[0] != "x":
            raise SystemExit(f"{name}: element {words[0]} can't be drawn")
        pins = [w for w in words[1:] if "=" not in w]
        params = {key: number(value)
                  for key, value in (w.lower().split("=", 1) for w in words[1:] if "=" in w)}
        model = pins.pop()
        mapped = [nets.get(n, f"{prefix}{n}") for n in pins]
        path = f"{prefix}{instance}"
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], mapped))
            devices.update(flatten(subckts, model, path + ".", inner))
        else:
            devices[path] = {"model": model, "nets": mapped, "params": params}
    return devices


# device cells from the kit's Magic generators

def draw_devices(folder, devices, prefix):
    """devices maps a name to (model, {parameter: value}); returns a gdstk cell for each."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spec = "\n".join(" ".join([name, model, *(f"{k} {v}" for k, v in params.items())])
                     for name, (model, params) in devices.items())
    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    env = dict(os.environ, KOLSTEP_DEVICES=spec)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
                    str(ROOT / "layout/devices.tcl")],
                   cwd=folder, env=env, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    cells = {}
    for name in devices:
        library = gdstk.read_gds(str(folder / f"{name}.gds"))
        (cell,) = library.top_level()
        cell.name = prefix + name
        cells[name] = cell
    return cells


# instance paths on the references

def set_path(reference, path):
    reference.set_gds_property(DEVICE_PROPERTY, path)


def property_path(reference):
    # GDS pads a string of odd length with a NUL byte
    value = reference.get_gds_property(DEVICE_PROPERTY)
    return value.rstrip("\0") if value is not None else None


# vias

def via1(cell, x, y, pad_x=0.32, pad_y=0.32, stub=0.26):
    box(cell, MET1, x, y, pad_x, pad_y)
    box(cell, VIA1, x, y, 0.15, 0.15)
    box(cell, MET2, x, y, stub, 0.32)


def via2(cell, x, y, pad=(0.28, 0.37)):
    box(cell, MET2, x, y, *pad)
    box(cell, VIA2, x, y, 0.2, 0.2)


def via3(cell, x, y):
    box(cell, VIA3, x, y, 0.2, 0.2)


def print_area(cell):
    """Drawn size and area, and the bounding boxes of the schematic devices placed in it."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    area = (x1 - x0) * (y1 - y0)
    boxes = [r.bounding_box() for r in cell.references if property_path(r) not in (None, "dummy")]
    footprint = sum((b[1][0] - b[0][0]) * (b[1][1] - b[0][1]) for b in boxes)
    print(f"{cell.name}: size {x1 - x0:.2f} x {y1 - y0:.2f} um, area {area:.0f} um2")
    print(f"{cell.name}: {len(boxes)} devices, footprint {footprint:.0f} um2, "
          f"routing overhead {area / footprint:.2f}")


# met3 tracks

def pack_tracks(segments, tracks, space, label):
    """Give each segment the lowest track that is free from its left end, left ends first."""
    ends = []
    for segment in sorted(segments, key=lambda s: (s["left"], s["net"])):
        for index, end in enumerate(ends):
            if segment["left"] >= end + space:
                ends[index] = segment["right"]
                break
        else:
            index = len(ends)
            ends.append(segment["right"])
        if index >= len(tracks):
            raise SystemExit(f"{label} needs more than {len(tracks)} tracks")
        segment["y"] = tracks[index]
    print(f"{label}: {len(ends)} of {len(tracks)} tracks")


# reading back

def top_cell(gds, name):
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise SystemExit(f"{gds}: no cell {name}")
    return cells[name]


def centres(cell, kinds=None):
    """Centre of each placed device by instance path, dummies left out, optionally of some device cells only."""
    found = {}
    for reference in cell.references:
        if kinds is not None and reference.cell.name not in kinds:
            continue
        path = property_path(reference)
        if path is None:
            raise SystemExit(f"{cell.name}: a placed device carries no instance path")
        if path == "dummy":
            continue
        if path in found:
            raise SystemExit(f"{cell.name}: device {path} placed twice")
        (x0, y0), (x1, y1) = reference.bounding_box()
        found[path] = ((x0 + x1) / 2, (y0 + y1) / 2)
    return found


def first_moment(found, centre, weights):
    """First moment in x and y of the weighted devices about the centre device."""
    missing = [path for path in [centre, *weights] if path not in found]
    if missing:
        raise SystemExit("devices missing from the layout: " + " ".join(missing))
    cx, cy = found[centre]
    return (sum(w * (found[p][0] - cx) for p, w in weights.items()),
            sum(w * (found[p][1] - cy) for p, w in weights.items()))


def read_back(gds, name, expected):
    """The drawn cell, once every placed device's instance path is read back as placed."""
    library = gdstk.read_gds(str(gds))
    (cell,) = [c for c in library.cells if c.name == name]
    paths = [property_path(r) for r in cell.references]
    named = [p for p in paths if p != "dummy"]
    if None in paths or sorted(named) != sorted(expected):
        raise SystemExit("the device paths do not read back from the GDS")
    print(f"devices {len(named)}, dummies {len(paths) - len(named)}, paths read back {len(paths)}")
    return cell


def extracted_count(netlist_path, top, wanted):
    """Devices of the top subcircuit of an extracted netlist whose fields pass wanted."""
    count = None
    with open(netlist_path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == [".subckt", top]:
                count = 0
            elif count is not None and fields[:1] == [".ends"]:
                return count
            elif count is not None and wanted(fields):
                count += 1
    raise SystemExit(f"{netlist_path}: no complete subcircuit {top}")
