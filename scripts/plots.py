"""Plots of the datasheet, drawn from fresh signoff sim runs under build/plots."""

import argparse
import re
import shutil
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kolstep import measure  # noqa: E402
from kolstep.measure import MeasureError  # noqa: E402
from kolstep.posts import (PULSE_WIDTH, PULSES, SET_END, SET_LEVELS, TRIM_BITS, WRITE_LEVELS, dc_currents,  # noqa: E402
                           gray_to_code, rising_edges)
from kolstep.spicefile import read_print, read_wrdata  # noqa: E402

CONFIG = "signoff/kolstep.toml"
REPORTS = "signoff/reports/kolstep_reports.toml"
PNG_LIMIT = 150_000
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
REQUIRED = {
    "linearity": ["codes_checked", "dnl_min_lsb", "inl_max_lsb"],
    "write": ["levels_checked", "levels_missed"],
    "trim": ["code", "fs_ua", "fs_untrimmed_ua"],
    "compliance_curve": ["fs_change_pct", "fs_at_0v_ua", "points_checked"],
    "power": ["total_mw", "vdd_mw", "vddio_mw"],
    "reset_pulse": ["pulses_checked", "edges_checked", "rise_max_ns", "fall_max_ns", "left_max_lsb", "lsb_ua"],
}
TESTER_LOAD = 3.0e3
TRIM_VOLTAGE = 1.20


@dataclass
class Run:
    name: str
    config: str
    bench: str
    corner: str
    at: str = ""
    table: str = ""
    folder: Path = None
    netlist: str = ""
    figures: dict = None

    def command(self, out):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner, "--samples", "0", "-j", "1", "--out", str(out)]
        if self.at:
            words += ["--at", self.at]
        return words

    def label(self):
        return f"--corner {self.corner}" + (f" --at {self.at}" if self.at else "")


RUNS = [
    Run("linearity_ff_hot", CONFIG, "linearity", "ff_hot", "trim=14", "linearity.txt"),
    Run("linearity_ss_cold", CONFIG, "linearity", "ss_cold", "trim=14", "linearity.txt"),
    Run("linearity_tt", CONFIG, "linearity", "tt", "trim=14", "linearity.txt"),
    Run("linearity_tt_trim_0", CONFIG, "linearity", "tt", "trim=0", "linearity.txt"),
    Run("linearity_tt_trim_31", CONFIG, "linearity", "tt", "trim=31", "linearity.txt"),
    Run("write_tt", CONFIG, "write", "tt", "", "write.txt"),
    Run("trim_tt", CONFIG, "trim", "tt", "ref_scale=1.0", "trim.txt"),
    Run("compliance_ss_cold", REPORTS, "compliance_curve", "ss_cold", "", "compliance_curve.txt"),
    Run("compliance_tt", REPORTS, "compliance_curve", "tt", "", "compliance_curve.txt"),
    Run("compliance_ff_hot", REPORTS, "compliance_curve", "ff_hot", "", "compliance_curve.txt"),
    Run("power_tt", CONFIG, "power", "tt"),
    Run("power_ss_cold", CONFIG, "power", "ss_cold"),
    Run("power_ff_hot", CONFIG, "power", "ff_hot"),
    Run("reset_pulse_tt", CONFIG, "reset_pulse", "tt", "", "reset_pulse.txt"),
]


def simulate(run, out):
    folder = out / run.name
    log = out / f"{run.name}.log"
    # a run that dies before signoff empties its folder must not leave the last tables to be read
    shutil.rmtree(folder, ignore_errors=True)
    log.unlink(missing_ok=True)
    result = subprocess.run(run.command(folder), cwd=ROOT, capture_output=True, text=True)
    log.write_text(" ".join(run.command(folder)) + "\n" + result.stdout + result.stderr + f"exit {result.returncode}\n")
    return run.name, result.returncode


def run_folder(run, out):
    """The one run folder of a bench, holding its table when it writes one."""
    base = out / run.name / "spec" / run.bench
    folders = [f for f in sorted(base.glob("*")) if f.is_dir() and (f / "run.log").is_file()]
    if run.table:
        folders = [f for f in folders if (f / run.table).is_file()]
    if len(folders) != 1:
        raise MeasureError(f"{base}: {len(folders)} run folders{' with ' + run.table if run.table else ''}, one expected")
    return folders[0]


DRAWN = {"kolstep_array": "array", "kolstep_output": "output stage"}


def netlist_of(folder):
    """Which netlists of the drawn cells the run simulated, from the cells that signoff gave it."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells}: missing")
    lines = cells.read_text().splitlines()
    extracted, schematic = [], []
    for cell, name in DRAWN.items():
        heads = [line for line in lines if line.split()[:2] in (["*", cell], ["*", cell + ","])]
        if len(heads) != 1:
            raise MeasureError(f"{cells}: {len(heads)} headers of {cell}, one expected")
        (extracted if "extracted" in heads[0] else schematic).append(name)
    parts = []
    if extracted:
        parts.append("extracted " + " and ".join(extracted))
    parts.append("schematic " + " and ".join(schematic + ["other blocks"]))
    return ", ".join(parts)


def figures_of(folder):
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    return values


def need(run, *names):
    missing = [n for n in names if n not in run.figures]
    if missing:
        raise MeasureError(f"{run.name}: no figure {', '.join(missing)} in {run.folder}")
    return [run.figures[n] for n in names]


def caption(runs):
    """One line for each config, bench and netlist, listing the corners and settings run."""
    groups = {}
    for run in runs:
        groups.setdefault((run.config, run.bench, run.netlist), []).append(run.label())
    lines = []
    for (config, bench, netlist), labels in groups.items():
        text = f"scripts/plots.py from signoff sim {config} {bench} --samples 0 with {'; '.join(labels)} ({netlist})"
        lines += textwrap.wrap(text, 130, subsequent_indent="    ")
    return "\n".join(lines)


def save(fig, runs, path):
    text = caption(runs)
    lines = text.count("\n") + 1
    fig.text(0.01, 0.01, text, fontsize=7, color="0.3", va="bottom", ha="left")
    fig.tight_layout(rect=(0, 0.025 + 0.025 * lines, 1, 1))
    fig.savefig(path, dpi=100)
    plt.close(fig)
    size = path.stat().st_size
    if size > PNG_LIMIT:
        raise MeasureError(f"{path}: {size} bytes, over {PNG_LIMIT}")
    return size


def linearity_of(run):
    table = read_print(run.folder / run.table, ["gray", "iout"])
    codes = gray_to_code(table["gray"])
    order = np.argsort(codes, kind="stable")
    return measure.linearity(codes[order], table["iout"][order])


def plot_linearity(runs, path):
    styles = {
        "linearity_tt": dict(color="black", lw=1.6, label="tt, trim 14"),
        "linearity_tt_trim_0": dict(color="0.45", lw=0.9, ls="--", label="tt, trim 0"),
        "linearity_tt_trim_31": dict(color="0.45", lw=0.9, ls=":", label="tt, trim 31"),
        "linearity_ss_cold": dict(color="tab:blue", lw=1.0, label="ss_cold, trim 14"),
        "linearity_ff_hot": dict(color="tab:red", lw=1.0, label="ff_hot, trim 14"),
    }
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 6.0), sharex=True)
    codes = np.arange(measure.CODES)
    for run in runs:
        result = linearity_of(run)
        style = styles[run.name]
        top.plot(codes[1:], result["dnl"], **style)
        bottom.plot(codes, result["inl"], **style)
    top.axhline(-0.9, color="tab:orange", lw=0.8)
    top.text(2, -0.85, "DNL limit -0.9 LSB", fontsize=7, color="tab:orange")
    for limit in (-1.0, 1.0):
        bottom.axhline(limit, color="tab:orange", lw=0.8)
    bottom.text(2, 0.9, "INL limit 1.0 LSB, tt", fontsize=7, color="tab:orange", va="top")
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL, endpoint (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 127)
    top.set_title("DNL and INL against code, 128 codes into 2.2 kOhm", fontsize=10)
    top.legend(fontsize=7, ncol=3, loc="upper left")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    return save(fig, runs, path)


def plot_write(run, path):
    wave = read_wrdata(run.folder / run.table, ["i(vsense)"])
    dc = dc_currents(run.folder / "write_dc.txt")
    time, current = wave["_scale"], wave["i(vsense)"]
    lsb = measure.lsb_of(dc[0], dc[127])
    levels = [(code, end - 1e-9) for code, end in WRITE_LEVELS]
    results = measure.write_levels(time, current, levels, dc, lsb)
    if len(results) != len(WRITE_LEVELS):
        raise MeasureError(f"{run.name}: {len(results)} levels judged, {len(WRITE_LEVELS)} expected")

    fig, axis = plt.subplots(figsize=(7.5, 4.2))
    axis.plot(1e6 * time, 1e6 * current, color="black", lw=1.0, label="iout into pcm_cell")
    for (code, at), result in zip(levels, results):
        axis.hlines(1e6 * dc[code], 1e6 * (at - 0.2e-6), 1e6 * at, color="tab:blue", lw=2.0)
        axis.plot(1e6 * at, 1e6 * np.interp(at, time, current), "o", color="tab:red", ms=4)
        axis.annotate(f"{code}\n{result['error_lsb']:+.2f}", (1e6 * at, 1e6 * dc[code]), textcoords="offset points",
                      xytext=(-4, 6), fontsize=7, ha="right")
    axis.plot([], [], color="tab:blue", lw=2.0, label="DC current of the code")
    axis.plot([], [], "o", color="tab:red", ms=4, label="judged sample, error in LSB")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("iout (uA)")
    axis.set_title("RESET pulse and staircase-down SET into a SET cell, tt", fontsize=10)
    axis.set_xlim(0, 1e6 * time[-1])
    axis.set_ylim(-20, 450)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    return save(fig, [run], path)


def trim_codes(wave, level, instants):
    """trim_code read at the given instants, away from the edges where its bits skew."""
    code = np.zeros(len(instants), dtype=int)
    for name in TRIM_BITS:
        code = 2 * code + (np.interp(instants, wave["_scale"], wave[name]) > level)
    return code


def plot_trim(run, path):
    wave = read_wrdata(run.folder / run.table, ["i(vsense)", "v(clk)", "v(trim_start)", "v(trim_done)"] + TRIM_BITS)
    time, current = wave["_scale"], wave["i(vsense)"]
    level = 0.5 * wave["v(clk)"].max()
    clocks = rising_edges(time, wave["v(clk)"], level)
    starts = rising_edges(time, wave["v(trim_start)"], level)
    dones = rising_edges(time, wave["v(trim_done)"], level)
    if starts.size != 1 or dones.size != 1:
        raise MeasureError(f"{run.name}: {starts.size} start and {dones.size} done edges, one each expected")
    t_search = clocks[clocks > starts[0]][0]
    periods = clocks[(clocks > t_search) & (clocks <= dones[0] + 50e-9)]
    if periods.size != 12:
        raise MeasureError(f"{run.name}: trim_done after {periods.size} periods, 12 expected")
    steps = np.concatenate(([time[0]], clocks))
    code = trim_codes(wave, level, steps + 0.25e-6)
    final, fs_ua = need(run, "code", "fs_ua")

    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7.5, 6.2), sharex=True,
                                              gridspec_kw={"height_ratios": [3, 2, 1.4]})
    us = 1e6 * time
    top.plot(us, 1e6 * current, color="black", lw=1.0, label="iout into 3.0 kOhm")
    top.axhline(1e6 * TRIM_VOLTAGE / TESTER_LOAD, color="tab:orange", lw=0.8, label="vtrim / 3.0 kOhm")
    top.set_ylabel("iout (uA)")
    top.legend(fontsize=7, loc="lower right")

    middle.plot(1e6 * np.append(steps, time[-1]), np.append(code, code[-1]), color="tab:blue", lw=1.2,
                drawstyle="steps-post")
    edges = [t_search + k * 2e-6 for k in range(6)]
    for trial, start in enumerate(edges):
        held = code[np.searchsorted(steps, start + 1.5e-6) - 1]
        name = f"{held} + half" if trial == 5 else f"{held}"
        middle.annotate(name, (1e6 * (start + 1e-6), held), textcoords="offset points", xytext=(0, 5),
                        fontsize=7, ha="center")
    middle.set_ylabel("trim_code")
    middle.set_ylim(-2, 33)
    middle.set_yticks([0, 8, 16, 24, 31])

    for offset, name, label in ((0, "v(clk)", "clk"), (1.4, "v(trim_start)", "trim_start"), (2.8, "v(trim_done)", "trim_done")):
        bottom.plot(us, offset + wave[name] / (2 * level), lw=0.8)
        bottom.text(1e6 * time[-1] + 0.1, offset + 0.4, label, fontsize=7, va="center")
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    # from just before trim_start, so that the start pulse and the first trial are in view
    view = starts[0] - 0.5e-6
    bottom.set_xlim(1e6 * view, 1e6 * time[-1])
    shown = current[time > view]
    top.set_ylim(1e6 * shown.min() - 3, 1e6 * shown.max() + 3)
    top.set_title(f"Trim search at tt, reference nominal: code {final:.0f}, {fs_ua:.1f} uA", fontsize=10)
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    return save(fig, [run], path)


def plot_compliance(runs, path):
    colours = {"ss_cold": "tab:blue", "tt": "black", "ff_hot": "tab:red"}
    rails = {"ss_cold": "3.0 V", "tt": "3.3 V", "ff_hot": "3.6 V"}
    fig, axis = plt.subplots(figsize=(7.5, 4.2))
    for run in runs:
        table = read_print(run.folder / run.table, ["vout_v", "iout_a"])
        if table["vout_v"].size < 37 or abs(table["vout_v"][-1] - 1.8) > 1e-6:
            raise MeasureError(f"{run.name}: sweep has {table['vout_v'].size} points to {table['vout_v'][-1]:g} V")
        (change,) = need(run, "fs_change_pct")
        axis.plot(table["vout_v"], 1e6 * table["iout_a"], color=colours[run.corner], lw=1.6 if run.corner == "ss_cold" else 1.0,
                  label=f"{run.corner}, vddio {rails[run.corner]}: {change:.3f}%")
    axis.set_xlabel("output voltage (V)")
    axis.set_ylabel("iout at code 127 (uA)")
    axis.set_xlim(0, 1.8)
    axis.set_title("Full-scale current against output voltage, trim 14", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, title="corner: change over 0 to 1.8 V", title_fontsize=7)
    return save(fig, runs, path)


def reset_cell_folder(run):
    """The RESET cell run that the same simulation left beside the SET cell run."""
    folders = [f for f in sorted(run.folder.parent.glob("*")) if (f / "reset_pulse_reset.txt").is_file()]
    if len(folders) != 1:
        raise MeasureError(f"{run.folder.parent}: {len(folders)} RESET cell runs, one expected")
    return folders[0]


def figures_or_fail(folder, names):
    values = figures_of(folder)
    missing = [n for n in names if n not in values]
    if missing:
        raise MeasureError(f"{folder}: no figure {', '.join(missing)}")
    return values


def plot_reset_pulse(run, path):
    wave = read_wrdata(run.folder / run.table, ["icell", "v(wr_en)"])
    dc = dc_currents(run.folder / "reset_pulse_dc.txt")
    time, current, wr_en = wave["_scale"], wave["icell"], wave["v(wr_en)"]
    if time[-1] < SET_END:
        raise MeasureError(f"{run.name}: run ends before the staircase")
    reset_folder = reset_cell_folder(run)
    reset = read_wrdata(reset_folder / "reset_pulse_reset.txt", ["v(iout)", "icell", "v(wr_en)"])
    shown = [f"pulse_{k}_{n}" for k in (4, 5) for n in ("rise_ns", "fall_ns", "delay_on_ns", "delay_off_ns", "plateau_error_lsb")]
    values = figures_or_fail(run.folder, shown + ["lsb_ua", "left_max_lsb"])
    reset_values = figures_or_fail(reset_folder, ["bitline_low_ns", "bitline_peak_v"])
    lsb = 1e-6 * values["lsb_ua"]
    high = wr_en > 0.5 * wr_en.max()

    fig = plt.figure(figsize=(7.5, 7.4))
    grid = fig.add_gridspec(3, 2, height_ratios=[1.25, 1, 1])
    whole = fig.add_subplot(grid[0, :])
    whole.fill_between(1e6 * time, 0, 1, where=high, transform=whole.get_xaxis_transform(), color="tab:orange",
                       alpha=0.15, lw=0, label="wr_en high")
    whole.plot(1e6 * time, 1e6 * current, color="black", lw=0.9, label="current in the cell's 2.2 kOhm")
    for nominal, code in PULSES:
        whole.annotate(f"{code}", (1e6 * nominal, 1e6 * dc[code]), textcoords="offset points", xytext=(0, 4),
                       fontsize=7, ha="center")
    for code, end in SET_LEVELS:
        whole.annotate(f"{code}", (1e6 * end, 1e6 * dc[code]), textcoords="offset points", xytext=(-4, 4),
                       fontsize=7, ha="right")
    whole.set_xlim(0, 1e6 * time[-1])
    whole.set_ylim(-50, 450)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("cell current (uA)")
    whole.set_title("50 ns pulses at preset codes 127, 96, 112, 127 and 12, then the SET staircase, SET cell, tt",
                    fontsize=10)
    whole.legend(fontsize=7, loc="upper right")

    for column, number in enumerate((4, 5)):
        nominal, code = PULSES[number - 1]
        axis = fig.add_subplot(grid[1, column])
        keep = (time > nominal - 10e-9) & (time < nominal + PULSE_WIDTH + 15e-9)
        ns = 1e9 * (time[keep] - nominal)
        axis.plot(ns, 1e6 * current[keep], color="black", lw=1.0, label="cell current")
        axis.plot(ns, 1e6 * dc[code] * wr_en[keep] / wr_en.max(), color="tab:orange", lw=0.8, label="wr_en, scaled")
        axis.axhline(1e6 * dc[code], color="tab:blue", lw=0.8, ls="--", label="DC current of the code")
        if column == 0:
            axis.legend(fontsize=6, loc="center right")
        axis.set_title(f"code {code}: rise {values[f'pulse_{number}_rise_ns']:.1f} ns, fall {values[f'pulse_{number}_fall_ns']:.2f} ns,\n"
                       f"delays {values[f'pulse_{number}_delay_on_ns']:.1f} and {values[f'pulse_{number}_delay_off_ns']:.1f} ns, "
                       f"{values[f'pulse_{number}_plateau_error_lsb']:+.2f} LSB at 40 ns", fontsize=8)
        axis.set_xlabel("time from wr_en rising (ns)")
        axis.set_ylabel("cell current (uA)")
        axis.grid(alpha=0.3)

    axis = fig.add_subplot(grid[2, 0])
    nominal = PULSES[0][0]
    rtime = reset["_scale"]
    keep = (rtime > nominal - 10e-9) & (rtime < nominal + PULSE_WIDTH + 15e-9)
    ns = 1e9 * (rtime[keep] - nominal)
    axis.plot(ns, reset["v(iout)"][keep], color="black", lw=1.0, label="bit line")
    axis.plot(ns, reset["v(wr_en)"][keep], color="tab:orange", lw=0.8, label="wr_en")
    axis.axhline(0.1, color="tab:red", lw=0.8, ls="--")
    axis.set_title(f"RESET cell, code 127: peak {reset_values['bitline_peak_v']:.2f} V,\n"
                   f"below 0.1 V {reset_values['bitline_low_ns']:.1f} ns after wr_en falls", fontsize=8)
    axis.set_xlabel("time from wr_en rising (ns)")
    axis.set_ylabel("voltage (V)")
    axis.legend(fontsize=7, loc="center left")
    axis.grid(alpha=0.3)
    cell = axis.twinx()
    cell.plot(ns, 1e6 * reset["icell"][keep], color="tab:green", lw=0.8)
    cell.set_ylabel("cell current, 1 MOhm (uA)", color="tab:green", fontsize=8)

    axis = fig.add_subplot(grid[2, 1])
    axis.fill_between(1e6 * time, 0, 1, where=high, transform=axis.get_xaxis_transform(), color="tab:orange",
                      alpha=0.15, lw=0)
    axis.plot(1e6 * time, current / lsb, color="black", lw=0.8)
    for limit in (-1.0, 1.0):
        axis.axhline(limit, color="tab:red", lw=0.8, ls="--")
    axis.set_ylim(-1.5, 1.5)
    axis.set_xlim(0, 1e6 * time[-1])
    axis.set_title(f"current left with wr_en low, largest {values['left_max_lsb']:.2f} LSB", fontsize=8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("cell current (LSB)")
    axis.grid(alpha=0.3)
    return save(fig, [run], path)


def write_figures(runs, path):
    rows = ["| Run | Command | Netlist | Figures |", "|---|---|---|---|"]
    for run in runs:
        shown = ", ".join(f"{k} {v:g}" for k, v in sorted(run.figures.items()))
        command = " ".join(run.command(Path("build/plots") / run.name))
        rows.append(f"| {run.name} | `{command}` | {run.netlist} | {shown} |")
    path.write_text("\n".join(rows) + "\n")


def pulse_only(folder, png):
    """The pulse plot of a reset_pulse run made elsewhere, as make write does."""
    folder = Path(folder).resolve()
    run = Run(folder.name, CONFIG, "reset_pulse", "tt", "", "reset_pulse.txt")
    try:
        run.folder = run_folder(run, folder.parent)
        run.netlist = netlist_of(run.folder)
        run.figures = figures_of(run.folder)
        need(run, *REQUIRED[run.bench])
        png = Path(png)
        png.parent.mkdir(parents=True, exist_ok=True)
        size = plot_reset_pulse(run, png)
    except MeasureError as error:
        raise SystemExit(f"reset_pulse plot: {error}")
    print(f"{png}: {size} bytes")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/plots")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--no-runs", action="store_true", help="plot from the runs already under --out")
    parser.add_argument("--only", choices=sorted({run.bench for run in RUNS}), help="the runs and plots of one bench")
    parser.add_argument("--pulse", nargs=2, metavar=("RUN", "PNG"), help="the pulse plot of a reset_pulse run at tt")
    args = parser.parse_args()
    if args.pulse:
        pulse_only(*args.pulse)
        return
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    runs = [run for run in RUNS if args.only in (None, run.bench)]

    if not args.no_runs:
        with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
            for name, code in pool.map(lambda run: simulate(run, out), runs):
                # a row missed at a corner that it does not name exits 1, so the tables decide
                print(f"{name}: signoff sim exit {code}")
                if code not in (0, 1):
                    raise SystemExit(f"{name}: signoff sim failed, see {out / name}.log")

    failures = 0
    for run in runs:
        try:
            run.folder = run_folder(run, out)
            run.netlist = netlist_of(run.folder)
            run.figures = figures_of(run.folder)
            need(run, *REQUIRED[run.bench])
        except MeasureError as error:
            print(error, file=sys.stderr)
            failures += 1
    if failures:
        raise SystemExit(f"{failures} of {len(runs)} runs unreadable")
    by_name = {run.name: run for run in runs}

    doc = ROOT / args.doc
    plots = [
        ("kolstep_linearity.png", plot_linearity, ("linearity_tt", "linearity_tt_trim_0", "linearity_tt_trim_31",
                                                   "linearity_ss_cold", "linearity_ff_hot")),
        ("kolstep_write.png", plot_write, "write_tt"),
        ("kolstep_trim.png", plot_trim, "trim_tt"),
        ("kolstep_compliance.png", plot_compliance, ("compliance_ss_cold", "compliance_tt", "compliance_ff_hot")),
        ("kolstep_reset_pulse.png", plot_reset_pulse, "reset_pulse_tt"),
    ]
    plots = [(name, draw, names) for name, draw, names in plots
             if all(n in by_name for n in ((names,) if isinstance(names, str) else names))]
    written = 0
    for name, draw, names in plots:
        source = by_name[names] if isinstance(names, str) else [by_name[n] for n in names]
        try:
            size = draw(source, doc / name)
            print(f"{doc.name}/{name}: {size} bytes")
            written += 1
        except MeasureError as error:
            print(f"{name}: {error}", file=sys.stderr)

    # a partial run leaves the list of a whole one alone
    if args.only is None:
        write_figures(runs, out / "figures.md")
        print(f"{args.out}/figures.md: {len(runs)} runs")
    if written != len(plots):
        raise SystemExit(f"{written} of {len(plots)} plots written")


if __name__ == "__main__":
    main()
