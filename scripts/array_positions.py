"""Device positions of the drawn array, read back from its GDS."""

import os
import sys

import gdstk

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from common import extracted_count  # noqa: E402

DEVICE_PROPERTY = 1

# binary weights of the ladder legs in LSB
LEG_WEIGHTS = {
    "xladder.xleg6": 64,
    "xladder.xleg5": 32,
    "xladder.xleg4": 16,
    "xladder.xleg3": 8,
    "xladder.xleg2": 4,
    "xladder.xleg1": 2,
    "xladder.xleg0": 1,
    "xladder.xlegt": 1,
}
DIODE = "xladder.xdiode"


def top_cell(gds_path, top="kolstep_array"):
    library = gdstk.read_gds(gds_path)
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise SystemExit(f"{gds_path}: no cell {top}")
    return cells[top]


def read_positions(gds_path, top="kolstep_array"):
    """Return {instance path: (x, y)} in um, the centre of each placed device."""
    positions = {}
    for reference in top_cell(gds_path, top).references:
        name = reference.get_gds_property(DEVICE_PROPERTY)
        # GDS pads a string of odd length with a NUL
        if name is not None:
            name = name.rstrip("\0")
        if name is None or name == "dummy":
            continue
        if name in positions:
            raise SystemExit(f"{gds_path}: device {name} placed twice")
        (x0, y0), (x1, y1) = reference.bounding_box()
        positions[name] = ((x0 + x1) / 2, (y0 + y1) / 2)
    return positions


def leg_moment(positions):
    """First moment of the legs' weights about the input diode, in LSB um."""
    missing = [name for name in [DIODE, *LEG_WEIGHTS] if name not in positions]
    if missing:
        raise SystemExit("devices missing from the layout: " + " ".join(missing))
    xd, yd = positions[DIODE]
    mx = sum(w * (positions[n][0] - xd) for n, w in LEG_WEIGHTS.items())
    my = sum(w * (positions[n][1] - yd) for n, w in LEG_WEIGHTS.items())
    return mx, my


def extracted_devices(netlist_path, top="kolstep_array"):
    """Kit devices in the top subcircuit of an extracted netlist."""
    return extracted_count(netlist_path, top,
                           lambda fields: any(f.startswith("sky130_fd_pr__") for f in fields[1:]))


def main():
    arguments = [a for a in sys.argv[1:] if not a.startswith("--")]
    gds = arguments[0] if arguments else "build/gds/kolstep_array.gds"
    positions = read_positions(gds)
    if "--moment" not in sys.argv:
        for name, (x, y) in sorted(positions.items()):
            print(f"{name} {x:.3f} {y:.3f}")
        return
    # the netlist that signoff simulates must be the extraction of this drawing
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("SIGNOFF_NETLIST is not set")
    placed = len(top_cell(gds).references)
    extracted = extracted_devices(netlist)
    if extracted != placed:
        raise SystemExit(f"{netlist}: {extracted} devices extracted, {placed} placed in {gds}")
    mx, my = leg_moment(positions)
    print(f"devices_extracted = {extracted}")
    print(f"legs_found = {len(LEG_WEIGHTS)}")
    print(f"moment_x_lsb_um = {mx:.3f}")
    print(f"moment_y_lsb_um = {my:.3f}")


if __name__ == "__main__":
    main()
