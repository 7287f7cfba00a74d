#!/usr/bin/env python3
"""Opened netlists for the loop benches, and the table of their figures."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# cell, gate cuts (instances, net, new net), nets that become ports
CUTS = {
    "kolstep_bias": ([([f"xmr{k}" for k in range(1, 5)], "iref", "iref_gate"),
                      (["xmp0"], "pref", "pref_gate")], ["pref"]),
    "kolstep_trim": ([([f"xmd{k}" for k in range(1, 47)], "trimref", "trimref_gate")], []),
    "kolstep_mirror": ([(["xmin"], "gin", "gin_gate")], ["gin"]),
    "kolstep_clamp": ([(["xlsp1"], "shift_off", "shift_off_gate"), (["xlsr"], "unpowered", "unpowered_gate")],
                      ["shift_off", "unpowered"]),
    "kolstep_comparator": ([(["xmkeep"], "xb", "xb_gate"), (["xmshift"], "o2", "o2_gate")], ["xb"]),
}


def logical_lines(text):
    """Lines with their continuations joined and end-of-line comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_cell(cell, cuts, exposed):
    """The cell's schematic with each listed gate moved onto a net of its own, as a new subcircuit."""
    source = ROOT / "spice" / f"{cell}.spice"
    lines = logical_lines(source.read_text())
    heads = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or not ends:
        raise SystemExit(f"loops: {source} holds no single .subckt {cell}")
    head = heads[0]
    end = min(k for k in ends if k > head)
    ports = lines[head].split()[2:]
    body = lines[head + 1:end]

    nets = set()
    for line in body:
        fields = line.split()
        if fields and fields[0][0].lower() in "xmcr":
            nets.update(f for f in fields[1:] if "=" not in f)
    for net in exposed:
        if net in ports or net not in nets:
            raise SystemExit(f"loops: {cell} has no inner net {net}")

    cut_count = 0
    for instances, net, new_net in cuts:
        for instance in instances:
            matches = [k for k, line in enumerate(body) if line.split()[:1] == [instance]]
            if len(matches) != 1:
                raise SystemExit(f"loops: {cell} holds {len(matches)} instances named {instance}")
            fields = body[matches[0]].split()
            if not re.match(r"sky130_fd_pr__[np]fet_", fields[5]) or fields[2] != net:
                raise SystemExit(f"loops: {cell}.{instance} is not a transistor with its gate on {net}")
            fields[2] = new_net
            body[matches[0]] = " ".join(fields)
            cut_count += 1

    new_ports = ports + exposed + [new_net for _, _, new_net in cuts]
    opened = [f".subckt {cell}_open " + " ".join(new_ports)] + body + [f".ends {cell}_open"]
    return "\n".join(opened) + "\n", cut_count


def write_netlists(out):
    out.mkdir(parents=True, exist_ok=True)
    for cell, (cuts, exposed) in CUTS.items():
        text, count = open_cell(cell, cuts, exposed)
        expected = sum(len(instances) for instances, _, _ in cuts)
        if count != expected:
            raise SystemExit(f"loops: {cell}: {count} gates cut, {expected} expected")
        (out / f"{cell}_open.spice").write_text(text)
        print(f"loops: {out / (cell + '_open.spice')}, {count} gates cut")


LOOPS = {
    "iref": ("bias", "reference input: xmr1 to xmr4, cascode xmcr, nets iref, nref"),
    "pref": ("bias", "cascode bias source input: xmp0, cascode xmpc0, nets pref, pmid0"),
    "trimref": ("trim DAC", "reference side: xmd1 to xmd46, cascode xmcd, nets trimref, dref"),
    "ir": ("array", "input diode xdiode, replica switch xreplica, cascode xcasi, nets ir, din, dtop"),
    "iin": ("mirror", "input xmin on its own gate gin, cascode xcin, follower xnf, nets iin, din, gin"),
}
CASES = ["low", "mid", "high"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
BENCHES = ["loop_gain", "loop_shifter", "loop_keeper"]
LATCHES = {
    "loop_shifter": ("shift_off", ["wr_low", "wr_high", "window", "unpowered", "hold"], ["shift_on", "shift_off", "gate"]),
    "loop_keeper": ("xb", ["input_low", "input_high", "window"], ["x", "xb", "cmp"]),
}
# state of the returned net expected in each case: low, high, or both
EXPECTED_STATES = {"wr_low": "low", "wr_high": "high", "window": "both", "unpowered": "low", "hold": "both",
                   "input_low": "low", "input_high": "high"}
PHASE_MARGIN_MIN = 45
OVERSHOOT_MAX = 0.05
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)$")


def read_run(runs, bench, corner, problems):
    """Figures that one run printed, or an empty dict with the reason added to problems."""
    folder = runs / f"loops_{bench}_{corner}"
    code = runs / f"loops_{bench}_{corner}.rc"
    if not code.is_file():
        problems.append(f"{bench} at {corner}: no exit code, the run did not finish")
    elif code.read_text().strip() != "0":
        problems.append(f"{bench} at {corner}: signoff sim exited {code.read_text().strip()}")
    log = folder / "spec" / bench / corner / "run.log"
    if not log.is_file():
        problems.append(f"{bench} at {corner}: no run log {log}")
        return {}
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith(("Error", "Warning from checkvalid")) or " Error:" in line:
            problems.append(f"{bench} at {corner}: ngspice reported {line.strip()!r}")
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                problems.append(f"{bench} at {corner}: unreadable figure {line.strip()!r}")
    return figures


def need(figures, name, bench, corner, problems):
    value = figures.get(name)
    if value is None or value != value:
        problems.append(f"{bench} at {corner}: no figure {name}")
        return None
    return value


def need_all(figures, prefix, names, bench, corner, problems):
    """The figures prefix_name for every name, or None when any is missing."""
    values = [need(figures, f"{prefix}_{n}", bench, corner, problems) for n in names]
    return None if None in values else values


def collect(runs, report):
    problems = []
    findings = []
    runs_read = {(b, c): read_run(runs, b, c, problems) for b in BENCHES for c in CORNERS}

    # linear loops
    rows = []
    worst = {}
    for loop, (block, _) in LOOPS.items():
        for case in CASES:
            for corner in CORNERS:
                figures = runs_read[("loop_gain", corner)]
                values = need_all(figures, f"{loop}_{case}", ("ua", "t0_db", "t0_deg", "crossings", "fc_khz", "pm_deg"),
                                  "loop_gain", corner, problems)
                if values is None:
                    continue
                current, gain, phase, crossings, fc, pm = values
                if crossings != 1:
                    problems.append(f"{loop} {case} at {corner}: {crossings:g} crossings of unity gain")
                if gain < 20 or abs(phase) > 45:
                    problems.append(f"{loop} {case} at {corner}: low-frequency loop gain {gain:.1f} dB "
                                    f"at {phase:.1f} deg is no negative feedback loop")
                if pm < PHASE_MARGIN_MIN:
                    findings.append(f"{loop} {case} at {corner}: phase margin {pm:.1f} deg at {fc:.4g} kHz")
                rows.append((loop, case, corner, current, gain, fc, pm))
                if loop not in worst or pm < worst[loop][0]:
                    worst[loop] = (pm, fc, case, corner, current)
    for corner in CORNERS:
        checked = runs_read[("loop_gain", corner)].get("loops_checked")
        if checked != len(LOOPS) * len(CASES):
            problems.append(f"loop_gain at {corner}: {checked} loops checked, {len(LOOPS) * len(CASES)} expected")

    # latches
    latch_rows = []
    edge_rows = []
    for bench, (net, cases, nets) in LATCHES.items():
        for corner in CORNERS:
            figures = runs_read[(bench, corner)]
            rail = need(figures, "rail_v", bench, corner, problems) or float("nan")
            window = need(figures, "window_mv", bench, corner, problems)
            trips = [need(figures, n, bench, corner, problems) for n in ("trip_up", "trip_down")]
            if figures.get("cases_checked") != len(cases):
                problems.append(f"{bench} at {corner}: {figures.get('cases_checked')} cases checked, {len(cases)} expected")
            for case in cases:
                values = need_all(figures, case, ("states", "unstable", "state_low_v", "state_high_v"),
                                  bench, corner, problems)
                if values is None:
                    continue
                states, unstable, low, high = values
                kind = EXPECTED_STATES[case]
                # a window narrower than two sweep steps is no hysteresis, and the input alone sets the state
                if case == "window" and (window is None or window < 2):
                    kind = "one"
                if kind == "both":
                    good = states == 2 and unstable == 1 and low < rail / 2 < high
                elif kind == "one":
                    good = states == 1 and unstable == 0
                else:
                    level = low if kind == "low" else high
                    good = states == 1 and unstable == 0 and (level < rail / 2) == (kind == "low")
                if not good:
                    problems.append(f"{bench} {case} at {corner}: {states:g} stable and {unstable:g} unstable "
                                    f"states at {low:.3g} and {high:.3g} V, {kind} expected")
                latch_rows.append((bench, case, corner, states, unstable, low, high, window, trips))
            for edge in ("rise", "fall"):
                for name in nets:
                    values = need_all(figures, f"{name}_{edge}", ("swing_v", "crossings", "overshoot_mv", "settle_ns"),
                                      bench, corner, problems)
                    if values is None:
                        continue
                    swing, crossings, overshoot, settle = values
                    if crossings != 1 or abs(swing) < 0.8 * rail:
                        problems.append(f"{bench} {name} {edge} at {corner}: swing {swing:.3g} V, "
                                        f"{crossings:g} crossings of mid-swing")
                    if overshoot > OVERSHOOT_MAX * 1000 * abs(swing):
                        problems.append(f"{bench} {name} {edge} at {corner}: {overshoot:.3g} mV past the settled level")
                    edge_rows.append((bench, name, edge, corner, swing, crossings, overshoot, settle))

    # report
    lines = ["# Loops of the analog core", ""]
    if findings:
        lines += ["**Phase margin under 45 degrees:**", ""] + [f"- {f}" for f in findings] + [""]
    lines += [
        "Loop gain by double injection (Tian's form of Middlebrook's method) at the cut gates of each "
        "loop, on the schematics: the bias, trim DAC and mirror cells opened by `scripts/loops.py`, and "
        "the ladder and cascode cells included directly. Runs in `build/signoff/loops_<bench>_<corner>`.",
        "",
        "| Loop | Block | Devices and nets |",
        "|---|---|---|",
    ]
    lines += [f"| {loop} | {block} | {text} |" for loop, (block, text) in LOOPS.items()]
    lines += ["", "| Loop | Lowest margin (deg) | Crossover there (kHz) | Case | Corner | Current (uA) |",
              "|---|---|---|---|---|---|"]
    for loop, (pm, fc, case, corner, current) in worst.items():
        lines.append(f"| {loop} | {pm:.1f} | {fc:.4g} | {case} | {corner} | {current:.3g} |")
    lines += ["", "| Loop | Case | Corner | Current (uA) | Loop gain at 1 Hz (dB) | Crossover (kHz) | Phase margin (deg) |",
              "|---|---|---|---|---|---|---|"]
    for loop, case, corner, current, gain, fc, pm in rows:
        lines.append(f"| {loop} | {case} | {corner} | {current:.3g} | {gain:.1f} | {fc:.4g} | {pm:.1f} |")
    lines += ["", "| Latch | Case | Corner | Stable | Unstable | Stable states of the return (V) | Trip up, down (V) | Window (mV) |",
              "|---|---|---|---|---|---|---|---|"]
    for bench, case, corner, states, unstable, low, high, window, trips in latch_rows:
        bench = f"{bench} ({LATCHES[bench][0]})"
        where = f"{low:.3g}" if states == 1 else f"{low:.3g}, {high:.3g}"
        trip_text = ", ".join("missing" if t is None else f"{t:.4g}" for t in trips)
        window_text = "missing" if window is None else f"{window:.4g}"
        lines.append(f"| {bench} | {case} | {corner} | {states:g} | {unstable:g} | {where} | {trip_text} | {window_text} |")
    lines += ["", "| Latch | Net | Edge | Corner | Swing (V) | Crossings | Overshoot (mV) | Settling to 2% (ns) |",
              "|---|---|---|---|---|---|---|---|"]
    for bench, name, edge, corner, swing, crossings, overshoot, settle in edge_rows:
        lines.append(f"| {bench} | {name} | {edge} | {corner} | {swing:.3g} | {crossings:g} | {overshoot:.3g} | {settle:.3g} |")
    if problems:
        lines += ["", "## Checks that failed", ""] + [f"- {p}" for p in problems]
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")

    expected_rows = len(LOOPS) * len(CASES) * len(CORNERS)
    print(f"loops: {len(rows)} of {expected_rows} loop cases, {len(latch_rows)} latch cases, "
          f"{len(edge_rows)} edges read; report in {report}")
    for text in findings:
        print(f"loops: PHASE MARGIN UNDER {PHASE_MARGIN_MIN} DEG: {text}", file=sys.stderr)
    for text in problems:
        print(f"loops: {text}", file=sys.stderr)
    if problems or findings or len(rows) != expected_rows:
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    netlists = commands.add_parser("netlists", help="write the opened cells")
    netlists.add_argument("--out", type=Path, default=ROOT / "build/loops")
    table = commands.add_parser("collect", help="read the runs' figures into one report")
    table.add_argument("--runs", type=Path, default=ROOT / "build/signoff")
    table.add_argument("--report", type=Path, default=ROOT / "build/reports/loops.md")
    args = parser.parse_args()
    if args.command == "netlists":
        write_netlists(args.out)
        return 0
    return collect(args.runs, args.report)


if __name__ == "__main__":
    sys.exit(main())
