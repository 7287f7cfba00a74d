"""Series resistance of the clamp path of the drawn output stage, counted from its GDS.

From the iout pin the current runs down the met4 strap, through its via3 cuts into the
met3 bus, through the via2 cuts into the met2 on each drain stripe, along that met2, down
through via1, along the met1 to the farthest mcon, and through mcon and licon into the drain
diffusion. From the source stripes it returns the same way through the vss bus and strap to
the vss pin. Stripes on one bus are in parallel. The met2 and the met1 along a stripe are
each taken as if all of the stripe's current entered at its far end, which bounds them from
above. The met1 counts where a stripe's met2 and via1 cover only part of its length.

Left out: the channel (the device model has it), the diffusion between the contacts and
the channel, the li between stacked cuts, the met1 under the met2, the spreading under the
straps, and everything beyond the pins.

Sheet and contact resistances are the high-end corner values (variants hrhc and hrlc) of
the extract section of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, given there in
mOhm per square and mOhm per cut: licon on thick-oxide n diffusion (mvndc) 280000, mcon
23000, via1 (m2c) 15000, via2 (m3c) 8000, via3 8000, met1 145, met2 145, met3 56 and met4 56.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from common import extracted_count, property_path, top_cell  # noqa: E402

TOP = "kolstep_output"
CLAMPS = [f"xclamp.xc{k}" for k in range(1, 5)]

DIFF, POLY, LICON, LI, MCON = (65, 20), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, MET4_LABEL = (70, 20), (70, 44), (71, 20), (71, 5)

OHM_CUT = {LICON: 280.0, MCON: 23.0, VIA1: 15.0, VIA2: 8.0, VIA3: 8.0}
OHM_SQUARE = {MET1: 0.145, MET2: 0.145, MET3: 0.056, MET4: 0.056}


def inside(point, box, margin=0.0):
    x, y = point
    return (box[0] - margin <= x <= box[2] + margin) and (box[1] - margin <= y <= box[3] + margin)


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def read(gds_path):
    top = top_cell(gds_path, TOP)
    clamps = []
    for reference in top.references:
        if property_path(reference) in CLAMPS:
            (x0, y0), (x1, y1) = reference.bounding_box()
            clamps.append((x0, y0, x1, y1))
    if len(clamps) != len(CLAMPS):
        raise SystemExit(f"{len(clamps)} of the {len(CLAMPS)} clamp devices found")
    flat = top.copy(TOP + "_flat").flatten()
    shapes = {}
    for polygon in flat.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        shapes.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
    labels = [(l.text, l.origin) for l in flat.labels if (l.layer, l.texttype) == MET4_LABEL]
    return clamps, shapes, labels


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def cuts(shapes, layer, box):
    return [c for c in shapes.get(layer, []) if inside(centre(c), box)]


def stripes(clamps, shapes):
    """Diffusion stripes of the clamp with their cuts, and the met2 over each."""
    found = []
    for device in clamps:
        diffusion = [d for d in shapes[DIFF] if inside(centre(d), device)]
        for li in shapes[LI]:
            if not inside(centre(li), device) or li[3] - li[1] < 4 * (li[2] - li[0]):
                continue
            if not any(overlap(li, d) for d in diffusion):
                continue
            contacts = [c for c in cuts(shapes, LICON, li) if any(inside(centre(c), d) for d in diffusion)]
            strip = [m for m in shapes[MET2] if overlap(m, li) and m[3] - m[1] > 4 * (m[2] - m[0])]
            if len(strip) != 1:
                raise SystemExit(f"stripe at x {centre(li)[0]:.3f}: {len(strip)} met2 strips over it")
            metal1 = [m for m in shapes[MET1] if overlap(m, li) and m[3] - m[1] > 4 * (m[2] - m[0])]
            if not metal1:
                raise SystemExit(f"stripe at x {centre(li)[0]:.3f}: no met1 strip over it")
            found.append({"x": centre(li)[0], "licon": len(contacts),
                          "mcon": len(cuts(shapes, MCON, li)),
                          "via1": cuts(shapes, VIA1, (li[0] - 0.2, li[1], li[2] + 0.2, li[3])),
                          "mcons": cuts(shapes, MCON, li),
                          "via2": cuts(shapes, VIA2, strip[0]), "met2": strip[0],
                          "met1_width": min(m[2] - m[0] for m in metal1)})
    return found


def strap_of(bus, shapes, labels):
    """The met4 strap that lands on a bus, its via3 cuts there, and the port it carries."""
    for strap in shapes[MET4]:
        if not overlap(strap, bus):
            continue
        landing = (max(strap[0], bus[0]), max(strap[1], bus[1]), min(strap[2], bus[2]),
                   min(strap[3], bus[3]))
        via3 = cuts(shapes, VIA3, landing)
        names = [text for text, point in labels if inside(point, strap)]
        if via3 and len(names) == 1:
            return strap, landing, via3, names[0]
    raise SystemExit(f"no labelled met4 strap lands on the bus at {bus}")


def side(bus, members, shapes, labels):
    strap, landing, via3, port = strap_of(bus, shapes, labels)
    parallel = 0.0
    for stripe in members:
        via1, via2 = stripe["via1"], stripe["via2"]
        if not (stripe["licon"] and stripe["mcon"] and via1 and via2):
            raise SystemExit(f"stripe at x {stripe['x']:.3f} lacks a cut")
        # met2 from the farthest via1 to the nearest via2
        low2, high2 = min(c[1] for c in via2), max(c[3] for c in via2)
        low1, high1 = min(c[1] for c in via1), max(c[3] for c in via1)
        length = max(high1 - high2, low2 - low1, 0.0)
        width = stripe["met2"][2] - stripe["met2"][0]

        # met1 from the farthest mcon to the nearest via1
        mcons = stripe["mcons"]
        low_m, high_m = min(c[1] for c in mcons), max(c[3] for c in mcons)
        length1 = max(high_m - high1, low1 - low_m, 0.0)
        ohm = (OHM_CUT[LICON] / stripe["licon"] + OHM_CUT[MCON] / stripe["mcon"]
               + OHM_CUT[VIA1] / len(via1) + OHM_CUT[VIA2] / len(via2)
               + OHM_SQUARE[MET2] * length / width
               + OHM_SQUARE[MET1] * length1 / stripe["met1_width"])
        parallel += 1.0 / ohm
    stripes_ohm = 1.0 / parallel

    # bus from the strap to the farthest stripe, strap from the bus to its pin
    reach = max(max(landing[0] - s["x"], s["x"] - landing[2], 0.0) for s in members)
    bus_ohm = OHM_SQUARE[MET3] * reach / (bus[3] - bus[1])
    pin_y = next(point[1] for text, point in labels if text == port and inside(point, strap))
    strap_length = max(landing[1] - pin_y, pin_y - landing[3], 0.0)
    strap_ohm = OHM_SQUARE[MET4] * strap_length / (strap[2] - strap[0])
    via3_ohm = OHM_CUT[VIA3] / len(via3)
    return port, {"stripes": stripes_ohm, "via3": via3_ohm, "bus": bus_ohm, "strap": strap_ohm,
                  "count": len(members), "licon": sum(s["licon"] for s in members)}


def fingers(clamps, shapes):
    """Gates of the clamp in the drawing: poly across its diffusion."""
    diffusion = [d for d in shapes[DIFF] if any(inside(centre(d), c) for c in clamps)]
    return sum(1 for p in shapes[POLY] if any(p[1] < d[1] and p[3] > d[3] and overlap(p, d)
                                              for d in diffusion))


def extracted_fingers(netlist_path):
    """Kit nfets of the clamp's finger size in the top subcircuit of an extracted netlist."""
    return extracted_count(netlist_path, TOP,
                           lambda fields: "sky130_fd_pr__nfet_g5v0d10v5" in fields
                           and "w=11" in fields and "l=0.5" in fields)


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/kolstep_output.gds"
    clamps, shapes, labels = read(gds)

    # the netlist that signoff simulates must be the extraction of this drawing
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("SIGNOFF_NETLIST is not set")
    drawn, extracted = fingers(clamps, shapes), extracted_fingers(netlist)
    if drawn != extracted:
        raise SystemExit(f"{netlist}: {extracted} clamp fingers extracted, {drawn} drawn in {gds}")
    print(f"clamp_fingers = {drawn}")
    found = stripes(clamps, shapes)
    buses = {}
    for stripe in found:
        homes = [b for b in shapes[MET3] if all(inside(centre(c), b) for c in stripe["via2"])
                 and (b[2] - b[0]) * (b[3] - b[1]) > 10]
        if len(homes) != 1:
            raise SystemExit(f"stripe at x {stripe['x']:.3f} lands on {len(homes)} buses")
        buses.setdefault(homes[0], []).append(stripe)
    result = dict(side(bus, members, shapes, labels) for bus, members in buses.items())
    if sorted(result) != ["iout", "vss"]:
        raise SystemExit(f"the clamp's buses lead to {sorted(result)}, not to iout and vss")

    total = 0.0
    for port in ("iout", "vss"):
        parts = result[port]
        ohm = parts["stripes"] + parts["via3"] + parts["bus"] + parts["strap"]
        total += ohm
        print(f"{port}_stripes = {parts['count']}")
        print(f"{port}_licons = {parts['licon']}")
        print(f"{port}_stripes_ohm = {parts['stripes']:.4f}")
        print(f"{port}_wiring_ohm = {parts['via3'] + parts['bus'] + parts['strap']:.4f}")
        print(f"{port}_side_ohm = {ohm:.4f}")
    print(f"series_ohm = {total:.4f}")


if __name__ == "__main__":
    main()
