#!/usr/bin/env python3
"""Write gm/ID sizing tables from ngspice runs on the kit's models.

One CSV per device and corner under the output folder, one row per (L, VGS).
"""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

WIDTH = 10.0

DEVICES = {
    "nfet_01v8": {"polarity": 1, "vds": 0.6, "vmax": 1.8, "lengths": [0.15, 0.25, 0.5, 1, 2, 4, 8]},
    "pfet_01v8": {"polarity": -1, "vds": 0.6, "vmax": 1.8, "lengths": [0.15, 0.25, 0.5, 1, 2, 4, 8]},
    "pfet_01v8_lvt": {"polarity": -1, "vds": 0.6, "vmax": 1.8, "lengths": [0.35, 0.5, 1, 2, 4, 8]},
    "nfet_g5v0d10v5": {"polarity": 1, "vds": 1.2, "vmax": 3.3, "lengths": [0.5, 1, 2, 4, 8]},
    "pfet_g5v0d10v5": {"polarity": -1, "vds": 1.2, "vmax": 3.3, "lengths": [0.5, 1, 2, 4, 8]},
}

QUANTITIES = ["id", "gm", "gds", "vdsat", "vth", "cgg"]
COLUMNS = ["l_um", "vgs", "id_ua", "id_per_w_ua_um", "gm_id", "gm_gds", "vdsat", "vth", "cgg_ff_per_um", "ft_ghz"]


def deck(device, corner, length):
    spec = DEVICES[device]
    sign = spec["polarity"]
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.x1.m{model}"
    diffusion = 0.29 * WIDTH
    saves = " ".join(f"{probe}[{q}]" for q in QUANTITIES)
    vectors = " ".join(f"{probe}[{q}]" for q in QUANTITIES)
    return (
        f"* gm/ID table {device} {corner} l={length}\n"
        + kit.header(corner)
        + f"vd d 0 {sign * spec['vds']}\n"
        + "vg g 0 0\n"
        + f"x1 d g 0 0 {model} w={WIDTH} l={length} nf=1 ad={diffusion} as={diffusion} "
        + f"pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}\n"
        + f".save {saves}\n"
        + ".control\nset num_threads=1\n"
        + f"dc vg 0 {sign * spec['vmax']} {sign * 0.01}\n"
        + f"wrdata out.txt {vectors}\n"
        + ".endc\n.end\n"
    )


def sweep(device, corner, length, workdir):
    path = Path(workdir) / "run.sp"
    path.write_text(deck(device, corner, length))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True)
    out = Path(workdir) / "out.txt"
    if result.returncode != 0 or not out.exists():
        raise RuntimeError(f"ngspice failed for {device} {corner} l={length}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = np.loadtxt(out)
    if data.ndim != 2 or data.shape[1] != 2 * len(QUANTITIES) or data.shape[0] < 10:
        raise RuntimeError(f"unexpected table shape {data.shape} for {device} {corner} l={length}")
    vgs = np.abs(data[:, 0])
    values = {q: np.abs(data[:, 2 * i + 1]) for i, q in enumerate(QUANTITIES)}
    out.unlink()
    return vgs, values


def rows(device, corner, workdir):
    for length in DEVICES[device]["lengths"]:
        vgs, v = sweep(device, corner, length, workdir)
        for i in range(len(vgs)):
            current = v["id"][i]
            if current < 1e-12:
                continue
            gm = v["gm"][i]
            yield [
                length,
                round(vgs[i], 4),
                current * 1e6,
                current * 1e6 / WIDTH,
                gm / current,
                gm / v["gds"][i] if v["gds"][i] > 0 else float("inf"),
                v["vdsat"][i],
                v["vth"][i],
                v["cgg"][i] * 1e15 / WIDTH,
                gm / (2 * np.pi * v["cgg"][i]) * 1e-9 if v["cgg"][i] > 0 else 0.0,
            ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", nargs="*", default=list(kit.CORNERS))
    parser.add_argument("--devices", nargs="*", default=list(DEVICES))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for device in args.devices:
        for corner in args.corners:
            with tempfile.TemporaryDirectory() as workdir:
                table = list(rows(device, corner, workdir))
            if len(table) < 50:
                sys.exit(f"gmid_tables: only {len(table)} rows for {device} {corner}")
            target = out / f"{device}_{corner}.csv"
            kit.write_table(target, COLUMNS, table)
            print(f"{target}: {len(table)} rows")


if __name__ == "__main__":
    main()
