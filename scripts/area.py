#!/usr/bin/env python3
"""Area of the macro by block: drawn cells as drawn, the rest from the kit generators' footprints."""

import argparse
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import common  # noqa: E402

DRAWN = ["kolstep_array", "kolstep_output"]
ESTIMATED = ["kolstep_bias", "kolstep_trim", "kolstep_drivers", "kolstep_comparator"]

# parameters that the generators take from the schematic, by device class
KEYS = {"fet": ("w", "l", "nf"), "cap": ("w", "l"), "res": ("l",)}


def device_class(model):
    if model.split("__")[-1].startswith(("nfet", "pfet")):
        return "fet"
    if "cap_mim" in model:
        return "cap"
    if "res_" in model:
        return "res"
    raise SystemExit(f"no footprint rule for {model}")


def generator_parameters(model, params):
    kind = device_class(model)
    values = {}
    for key in KEYS[kind]:
        if key in params:
            values[key] = params[key]
    if kind == "fet":
        fingers = int(values.get("nf", 1))
        values["nf"] = fingers
        # the schematic's w is the total, the generator's is one finger's
        values["w"] = round(float(params["w"]) / fingers, 4)
    return tuple(sorted(values.items()))


def drawn_figures(gds):
    library = gdstk.read_gds(str(gds))
    name = gds.stem
    (cell,) = [c for c in library.cells if c.name == name]
    (x0, y0), (x1, y1) = cell.bounding_box()
    boxes = [r.bounding_box() for r in cell.references
             if common.property_path(r) not in (None, "dummy")]
    if not boxes:
        raise SystemExit(f"{gds}: no placed devices read back")
    footprint = sum((b[1][0] - b[0][0]) * (b[1][1] - b[0][1]) for b in boxes)
    return {"area": (x1 - x0) * (y1 - y0), "footprint": footprint, "devices": len(boxes)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build/gds"))
    parser.add_argument("--work", default=str(ROOT / "build/area"))
    args = parser.parse_args()

    # drawn cells and their routing overhead
    drawn = {}
    for name in DRAWN:
        gds = pathlib.Path(args.gds) / f"{name}.gds"
        if not gds.exists():
            raise SystemExit(f"{gds} is missing; run make layout")
        drawn[name] = drawn_figures(gds)
    overhead = (sum(d["area"] for d in drawn.values())
                / sum(d["footprint"] for d in drawn.values()))

    # undrawn blocks, device by device
    subckts = {}
    for name in ESTIMATED:
        common.read_subckts(ROOT / f"spice/{name}.spice", subckts)

    # estimated wire loads are no devices
    for subckt in subckts.values():
        subckt["items"] = [w for w in subckt["items"] if not w[0].lower().startswith("cw_")]
    blocks = {}
    kinds = {}
    for name in ESTIMATED:
        ports = subckts[name]["ports"]
        devices = common.flatten(subckts, name, "", {p: p for p in ports})
        blocks[name] = []
        for path, device in devices.items():
            key = (device["model"], generator_parameters(device["model"], device["params"]))
            kinds.setdefault(key, f"d{len(kinds)}")
            blocks[name].append(key)
    cells = common.draw_devices(pathlib.Path(args.work) / "devices",
                                {label: (model, dict(params))
                                 for (model, params), label in kinds.items()}, "area_")
    footprints = {}
    for key, label in kinds.items():
        (x0, y0), (x1, y1) = cells[label].bounding_box()
        footprints[key] = (x1 - x0) * (y1 - y0)

    # table
    rows = []
    for name in DRAWN:
        d = drawn[name]
        rows.append((name, d["devices"], d["footprint"], d["area"],
                     f"drawn, overhead {d['area'] / d['footprint']:.2f}"))
    for name in ESTIMATED:
        footprint = sum(footprints[key] for key in blocks[name])
        rows.append((name, len(blocks[name]), footprint, footprint * overhead,
                     f"estimated, footprints times {overhead:.2f}"))
    print(f"{'block':20s} {'devices':>8s} {'footprint um2':>14s} {'area um2':>10s}  basis")
    for name, count, footprint, area, basis in rows:
        print(f"{name:20s} {count:8d} {footprint:14.0f} {area:10.0f}  {basis}")
    total = sum(r[3] for r in rows)
    estimated = sum(r[3] for r in rows if r[0] in ESTIMATED)
    low = min(d["area"] / d["footprint"] for d in drawn.values())
    high = max(d["area"] / d["footprint"] for d in drawn.values())
    spread = estimated / overhead
    print(f"total_um2 = {total:.0f}")
    print(f"drawn_um2 = {total - estimated:.0f}")
    print(f"estimated_um2 = {estimated:.0f}")
    print(f"overhead = {overhead:.3f}")
    print(f"estimated range with either cell's own overhead: {spread * low:.0f} to {spread * high:.0f} um2")
    print(f"device kinds drawn for footprints: {len(kinds)}")


if __name__ == "__main__":
    main()
