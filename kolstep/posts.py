"""Posts of the kolstep benches: read what a deck wrote in SIGNOFF_DIR and print figures."""

import os
import sys
from pathlib import Path

import numpy as np

from kolstep import measure
from kolstep.measure import MeasureError
from kolstep.spicefile import read_print, read_wrdata


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def gray_to_code(steps):
    steps = np.asarray(steps, dtype=float)
    if np.any(steps != np.round(steps)) or np.any(steps < 0):
        raise MeasureError("sweep steps are not whole non-negative numbers")
    steps = steps.astype(int)
    return steps ^ (steps >> 1)


def linearity(folder):
    table = read_print(folder / "linearity.txt", ["gray", "iout"])
    codes = gray_to_code(table["gray"])
    order = np.argsort(codes, kind="stable")
    result = measure.linearity(codes[order], table["iout"][order])
    figure("dnl_min_lsb", result["dnl_min_lsb"])
    figure("dnl_max_lsb", result["dnl_max_lsb"])
    figure("inl_max_lsb", result["inl_max_lsb"])
    figure("lsb_ua", 1e6 * result["lsb"])
    figure("codes_checked", result["codes_checked"])


def dc_currents(path):
    table = read_print(path, ["codes_dc", "idc"])
    codes = table["codes_dc"]
    if np.any(codes != np.round(codes)) or len(set(codes)) != len(codes):
        raise MeasureError(f"{path}: codes are not distinct integers")
    return {int(c): float(i) for c, i in zip(codes, table["idc"])}


def dc_of(dc, code):
    if code not in dc:
        raise MeasureError(f"no DC current for code {code}")
    return dc[code]


def edge_time(time, bit, nominal, direction, window=50e-9):
    """50% crossing of a code bit within a window after its nominal edge."""
    level = 0.5 * bit.max()
    if not level > 0.3:
        raise MeasureError("code bit never rises")
    inside = np.nonzero((time >= nominal - 1e-9) & (time <= nominal + window))[0]
    if inside.size < 2:
        raise MeasureError(f"no samples near the edge at {1e9 * nominal:.0f} ns")
    for k in inside[:-1]:
        a, b = bit[k] - level, bit[k + 1] - level
        if (direction > 0 and a < 0 <= b) or (direction < 0 and a > 0 >= b):
            return time[k] + (time[k + 1] - time[k]) * a / (a - b)
    raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} bit edge within {1e9 * window:.0f} ns of {1e9 * nominal:.0f} ns")


# name, bit column, direction, nominal edge, new code, end of window
SETTLING_EDGES = [
    ("settle_0_127_ns", "v(b6)", 1, 1.5e-6, 127, 3.0e-6),
    ("settle_127_0_ns", "v(b6)", -1, 3.0e-6, 0, 4.5e-6),
    ("settle_ns", "v(b6)", 1, 6.5e-6, 64, 8.0e-6),
    ("settle_24_12_ns", "v(b4)", -1, 9.5e-6, 12, 11.0e-6),
]


def settling(folder):
    dc = dc_currents(folder / "settling_dc.txt")
    lsb = measure.lsb_of(dc_of(dc, 0), dc_of(dc, 127))
    wave = read_wrdata(folder / "settling.txt", ["i(vsense)", "v(b6)", "v(b4)"])
    time, current = wave["_scale"], wave["i(vsense)"]
    for name, bit, direction, nominal, code, end in SETTLING_EDGES:
        t_edge = edge_time(time, wave[bit], nominal, direction)
        keep = (time >= nominal - 20e-9) & (time < end - 1e-9)
        figure(name, 1e9 * measure.settle_time(time[keep], current[keep], t_edge, dc_of(dc, code), lsb))
    figure("edges_checked", len(SETTLING_EDGES))
    figure("lsb_ua", 1e6 * lsb)


# code and end of step of every judged level: the RESET pulse, then the SET staircase
WRITE_LEVELS = [(127, 1.5e-6)] + [(code, 2.5e-6 + 0.5e-6 * k) for k, code in enumerate([96, 84, 72, 60, 48, 36, 24, 12])]
RESET_FALL = 1.5e-6


def write(folder):
    dc = dc_currents(folder / "write_dc.txt")
    lsb = measure.lsb_of(dc_of(dc, 0), dc_of(dc, 127))
    wave = read_wrdata(folder / "write.txt", ["i(vsense)", "v(b6)", "v(b3)"])
    time, current = wave["_scale"], wave["i(vsense)"]
    if time[-1] < WRITE_LEVELS[-1][1]:
        raise MeasureError(f"run ends at {1e9 * time[-1]:.0f} ns, before the last level")
    # judge each level just before the edge that ends it
    levels = [(code, end - 1e-9) for code, end in WRITE_LEVELS]
    results = measure.write_levels(time, current, levels, dc, lsb)
    for result in results:
        figure(f"level_{result['code']}_error_lsb", result["error_lsb"])
    t_fall = edge_time(time, wave["v(b6)"], RESET_FALL, -1)
    figure("levels_missed", sum(r["missed"] for r in results))
    figure("levels_checked", len(results))
    figure("worst_level_error_lsb", max(abs(r["error_lsb"]) for r in results))
    figure("reset_fall_ns", 1e9 * measure.fall_time(time, current, t_fall, dc_of(dc, 127), dc_of(dc, 0)))


def rising_edges(time, signal, level):
    above = signal > level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return time[k] + (time[k + 1] - time[k]) * (level - signal[k]) / (signal[k + 1] - signal[k])


TRIM_BITS = ["v(trim_code4)", "v(trim_code3)", "v(trim_code2)", "v(trim_code1)", "v(trim_code0)"]
TRIAL_PERIODS = 12


def trim(folder):
    wave = read_wrdata(folder / "trim.txt", ["i(vsense)", "v(clk)", "v(trim_start)", "v(trim_done)"] + TRIM_BITS)
    time, current = wave["_scale"], wave["i(vsense)"]
    level = 0.5 * wave["v(clk)"].max()
    clocks = rising_edges(time, wave["v(clk)"], level)
    starts = rising_edges(time, wave["v(trim_start)"], level)
    if starts.size != 1:
        raise MeasureError(f"{starts.size} start pulses, 1 expected")
    taken = clocks[clocks > starts[0]]
    if taken.size == 0:
        raise MeasureError("no clock edge after the start pulse")
    t_search = taken[0]
    dones = rising_edges(time, wave["v(trim_done)"], level)
    dones = dones[dones > t_search]
    if dones.size == 0:
        raise MeasureError("trim_done never rose after the start")
    t_done = dones[0]
    decisions = np.count_nonzero((clocks > t_search) & (clocks < t_done))
    if decisions != TRIAL_PERIODS:
        raise MeasureError(f"trim_done rose after {decisions} clock periods, {TRIAL_PERIODS} expected (six trials)")
    if time[-1] - t_done < 1.5e-6:
        raise MeasureError("run ends less than 1.5 us after trim_done")
    before = (time > t_search - 0.6e-6) & (time < t_search - 0.1e-6)
    final = time > time[-1] - 0.2e-6
    if np.count_nonzero(before) < 10 or np.count_nonzero(final) < 10:
        raise MeasureError("too few samples to average the full-scale current")
    code = 0
    for name in TRIM_BITS:
        bit = wave[name][final]
        if bit.min() < level < bit.max():
            raise MeasureError(f"{name} moves during the final window")
        code = 2 * code + int(bit.mean() > level)
    figure("fs_untrimmed_ua", 1e6 * current[before].mean())
    figure("fs_ua", 1e6 * current[final].mean())
    figure("code", code)
    figure("trim_periods", decisions)
    figure("trim_done_us", 1e6 * (t_done - t_search))


POSTS = {"linearity": linearity, "settling": settling, "write": write, "trim": trim}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m kolstep.posts {{{'|'.join(POSTS)}}}", file=sys.stderr)
        return 2
    try:
        POSTS[argv[0]](run_dir())
    except MeasureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
