"""Posts of the kolstep benches: read what a deck wrote in SIGNOFF_DIR and print figures."""

import os
import re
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


STEPPING = re.compile(r"^Note: Starting (dynamic gmin|true gmin|source) stepping", re.M)


def linearity(folder):
    table = read_print(folder / "linearity.txt", ["gray", "iout", "drive_error"])
    codes = gray_to_code(table["gray"])
    order = np.argsort(codes, kind="stable")
    result = measure.linearity(codes[order], table["iout"][order])
    # the output at code 0 from the sweep itself: whatever the mirror input carries with no code
    zero = table["iout"][order][0]
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: missing")
    figure("dnl_min_lsb", result["dnl_min_lsb"])
    figure("dnl_max_lsb", result["dnl_max_lsb"])
    figure("inl_max_lsb", result["inl_max_lsb"])
    figure("lsb_ua", 1e6 * result["lsb"])
    figure("codes_checked", result["codes_checked"])
    figure("zero_ua", 1e6 * zero)
    figure("drive_error_mv", 1e3 * float(table["drive_error"].max()))
    figure("gmin_steppings", len(STEPPING.findall(log.read_text(errors="replace"))))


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
    """50% crossing of a logic signal within a window after its nominal edge."""
    level = 0.5 * bit.max()
    if not level > 0.3:
        raise MeasureError("logic signal never rises")
    return measure.crossing(time, bit, level, direction, nominal - 1e-9, nominal + window)


# name, bit column, direction, nominal edge, new code, end of window
SETTLING_EDGES = [
    ("settle_0_127_ns", "v(b6)", 1, 1.5e-6, 127, 3.0e-6),
    ("settle_127_0_ns", "v(b6)", -1, 3.0e-6, 0, 5.5e-6),
    ("settle_ns", "v(b6)", 1, 7.5e-6, 64, 9.0e-6),
    ("settle_24_12_ns", "v(b4)", -1, 10.5e-6, 12, 12.0e-6),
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
    figure("reset_fall_ns", 1e9 * measure.transition_time(time, current, t_fall, dc_of(dc, 127), dc_of(dc, 0)))


# fast write: rising wr_en of each pulse and its code, then the SET staircase with wr_en high
PULSES = [(0.8e-6, 127), (2.1e-6, 96), (2.8e-6, 112), (3.5e-6, 127), (4.8e-6, 12)]
PULSE_WIDTH = 50e-9
PLATEAU_AT = 40e-9
SET_START = 4.9e-6
SET_LEVELS = [(code, SET_START + 0.5e-6 * (k + 1)) for k, code in enumerate([96, 84, 72, 60, 48, 36, 24, 12])]
SET_END = SET_LEVELS[-1][1]
PULSE_RUN_END = 9.1e-6
RESET_RUN_END = 1.0e-6
# the current left is read from this long after a falling wr_en, up to 1 ns before the next rising one,
# and the level that a fall ends at is its mean up to LEFT_SETTLED, ahead of the next code edge
LEFT_FROM = 20e-9
LEFT_SETTLED = 45e-9
BITLINE_LOW = 0.1
# one pulse at code 127 into a cell at the compliance edge, against an ideal source into the same
# cell with 2 pF of bit line and 0.3 pF of pin
EDGE_ON = 0.1e-6
EDGE_RUN_END = 0.2e-6
EDGE_FARAD = 2.3e-12


def wr_en_edge(time, wr_en, nominal, direction):
    """50% crossing of wr_en near its nominal edge; the kit buffer adds well under 10 ns."""
    return edge_time(time, wr_en, nominal, direction, window=10e-9)


def edge_count(wr_en, direction):
    level = 0.5 * wr_en.max()
    above = wr_en > level
    return int(np.count_nonzero(~above[:-1] & above[1:] if direction > 0 else above[:-1] & ~above[1:]))


def pulse_edge(time, current, wr_en, t_edge, direction, start, end, t_to):
    """Transition time and 50% delay of the cell current after a wr_en edge."""
    swing = measure.transition_time(time, current, t_edge, start, end, t_to)
    lag = measure.delay(time, wr_en, current, t_edge - 1e-9, 0.5 * wr_en.max(), 0.5 * (start + end), direction, t_to)
    return swing, lag


def reset_pulse_set(folder):
    dc = dc_currents(folder / "reset_pulse_dc.txt")
    lsb = measure.lsb_of(dc_of(dc, 0), dc_of(dc, 127))
    wave = read_wrdata(folder / "reset_pulse.txt", ["icell", "v(wr_en)"])
    time, current, wr_en = wave["_scale"], wave["icell"], wave["v(wr_en)"]
    if time[-1] < PULSE_RUN_END - 1e-9:
        raise MeasureError(f"run ends at {1e9 * time[-1]:.0f} ns, {1e9 * PULSE_RUN_END:.0f} ns needed")
    edges = len(PULSES) + 1
    for direction in (1, -1):
        if edge_count(wr_en, direction) != edges:
            raise MeasureError(f"wr_en has {edge_count(wr_en, direction)} {'rising' if direction > 0 else 'falling'} edges, {edges} expected")

    rises, falls, delays_on, delays_off, plateaus, left = [], [], [], [], [], []
    t_left = time[0] + LEFT_FROM
    for number, (nominal, code) in enumerate(PULSES, 1):
        t_on = wr_en_edge(time, wr_en, nominal, 1)
        t_off = wr_en_edge(time, wr_en, nominal + PULSE_WIDTH, -1)
        t_next = wr_en_edge(time, wr_en, PULSES[number][0] if number < len(PULSES) else SET_START, 1)
        name = "idle" if number == 1 else f"pulse_{number - 1}"
        left.append(measure.largest_magnitude(time, current, t_left, t_on - 1e-9) / lsb)
        figure(f"{name}_left_lsb", left[-1])

        before = measure.mean_over(time, current, t_on - 11e-9, t_on - 1e-9)
        top = measure.mean_over(time, current, t_off - 11e-9, t_off - 1e-9)
        after = measure.mean_over(time, current, t_off + LEFT_FROM, t_off + LEFT_SETTLED)
        rise, delay_on = pulse_edge(time, current, wr_en, t_on, 1, before, top, t_off)
        fall, delay_off = pulse_edge(time, current, wr_en, t_off, -1, top, after, t_next)
        plateau = measure.plateau_error(time, current, t_on + PLATEAU_AT, dc_of(dc, code), lsb)
        figure(f"pulse_{number}_code", code)
        figure(f"pulse_{number}_rise_ns", 1e9 * rise)
        figure(f"pulse_{number}_fall_ns", 1e9 * fall)
        figure(f"pulse_{number}_delay_on_ns", 1e9 * delay_on)
        figure(f"pulse_{number}_delay_off_ns", 1e9 * delay_off)
        figure(f"pulse_{number}_plateau_error_lsb", plateau)
        rises.append(rise)
        falls.append(fall)
        delays_on.append(delay_on)
        delays_off.append(delay_off)
        plateaus.append(plateau)
        t_left = t_off + LEFT_FROM
    t_set = wr_en_edge(time, wr_en, SET_START, 1)
    left.append(measure.largest_magnitude(time, current, t_left, t_set - 1e-9) / lsb)
    figure(f"pulse_{len(PULSES)}_left_lsb", left[-1])

    # the staircase is judged as the write bench judges it, and ends with wr_en falling
    levels = measure.write_levels(time, current, [(code, end - 1e-9) for code, end in SET_LEVELS], dc, lsb)
    for result in levels:
        figure(f"level_{result['code']}_error_lsb", result["error_lsb"])
    t_off = wr_en_edge(time, wr_en, SET_END, -1)
    top = measure.mean_over(time, current, t_off - 11e-9, t_off - 1e-9)
    after = measure.mean_over(time, current, t_off + LEFT_FROM, t_off + LEFT_SETTLED)
    fall, delay_off = pulse_edge(time, current, wr_en, t_off, -1, top, after, time[-1])
    left.append(measure.largest_magnitude(time, current, t_off + LEFT_FROM, time[-1]) / lsb)
    figure("set_fall_ns", 1e9 * fall)
    figure("set_delay_off_ns", 1e9 * delay_off)
    figure("set_left_lsb", left[-1])
    falls.append(fall)
    delays_off.append(delay_off)

    figure("rise_max_ns", 1e9 * max(rises))
    figure("fall_max_ns", 1e9 * max(falls))
    figure("delay_on_max_ns", 1e9 * max(delays_on))
    figure("delay_off_max_ns", 1e9 * max(delays_off))
    figure("plateau_error_min_lsb", min(plateaus))
    figure("plateau_error_max_lsb", max(plateaus))
    figure("plateau_error_worst_lsb", max(abs(p) for p in plateaus))
    figure("left_max_lsb", max(left))
    figure("levels_missed", sum(r["missed"] for r in levels))
    figure("levels_checked", len(levels))
    figure("worst_level_error_lsb", max(abs(r["error_lsb"]) for r in levels))
    figure("pulses_checked", len(plateaus))
    figure("edges_checked", len(rises) + len(falls))
    figure("left_windows", len(left))
    figure("lsb_ua", 1e6 * lsb)


def reset_pulse_reset(folder):
    wave = read_wrdata(folder / "reset_pulse_reset.txt", ["v(iout)", "v(wr_en)"])
    time, bitline, wr_en = wave["_scale"], wave["v(iout)"], wave["v(wr_en)"]
    if time[-1] < RESET_RUN_END - 1e-9:
        raise MeasureError(f"run ends at {1e9 * time[-1]:.0f} ns, {1e9 * RESET_RUN_END:.0f} ns needed")
    for direction in (1, -1):
        if edge_count(wr_en, direction) != 1:
            raise MeasureError(f"wr_en has {edge_count(wr_en, direction)} {'rising' if direction > 0 else 'falling'} edges, 1 expected")
    nominal = PULSES[0][0]
    t_on = wr_en_edge(time, wr_en, nominal, 1)
    t_off = wr_en_edge(time, wr_en, nominal + PULSE_WIDTH, -1)
    peak = bitline[(time >= t_on) & (time <= t_off)]
    if peak.size < 2:
        raise MeasureError("too few samples in the pulse")
    figure("bitline_peak_v", peak.max())
    figure("bitline_low_ns", 1e9 * measure.time_below(time, bitline, BITLINE_LOW, t_off))
    figure("reset_pulses_checked", 1)


def reset_pulse_edge(folder):
    table = read_print(folder / "reset_pulse_dc.txt", ["codes_dc", "idc", "vdc"])
    if sorted(table["codes_dc"]) != [0, 127]:
        raise MeasureError("DC currents of codes 0 and 127 expected")
    full = int(np.argmax(table["codes_dc"]))
    i_full, v_full = float(table["idc"][full]), float(table["vdc"][full])
    lsb = measure.lsb_of(float(table["idc"][1 - full]), i_full)
    ohm = v_full / i_full
    if not 100 < ohm < 1e5:
        raise MeasureError(f"cell reads {ohm:g} Ohm at code 127")
    wave = read_wrdata(folder / "reset_pulse_edge.txt", ["icell", "v(wr_en)"])
    time, current, wr_en = wave["_scale"], wave["icell"], wave["v(wr_en)"]
    if time[-1] < EDGE_RUN_END - 1e-9:
        raise MeasureError(f"run ends at {1e9 * time[-1]:.0f} ns, {1e9 * EDGE_RUN_END:.0f} ns needed")
    for direction in (1, -1):
        if edge_count(wr_en, direction) != 1:
            raise MeasureError(f"wr_en has {edge_count(wr_en, direction)} {'rising' if direction > 0 else 'falling'} edges, 1 expected")
    t_on = wr_en_edge(time, wr_en, EDGE_ON, 1)
    tau = ohm * EDGE_FARAD
    cell, ideal, t_half = measure.against_rc(time, current, i_full, tau, t_on - 1e-9, t_on + PLATEAU_AT)
    figure("edge_cell_ohm", ohm)
    figure("edge_tau_ns", 1e9 * tau)
    figure("edge_dc_ua", 1e6 * i_full)
    figure("edge_ideal_ua", 1e6 * ideal)
    figure("edge_cell_ua", 1e6 * cell)
    figure("edge_error_lsb", (cell - ideal) / lsb)
    figure("edge_delay_on_ns", 1e9 * (t_half - t_on))
    figure("edge_pulses_checked", 1)
    figure("lsb_ua", 1e6 * lsb)


RECORDS = {"reset_pulse.txt": reset_pulse_set, "reset_pulse_reset.txt": reset_pulse_reset, "reset_pulse_edge.txt": reset_pulse_edge}


def reset_pulse(folder):
    """The SET cell run, the RESET cell run or the compliance edge run, whichever wrote its record."""
    written = [name for name in RECORDS if (folder / name).is_file()]
    if len(written) != 1:
        raise MeasureError(f"{folder}: {len(written)} fast write records, one expected")
    RECORDS[written[0]](folder)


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


POSTS = {"linearity": linearity, "settling": settling, "write": write, "trim": trim, "reset_pulse": reset_pulse}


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
