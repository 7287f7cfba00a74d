"""Mirror unit positions of the drawn output stage, read back from its GDS."""

import os
import sys

import gdstk

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from common import extracted_count  # noqa: E402

DEVICE_PROPERTY = 1
TOP = "kolstep_output"
UNIT_CELL = "kolstep_output_unit"
INPUT = "xmirror.xmin"
OUTPUTS = [f"xmirror.xmout{k}" for k in range(1, 21)]


def top_cell(gds_path):
    library = gdstk.read_gds(gds_path)
    cells = {cell.name: cell for cell in library.cells}
    if TOP not in cells:
        raise SystemExit(f"{gds_path}: no cell {TOP}")
    return cells[TOP]


def read_units(top):
    """Return {instance path: (x, y)} in um for every mirror unit, dummies left out."""
    positions = {}
    for reference in top.references:
        if reference.cell.name != UNIT_CELL:
            continue
        name = reference.get_gds_property(DEVICE_PROPERTY)
        # GDS pads a string of odd length with a NUL
        name = name.rstrip("\0") if name is not None else None
        if name is None:
            raise SystemExit("a mirror unit carries no instance path")
        if name == "dummy":
            continue
        if name in positions:
            raise SystemExit(f"device {name} placed twice")
        (x0, y0), (x1, y1) = reference.bounding_box()
        positions[name] = ((x0 + x1) / 2, (y0 + y1) / 2)
    return positions


def unit_moment(positions):
    """First moment of the output units about the input unit, each of weight 1, in um."""
    missing = [name for name in [INPUT, *OUTPUTS] if name not in positions]
    if missing:
        raise SystemExit("units missing from the layout: " + " ".join(missing))
    xi, yi = positions[INPUT]
    return (sum(positions[n][0] - xi for n in OUTPUTS),
            sum(positions[n][1] - yi for n in OUTPUTS))


def extracted_units(netlist_path):
    """Kit pfets of the mirror unit's size in the top subcircuit of an extracted netlist."""
    return extracted_count(netlist_path, TOP,
                           lambda fields: "sky130_fd_pr__pfet_g5v0d10v5" in fields
                           and "w=26" in fields and "l=5" in fields)


def main():
    arguments = [a for a in sys.argv[1:] if not a.startswith("--")]
    gds = arguments[0] if arguments else "build/gds/kolstep_output.gds"
    top = top_cell(gds)
    positions = read_units(top)
    if "--moment" not in sys.argv:
        for name, (x, y) in sorted(positions.items()):
            print(f"{name} {x:.3f} {y:.3f}")
        return

    # the netlist that signoff simulates must be the extraction of this drawing
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("SIGNOFF_NETLIST is not set")
    placed = sum(1 for r in top.references if r.cell.name == UNIT_CELL)
    extracted = extracted_units(netlist)
    if extracted != placed:
        raise SystemExit(f"{netlist}: {extracted} units extracted, {placed} placed in {gds}")
    mx, my = unit_moment(positions)
    print(f"units_extracted = {extracted}")
    print(f"units_found = {len(positions)}")
    print(f"moment_x_um = {mx:.3f}")
    print(f"moment_y_um = {my:.3f}")


if __name__ == "__main__":
    main()
