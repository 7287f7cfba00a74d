#!/usr/bin/env python3
"""Collect the row figures of the crossing-corner runs into one table with their margins."""

import argparse
import csv
import itertools
import math
import re
import sys
import tomllib
from pathlib import Path

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<case>(?: \w+=[^\s:]+)*): (?P<figures>.*)$")


def case_key(where):
    """Corner and parameter values of a where string, in a form that ignores order and number format."""
    corner, *pairs = where.split(",")[0].split()
    values = []
    for pair in pairs:
        name, value = pair.split("=", 1)
        values.append((name, float(value)))
    return corner, frozenset(values)


def expected_cases(row, corner):
    at = row.get("at", {})
    names = sorted(at)
    values = [at[n] if isinstance(at[n], list) else [at[n]] for n in names]
    return [corner + "".join(f" {n}={v}" for n, v in zip(names, combo))
            for combo in itertools.product(*values)]


def read_values(path):
    found = {}
    if not path.is_file():
        return found
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            # a sampled row reads "corner, sigma of 20 samples"
            found[(record["row"], case_key(record["where"]))] = record
    return found


def margin_of(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def unjudged_figures(log, judged):
    """Figures printed on the summary lines of one run log that no row judges."""
    lines = []
    if not log.is_file():
        return lines
    for text in log.read_text(errors="replace").splitlines():
        match = SUMMARY.match(text)
        if not match or match["bench"] == "row":
            continue
        pairs = [p.split("=", 1) for p in match["figures"].split(", ") if "=" in p]
        kept = [f"{name}={value}" for name, value in pairs if f"{match['bench']}.{name}" not in judged]
        if kept:
            where = match["corner"] + match["case"]
            lines.append((match["bench"], where, ", ".join(kept)))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, help="folder that holds BENCH_CORNER run folders and logs")
    parser.add_argument("--report", required=True)
    parser.add_argument("--sampled", nargs="*", default=[], help="benches run with mismatch samples")
    parser.add_argument("--pairs", nargs="+", required=True,
                        help="the runs that were made, as BENCH:CORNER or BENCH:CORNER:SAMPLES")
    args = parser.parse_args()

    config = tomllib.loads(Path(args.config).read_text())
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    runs = Path(args.runs)

    # corners at which each bench was run
    bench_corners = {bench: [] for bench in benches}
    for pair in args.pairs:
        bench, corner = pair.split(":")[:2]
        if bench not in bench_corners or corner not in corners:
            sys.exit(f"crossings: run {pair} names a bench or corner that {args.config} does not hold")
        bench_corners[bench].append(corner)
    ran = [(bench, corner) for bench in benches for corner in corners if corner in bench_corners[bench]]
    idle = [bench for bench in benches if not bench_corners[bench]]
    if idle:
        sys.exit("crossings: no run of " + ", ".join(idle) + ", so their rows would go unread")

    # expected entries
    expected = []
    left_out = []
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            sys.exit(f"crossings: row {row['name']} reads {row['figure']}, but {bench} is no bench here")
        if "samples" in row and bench not in args.sampled:
            left_out.append(row["name"])
            continue
        # a row is read at the corners of its bench's runs, and a corner of its own that was
        # not run stays missing
        for corner in row.get("corners", bench_corners[bench]):
            for where in expected_cases(row, corner):
                expected.append((bench, corner, where, row))

    # values and exit codes of each run
    values = {}
    errors = []
    for bench, corner in ran:
        folder = runs / f"{bench}_{corner}"
        values[(bench, corner)] = read_values(folder / "spec" / "values.csv")
        code = runs / f"{bench}_{corner}.rc"
        if not code.is_file():
            errors.append(f"{bench} at {corner}: no exit code, the run did not finish")
        elif code.read_text().strip() not in ("0", "1"):
            errors.append(f"{bench} at {corner}: signoff sim exited {code.read_text().strip()}")

    # margins
    table = []
    missing = []
    missed = []
    for bench, corner, where, row in expected:
        record = values.get((bench, corner), {}).get((row["name"], case_key(where)))
        value = None
        if record is not None:
            try:
                value = float(record["value"])
            except ValueError:
                value = None
        if value is None or not math.isfinite(value):
            missing.append(f"{row['name']} at {where}")
            table.append((row, where, "missing", "", "", "missing"))
            continue
        margin = margin_of(row, value)
        if row.get("stretch"):
            status = "stretch, met" if margin >= 0 else "stretch, missed"
        elif margin >= 0:
            status = "met"
        else:
            status = "missed"
            missed.append(f"{row['name']} at {where}: {value:.5g} {row.get('unit', '')}".rstrip())
        table.append((row, where, f"{value:.5g}", f"{margin:.4g}", record["netlist"], status))

    # report
    judged = {row["figure"] for row in config["spec"]}
    lines = [
        "# Crossing corners",
        "",
        f"Configuration `{args.config}`, runs in `{args.runs}`. "
        f"{len(expected)} figures expected, {len(expected) - len(missing)} read, "
        f"{len(missed)} missed, {len(missing)} missing.",
        "",
        "| Row | Figure | Corner and case | Value | Unit | Limit | Margin | Netlist | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row, where, value, margin, netlist, status in table:
        lines.append(f"| {row['name']} | {row['figure']} | {where} | {value} | {row.get('unit', '')} "
                     f"| {limit_text(row)} | {margin} | {netlist} | {status} |")
    if left_out:
        lines += ["", "Rows with mismatch samples left out: " + ", ".join(left_out) + "."]
    if errors:
        lines += ["", "## Runs that failed", ""] + [f"- {error}" for error in errors]
    lines += ["", "## Figures without a row", "", "| Bench | Corner and case | Figures |", "|---|---|---|"]
    for bench, corner in ran:
        for name, where, figures in unjudged_figures(runs / f"{bench}_{corner}.log", judged):
            lines.append(f"| {name} | {where} | {figures} |")
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")

    print(f"crossings: {len(expected)} figures expected, {len(expected) - len(missing)} read, "
          f"{len(missed)} missed, {len(missing)} missing; report in {report}")
    for text in errors:
        print(f"crossings: {text}", file=sys.stderr)
    for text in missing:
        print(f"crossings: missing {text}", file=sys.stderr)
    for text in missed:
        print(f"crossings: missed {text}", file=sys.stderr)
    if not expected or missing or errors or missed:
        sys.exit(1)


if __name__ == "__main__":
    main()
