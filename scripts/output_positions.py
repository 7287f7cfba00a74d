"""Mirror unit positions of the drawn output stage, read back from its GDS."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from common import centres, extracted_count, first_moment, top_cell  # noqa: E402

TOP = "kolstep_output"
UNIT_CELL = "kolstep_output_unit"
INPUT = "xmirror.xmin"
OUTPUTS = [f"xmirror.xmout{k}" for k in range(1, 21)]


def extracted_units(netlist_path):
    """Kit pfets of the mirror unit's size in the top subcircuit of an extracted netlist."""
    return extracted_count(netlist_path, TOP,
                           lambda fields: "sky130_fd_pr__pfet_g5v0d10v5" in fields
                           and "w=26" in fields and "l=5" in fields)


def main():
    arguments = [a for a in sys.argv[1:] if not a.startswith("--")]
    gds = arguments[0] if arguments else "build/gds/kolstep_output.gds"
    top = top_cell(gds, TOP)
    positions = centres(top, {UNIT_CELL})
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
    mx, my = first_moment(positions, INPUT, dict.fromkeys(OUTPUTS, 1))
    print(f"units_extracted = {extracted}")
    print(f"units_found = {len(positions)}")
    print(f"moment_x_um = {mx:.3f}")
    print(f"moment_y_um = {my:.3f}")


if __name__ == "__main__":
    main()
