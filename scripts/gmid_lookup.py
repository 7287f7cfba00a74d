#!/usr/bin/env python3
"""Read a gm/ID table at one length and gm/ID (or VGS) by interpolation."""

import argparse
import csv
import sys

import numpy as np


def load(path, length):
    with open(path) as handle:
        rows = [r for r in csv.DictReader(handle) if abs(float(r["l_um"]) - length) < 1e-9]
    if not rows:
        sys.exit(f"gmid_lookup: no rows at l={length} in {path}")
    return {k: np.array([float(r[k]) for r in rows]) for k in rows[0]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("length", type=float)
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--gm-id", type=float)
    group.add_argument("--vgs", type=float)
    args = parser.parse_args()
    t = load(args.table, args.length)
    if args.gm_id is not None:
        # gm/ID falls monotonically with VGS above weak inversion
        order = np.argsort(t["gm_id"])
        key, x = t["gm_id"][order], args.gm_id
        t = {k: v[order] for k, v in t.items()}
    else:
        key, x = t["vgs"], args.vgs
    if not key.min() <= x <= key.max():
        sys.exit(f"gmid_lookup: {x} outside {key.min():.3g}..{key.max():.3g}")
    for name, values in t.items():
        print(f"{name} = {np.interp(x, key, values):.4g}")


if __name__ == "__main__":
    main()
