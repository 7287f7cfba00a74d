"""Self-checking bench of the trim SAR, co-simulated around the behavioural model."""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kolstep.measure import MeasureError
from kolstep.spicefile import read_wrdata

VDD = 1.8
VDDIO = 3.3
LOAD_OHM = 3.0e3
VTRIM = 1.20
OFFSET = -10e-3
IREF = 10e-6
PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
EDGE = 2e-9
RESET_CODE = 14
SEARCH_PERIODS = 12
TRIM_CODES = 32

# A decision this close to the comparator threshold is left to numerical noise, so a sweep
# point that lands inside it is moved by one step of NUDGE.
GUARD_STEPS = 0.02
NUDGE = 1e-3
CURRENT_TOLERANCE_STEPS = 0.02
DONE_TOLERANCE = 50e-9

SAR_VVP = Path("build/rtl/kolstep_trim_sar.vvp")
MODEL_OSDI = Path("build/va/kolstep.osdi")
NGSPICE_MINUTES = 2
LOG_FAULT = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unknown model|"
                       r"could not find|no such command|unable to open")

OUTPUTS = ["t4", "t3", "t2", "t1", "t0", "half", "done"]


class BenchError(Exception):
    pass


def edge(n):
    return FIRST_EDGE + n * PERIOD


# stimulus and cases

@dataclasses.dataclass
class Search:
    start_edge: float
    label: str


@dataclasses.dataclass
class State:
    time: float
    code: int
    half: int
    done: int
    label: str


@dataclasses.dataclass
class Case:
    name: str
    ref_scale: float
    stop: float
    trim_start: list
    rst_n: list = dataclasses.field(default_factory=lambda: [(0.0, 0), (1.0e-6, 1)])
    trim_load: list = dataclasses.field(default_factory=lambda: [(0.0, 0)])
    trim_in: int = 0
    clock_off: list = dataclasses.field(default_factory=list)
    searches: list = dataclasses.field(default_factory=list)
    states: list = dataclasses.field(default_factory=list)
    note: str = ""


def start_pulse(n):
    return [(0.0, 0), (edge(n) - 0.8e-6, 1), (edge(n) + 0.2e-6, 0)]


def search_case(name, ref_scale):
    return Case(name, ref_scale, edge(3) + (SEARCH_PERIODS + 1) * PERIOD, start_pulse(3),
                searches=[Search(edge(3), "search")])


def logic_cases():
    """Cases whose stimulus alone tests the sequencing, at the nominal reference."""
    cases = []

    # iout is judged about 0.9 us after a code change, near eight of the model's fitted
    # time constants (84 and 108 ns at tt), so that it lies within CURRENT_TOLERANCE_STEPS

    load_code = RESET_CODE ^ 0b11111
    cases.append(Case(
        "trim_load_after_reset", 1.0, edge(9), [(0.0, 0)],
        trim_load=[(0.0, 0), (edge(2) - 0.6e-6, 1), (edge(2) + 0.4e-6, 0), (edge(6) - 0.6e-6, 1), (edge(6) + 0.4e-6, 0)],
        trim_in=load_code, clock_off=[(1.2e-6, edge(5) - 0.2e-6)],
        states=[State(edge(2) + 0.7e-6, RESET_CODE, 0, 0, "trim_load with clk stopped"),
                State(edge(6) + 0.95e-6, load_code, 0, 0, "trim_load on a rising edge of clk"),
                State(edge(8) + 0.4e-6, load_code, 0, 0, "loaded code held")],
        note=f"trim_in {load_code}"))

    held = edge(3)
    cases.append(Case(
        "trim_start_held", 1.0, held + (2 * SEARCH_PERIODS + 2) * PERIOD, [(0.0, 0), (held - 0.8e-6, 1)],
        searches=[Search(held, "first search"), Search(held + (SEARCH_PERIODS + 1) * PERIOD, "repeated search")]))

    second = edge(3) + (SEARCH_PERIODS + 3) * PERIOD
    cases.append(Case(
        "second_search", 1.0, second + (SEARCH_PERIODS + 1) * PERIOD,
        start_pulse(3) + [(second - 0.8e-6, 1), (second + 0.2e-6, 0)],
        searches=[Search(edge(3), "first search"), Search(second, "second search")]))

    again = edge(14)
    cases.append(Case(
        "reset_mid_search", 1.0, again + (SEARCH_PERIODS + 1) * PERIOD,
        start_pulse(3) + [(again - 0.8e-6, 1), (again + 0.2e-6, 0)],
        rst_n=[(0.0, 0), (1.0e-6, 1), (edge(7) + 0.1e-6, 0), (edge(9) + 0.5e-6, 1)],
        searches=[Search(again, "search after reset")],
        states=[State(edge(7) + 0.95e-6, RESET_CODE, 0, 0, "rst_n low in the third trial"),
                State(edge(9) + 0.4e-6, RESET_CODE, 0, 0, "clk edge under reset"),
                State(edge(12) + 0.4e-6, RESET_CODE, 0, 0, "no search after reset without trim_start")]))
    return cases


def pwl(points, high=VDD):
    """A PWL source from (time, level) steps, with edges of EDGE."""
    text, last = [f"0 {points[0][1] * high:g}"], points[0][1]
    for time, level in points[1:]:
        if level != last:
            text += [f"{time:.9g} {last * high:g}", f"{time + EDGE:.9g} {level * high:g}"]
            last = level
    return "pwl(" + " ".join(text) + ")"


def clock(stop, off):
    steps, n = [(0.0, 0)], 0
    while edge(n) < stop:
        if not any(start <= edge(n) <= end for start, end in off):
            steps += [(edge(n), 1), (edge(n) + PERIOD / 2, 0)]
        n += 1
    return pwl(steps)


# decks

def model_card(name, iref):
    return f".model {name} kolstep_model iref={iref:.9g}"


def dc_deck(irefs):
    """Every model setting in one DC sweep of sel = 2 t + half, with iout into the load."""
    lines = ["* kolstep model currents over trim code and half", ".options reltol=1e-7 abstol=1e-14 vntol=1e-9",
             f"vvddio vddio 0 {VDDIO}", f"vcode b 0 {VDD}", f"vwr wr_en 0 {VDD}", "vsel sel 0 0"]
    bits = ["half", "t0", "t1", "t2", "t3", "t4"]
    for k, name in enumerate(bits):
        lines.append(f"b{name} {name} 0 v = {VDD} * (floor((v(sel) + 0.25) / {2 ** k}) - 2 * floor((v(sel) + 0.25) / {2 ** (k + 1)}))")
    for n, iref in enumerate(irefs):
        lines += [f"n{n} vddio 0 iout{n} b b b b b b b t4 t3 t2 t1 t0 half wr_en model{n}", model_card(f"model{n}", iref),
                  f"vsense{n} iout{n} out{n} 0", f"rload{n} out{n} 0 {LOAD_OHM:g}"]
    lines += [".control", f"dc vsel 0 {2 * TRIM_CODES - 1} 1", "set wr_singlescale", "set wr_vecnames",
              "wrdata dc.txt " + " ".join(f"i(vsense{n})" for n in range(len(irefs))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient_deck(case, iref, vvp):
    # wr_en is held high in every case, since the clamp would hold iout near 0 V
    lines = [f"* kolstep trim SAR around the model, case {case.name}", ".options reltol=1e-6 abstol=1e-13 vntol=1e-8",
             f"vvdd vdd 0 {VDD}", f"vvddio vddio 0 {VDDIO}", f"vcode b 0 {VDD}", f"vwr wr_en 0 {VDD}",
             "n1 vddio 0 iout b b b b b b b t4 t3 t2 t1 t0 half wr_en kolstep_card", model_card("kolstep_card", iref),
             "vsense iout out 0", f"rload out 0 {LOAD_OHM:g}",
             f"vvtrim vtrim 0 {VTRIM}", "ncmp vdd 0 iout vtrim cmp comparator_card",
             f".model comparator_card kolstep_cmp_model offset={OFFSET:g}", "",
             f"vclk clk 0 {clock(case.stop, case.clock_off)}", f"vrst rst_n 0 {pwl(case.rst_n)}",
             f"vstart trim_start 0 {pwl(case.trim_start)}", f"vload trim_load 0 {pwl(case.trim_load)}"]
    inputs = []
    for k in range(4, -1, -1):
        lines.append(f"vin{k} trim_in{k} 0 {VDD if case.trim_in >> k & 1 else 0}")
        inputs.append(f"trim_in{k}")
    lines += ["",
              "abridge_in [clk rst_n trim_start trim_load " + " ".join(inputs) + " cmp]",
              "+ [clk_d rst_n_d start_d load_d in4_d in3_d in2_d in1_d in0_d cmp_d] to_logic",
              f".model to_logic adc_bridge in_low={VDD / 2} in_high={VDD / 2}",
              "asar [clk_d rst_n_d start_d load_d in4_d in3_d in2_d in1_d in0_d cmp_d]",
              "+ [t4_d t3_d t2_d t1_d t0_d half_d done_d] sar",
              f'.model sar d_cosim simulation="ivlng" sim_args=["./{vvp}"]',
              "abridge_out [t4_d t3_d t2_d t1_d t0_d half_d done_d] [t4 t3 t2 t1 t0 half done] from_logic",
              f".model from_logic dac_bridge out_low=0 out_high={VDD} t_rise=0.2n t_fall=0.2n", "",
              ".control", f"tran 5n {case.stop:.9g}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {case.name}.txt i(vsense) " + " ".join(f"v({name})" for name in OUTPUTS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder, name, text):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=60 * NGSPICE_MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice on {deck.name} ran past {NGSPICE_MINUTES} minutes") from None
    log.write_text(done.stdout + done.stderr)
    fault = LOG_FAULT.search(done.stdout + done.stderr)
    if done.returncode != 0 or fault:
        reason = fault[0].strip() if fault else f"exit code {done.returncode}"
        raise BenchError(f"ngspice on {deck.name}: {reason}; see {log}")


# expected codes from the model's own currents

def decides_high(current):
    return current * LOAD_OHM - VTRIM > OFFSET


def margin_steps(current, step):
    return (current * LOAD_OHM - VTRIM - OFFSET) / (step * LOAD_OHM)


def check_monotonic(plain, halves):
    ladder = np.empty(2 * TRIM_CODES)
    ladder[0::2], ladder[1::2] = plain, halves
    if not np.all(np.diff(ladder) > 0):
        worst = int(np.argmin(np.diff(ladder)))
        return f"the model's current falls between half steps {worst} and {worst + 1}"
    return ""


def expected_code(plain, halves):
    """What a search that rounds to the nearest code must return, given monotonic currents."""
    below = [t for t in range(TRIM_CODES) if not decides_high(plain[t])]
    code = max(below) if below else 0
    if code < TRIM_CODES - 1 and not decides_high(halves[code]):
        code += 1
    return code


def closest_decision(plain, halves):
    """Smallest distance in steps between the threshold and a current that the search compares."""
    distances = [abs(margin_steps(plain[t], step_at(plain, t))) for t in range(TRIM_CODES)]
    distances += [abs(margin_steps(halves[t], step_at(plain, t))) for t in range(TRIM_CODES)]
    return min(distances)


def step_at(plain, code):
    lower = min(code, TRIM_CODES - 2)
    return plain[lower + 1] - plain[lower]


def offset_current(values, code, half, steps_off):
    return values[2 * code + half] + steps_off * step_at(values[0::2], code)


def model_currents(folder, irefs):
    """The model's current over t and half at each iref, from one DC run."""
    ngspice(folder, "dc", dc_deck(irefs))
    table = read_wrdata(folder / "dc.txt", [f"i(vsense{n})" for n in range(len(irefs))])
    result = []
    for n in range(len(irefs)):
        values = table[f"i(vsense{n})"]
        if len(values) != 2 * TRIM_CODES:
            raise BenchError(f"the DC sweep has {len(values)} points, {2 * TRIM_CODES} expected")
        result.append(values)
    return result


def place(folder, targets, threshold, rounds=6, tolerance=1e-3):
    """iref of each target (code, half, steps_off) that puts its current steps_off trim steps below the threshold.

    The output resistance term makes the current slightly nonlinear in iref, so the secant is repeated.
    """
    start = [IREF, 1.15 * IREF]
    first = model_currents(folder, start)
    points = {name: list(zip(start, first)) for name in targets}
    for _ in range(rounds):
        guesses = {}
        for name, (code, half, steps_off) in targets.items():
            (iref_a, low), (iref_b, high) = points[name][-2:]
            at_a, at_b = offset_current(low, code, half, steps_off), offset_current(high, code, half, steps_off)
            guesses[name] = iref_b + (threshold - at_b) * (iref_b - iref_a) / (at_b - at_a)
        found = dict(zip(guesses, model_currents(folder, list(guesses.values()))))
        misplaced = 0
        for name, (code, half, steps_off) in targets.items():
            points[name].append((guesses[name], found[name]))
            error = (offset_current(found[name], code, half, steps_off) - threshold) / step_at(found[name][0::2], code)
            misplaced += abs(error) > tolerance
        if not misplaced:
            return guesses
    raise BenchError(f"the threshold could not be placed within {tolerance:g} step in {rounds} rounds")


# checking

def level(value):
    if value < 0.25 * VDD:
        return 0
    if value > 0.75 * VDD:
        return 1
    return None


class Record:
    def __init__(self):
        self.checks = 0
        self.misses = []

    def check(self, case, label, passed, reason):
        self.checks += 1
        if not passed:
            self.misses.append(f"{case}: {label}, {reason}")


def outputs_at(wave, time):
    index = int(np.searchsorted(wave["_scale"], time))
    if index >= len(wave["_scale"]):
        raise BenchError(f"the waveform ends before {1e6 * time:.2f} us")
    levels = {name: level(wave[f"v({name})"][index]) for name in OUTPUTS}
    code = None
    if all(levels[f"t{k}"] is not None for k in range(5)):
        code = sum(levels[f"t{k}"] << k for k in range(5))
    return code, levels["half"], levels["done"], wave["i(vsense)"][index]


def judge_state(record, case, state, wave, currents):
    code, half, done, current = outputs_at(wave, state.time)
    at = f"{state.label} at {1e6 * state.time:.2f} us"
    record.check(case.name, at + ", trim_code", code == state.code, f"trim_code {code}, expected {state.code}")
    record.check(case.name, at + ", half", half == state.half, f"half {half}, expected {state.half}")
    record.check(case.name, at + ", trim_done", done == state.done, f"trim_done {done}, expected {state.done}")
    judge_current(record, case, at, code, current, currents)


def judge_current(record, case, at, code, current, currents):
    if code is None:
        record.check(case.name, at + ", iout", False, "trim_code unknown, so iout has no DC current to meet")
        return
    plain = currents[0::2]
    error = (current - plain[code]) / step_at(plain, code)
    record.check(case.name, at + ", iout", abs(error) <= CURRENT_TOLERANCE_STEPS,
                 f"iout {1e6 * current:.3f} uA, the model's DC current at code {code} is {1e6 * plain[code]:.3f} uA")


def judge_search(record, case, search, wave, currents):
    plain, halves = currents[0::2], currents[1::2]
    expected = expected_code(plain, halves)
    first = search.start_edge + 0.4e-6
    code, half, done, _ = outputs_at(wave, first)
    record.check(case.name, f"{search.label}, first trial", (code, half, done) == (16, 0, 0),
                 f"trim_code {code}, half {half}, trim_done {done} after the start edge, expected 16, 0, 0")

    time, done_wave = wave["_scale"], wave["v(done)"]
    window = (time > search.start_edge) & (time < search.start_edge + (SEARCH_PERIODS + 0.5) * PERIOD)
    rising = np.nonzero(window[1:] & (done_wave[:-1] < VDD / 2) & (done_wave[1:] >= VDD / 2))[0]
    due = search.start_edge + SEARCH_PERIODS * PERIOD
    if rising.size:
        late = time[rising[0] + 1] - due
        record.check(case.name, f"{search.label}, trim_done", abs(late) <= DONE_TOLERANCE,
                     f"rose {1e9 * late:.0f} ns from twelve periods after the start")
    else:
        record.check(case.name, f"{search.label}, trim_done", False, "never rose within twelve and a half periods")

    code, half, done, current = outputs_at(wave, due + 0.4e-6)
    at = f"{search.label} result"
    record.check(case.name, at, code == expected, f"trim_code {code}, expected {expected} from the model's currents")
    record.check(case.name, at + ", half", half == 0, f"half {half} after the search")
    judge_current(record, case, at, code, current, currents)
    return code, expected


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or str(folder) == ".":
        print("trim_logic: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        return run(folder.resolve())
    except (BenchError, MeasureError) as fault:
        print(f"trim_logic: {fault}", file=sys.stderr)
        return 1


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for needed in (SAR_VVP, MODEL_OSDI):
        if not needed.is_file():
            raise BenchError(f"{needed} is missing; run make")
    # ngspice lowers the case of a path in sim_args, so the compiled SAR is linked beside the decks
    vvp = folder / "sar.vvp"
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(SAR_VVP.resolve())
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{MODEL_OSDI.resolve()}'\n")

    threshold = (VTRIM + OFFSET) / LOAD_OHM
    cases = []
    for n, scale in enumerate(np.linspace(0.85, 1.15, 31)):
        cases.append(search_case(f"reference_{n:02d}", float(scale)))

    # threshold 0.1 step from a code and from a half code at both ends of the range, and saturation
    targets, saturated = {}, {}
    for code in (2, 29):
        for half, name in ((0, "code"), (1, "half_code")):
            for steps_off, side in ((0.1, "above"), (-0.1, "below")):
                targets[f"threshold_{side}_{name}_{code}"] = (code, half, steps_off)
    for code, half, steps_off in ((0, 0, -3.0), (TRIM_CODES - 1, 1, 3.0)):
        targets[f"saturate_{code}"] = (code, half, steps_off)
        saturated[f"saturate_{code}"] = code
    for name, iref in place(folder, targets, threshold).items():
        cases.append(search_case(name, iref / IREF))
    placed = {name: (code, half, -steps_off) for name, (code, half, steps_off) in targets.items() if name not in saturated}

    cases += logic_cases()

    # sweep and logic cases are moved off any decision that lies inside the guard
    currents = {case.name: values for case, values in zip(cases, model_currents(folder, [case.ref_scale * IREF for case in cases]))}
    for case in cases:
        if case.name in placed:
            continue
        while closest_decision(currents[case.name][0::2], currents[case.name][1::2]) < GUARD_STEPS:
            case.ref_scale += NUDGE
            case.note = f"moved by {NUDGE:g} off a decision"
            currents[case.name] = model_currents(folder, [case.ref_scale * IREF])[0]

    record = Record()
    print(f"{'case':32} {'reference':>9} {'code':>5} {'expected':>8}")
    for case in cases:
        plain, halves = currents[case.name][0::2], currents[case.name][1::2]
        monotonic = check_monotonic(plain, halves)
        record.check(case.name, "model currents", not monotonic, monotonic)
        if case.name in placed:
            code, half, wanted = placed[case.name]
            got = margin_steps(currents[case.name][2 * code + half], step_at(plain, code))
            record.check(case.name, "threshold placement", abs(got - wanted) < 0.01,
                         f"the current lies {got:+.3f} steps from the threshold, {wanted:+.1f} wanted")
        if case.name in saturated:
            reached = expected_code(plain, halves)
            record.check(case.name, "saturation", reached == saturated[case.name],
                         f"the model's currents give code {reached}, so the case does not reach the end of the range")

        ngspice(folder, case.name, transient_deck(case, case.ref_scale * IREF, vvp.name))
        wave = read_wrdata(folder / f"{case.name}.txt", ["i(vsense)"] + [f"v({name})" for name in OUTPUTS])
        if wave["_scale"][-1] < case.stop * 0.999:
            raise BenchError(f"case {case.name} stopped at {1e6 * wave['_scale'][-1]:.2f} us")
        results = [judge_search(record, case, search, wave, currents[case.name]) for search in case.searches]
        for state in case.states:
            judge_state(record, case, state, wave, currents[case.name])

        found = " ".join(str(code) for code, _ in results) or "-"
        wanted = " ".join(str(code) for _, code in results) or "-"
        print(f"{case.name:32} {case.ref_scale:9.4f} {found:>5} {wanted:>8} {case.note}".rstrip())

    for miss in record.misses:
        print(f"miss {miss}")
    planned = sum(1 + 5 * len(case.searches) + 4 * len(case.states) + (case.name in placed) + (case.name in saturated)
                  for case in cases)
    print(f"cases_run = {len(cases)}")
    print(f"failures = {len(record.misses)}")
    print(f"checks_run = {record.checks}")
    if record.checks < planned:
        raise BenchError(f"{record.checks} checks run, {planned} planned")
    return 0


if __name__ == "__main__":
    sys.exit(main())
