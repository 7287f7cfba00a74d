"""DNL shift of the schematic array under a threshold gradient over its drawn positions."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from array_positions import DIODE, read_positions  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"xladder": ROOT / "spice/kolstep_ladder.spice", "xcascode": ROOT / "spice/kolstep_cascode.spice"}
DEVICE = re.compile(r"^(x\w+)\s.*?\b(sky130_fd_pr__\w+)", re.IGNORECASE)
CONTROL_MARK = "set num_threads=1"
DNL_FILE = "gradient_dnl.txt"


def schematic_devices():
    """Instance paths of the array's devices and their kit models."""
    devices = {}
    for instance, path in CELLS.items():
        for line in path.read_text().splitlines():
            match = DEVICE.match(line.strip())
            if match:
                devices[f"{instance}.{match.group(1).lower()}"] = match.group(2).lower()
    if not devices:
        raise SystemExit("no devices read from the array's schematic")
    return devices


def alter_lines(devices, positions, direction, slope_v_per_um):
    """Control lines that add the gradient to each device's own delvto."""
    xd, yd = positions[DIODE]
    lines = []
    for path, model in sorted(devices.items()):
        x, y = positions[path]
        offset = (x - xd) if direction == "x" else (y - yd)
        probe = f"@m.xdut.{path}.m{model}[delvto]"
        lines.append(f"let vt_old = {probe}")
        lines.append(f"let vt_new = vt_old + {slope_v_per_um * offset:.6e}")
        lines.append(f"alter {probe} = vt_new")
    return lines


def write_deck(template, path, extra):
    text = template.read_text()
    if text.count(CONTROL_MARK) != 1:
        raise SystemExit(f"{template}: expected one '{CONTROL_MARK}' line")
    block = "\n".join([CONTROL_MARK, *extra])
    text = text.replace(CONTROL_MARK, block)
    if text.count("\n.endc") != 1:
        raise SystemExit(f"{template}: expected one .endc")
    text = text.replace("\n.endc", f"\nprint dnl > {DNL_FILE}\n.endc")
    path.write_text(text)


def read_dnl(run_dir):
    files = list(Path(run_dir).rglob(DNL_FILE))
    if len(files) != 1:
        raise SystemExit(f"{run_dir}: {len(files)} files named {DNL_FILE}, one expected")
    # the sweep's scale has 128 rows and dnl 127, so the last row holds the scale alone
    values = []
    for line in files[0].read_text().splitlines():
        fields = line.split()
        if fields and fields[0].isdigit() and len(fields) == 3:
            values.append(float(fields[2]))
    if len(values) != 127:
        raise SystemExit(f"{files[0]}: {len(values)} DNL values, 127 expected")
    return np.array(values)


def read_figure(log_text, name):
    match = re.search(rf"\b{name}=([-+0-9.eE]+)", log_text)
    if not match:
        raise SystemExit(f"no {name} in the run's output")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/kolstep_array.gds")
    parser.add_argument("--config", default="signoff/reports/kolstep_reports.toml")
    parser.add_argument("--out", default="build/gradient")
    parser.add_argument("--slope-mv-per-mm", type=float, default=10.0)
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    args = parser.parse_args()

    devices = schematic_devices()
    positions = read_positions(args.gds)
    missing = sorted(set(devices) - set(positions))
    if missing:
        raise SystemExit("devices without a drawn position: " + " ".join(missing))

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    slope = args.slope_mv_per_mm * 1e-6
    template = ROOT / "benches/array_dc.sp"
    write_deck(template, out / "array_gradient_none.sp", [])
    for direction in "xy":
        write_deck(template, out / f"array_gradient_{direction}.sp", alter_lines(devices, positions, direction, slope))

    rows = []
    for corner in args.corners.split(","):
        dnl = {}
        fs_ratio = {}
        for case in ("none", "x", "y"):
            run_dir = out / f"run_{case}_{corner}"
            command = ["signoff", "sim", args.config, f"array_gradient_{case}", "--corner", corner,
                       "--schematic", "--samples", "0", "-j", "1", "--out", str(run_dir)]
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            (out / f"run_{case}_{corner}.log").write_text(result.stdout + result.stderr)
            dnl[case] = read_dnl(run_dir)
            fs_ratio[case] = read_figure(result.stdout, "fs_ratio")
        for direction in "xy":
            shift = dnl[direction] - dnl["none"]
            worst = int(np.argmax(np.abs(shift)))
            fs_shift = (fs_ratio[direction] - fs_ratio["none"]) * 127
            rows.append((corner, direction, dnl["none"].min(), dnl[direction].min(), shift[worst], worst + 1, fs_shift))

    report = out / "gradient.txt"
    with report.open("w") as handle:
        handle.write(f"# linear threshold gradient {args.slope_mv_per_mm} mV/mm, {len(devices)} devices, schematic array\n")
        handle.write("corner direction dnl_min_none_lsb dnl_min_gradient_lsb largest_shift_lsb at_code full_scale_shift_lsb\n")
        for corner, direction, base, graded, shift, code, fs_shift in rows:
            handle.write(f"{corner} {direction} {base:.4f} {graded:.4f} {shift:+.4f} {code} {fs_shift:+.4f}\n")
    print(report.read_text(), end="")


if __name__ == "__main__":
    main()
