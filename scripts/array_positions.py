"""Device positions of the drawn array, read back from its GDS."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from common import centres, extracted_count, first_moment, top_cell  # noqa: E402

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


def read_positions(gds_path, top="kolstep_array"):
    """Return {instance path: (x, y)} in um, the centre of each placed device."""
    return centres(top_cell(gds_path, top))


def leg_moment(positions):
    """First moment of the legs' weights about the input diode, in LSB um."""
    return first_moment(positions, DIODE, LEG_WEIGHTS)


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
    placed = len(top_cell(gds, "kolstep_array").references)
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
