"""The model bench of kolstep: fit the Verilog-A model from block runs and compare it with the chain."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kolstep import measure
from kolstep.measure import MeasureError
from kolstep.posts import (LEFT_FROM, LEFT_SETTLED, PLATEAU_AT, WRITE_LEVELS, dc_currents, dc_of, figure,
                           pulse_edge, wr_en_edge)
from kolstep.spicefile import read_print, read_wrdata

ROOT = Path.cwd()
OSDI = ROOT / "build" / "va" / "kolstep.osdi"

IREF = 10e-6
K0 = 0.85
TRIM = 14
IR_NOMINAL_UA = 10.17
MIRROR_FULL_SCALE = 20.2e-6
VFIT = 0.9
CODE_BITS = ["b6", "b5", "b4", "b3", "b2", "b1", "b0"]
STEP_RISE = 1.5e-6
STEP_FALL = 3.0e-6
STEP_STOP = 4.5e-6
WRITE_STOP = 6.3e-6
RECORD_TRIMS = [0, 7, 14, 21, 31]
FITTED = ["ir_gain", "kstep", "khalf", "w6", "w5", "w4", "w3", "w2", "w1", "w0",
          "gain", "izero", "rout", "vknee", "tau_rise", "tau_fall",
          "gclamp", "tau_on", "tau_off", "qkick", "cpin"]

# bench cell, as benches/pcm_cell.spice draws it when SET
CELL_OHM = 2.2e3
CELL_FARAD = 2e-12

# output stage with no input current: clamp held on at full scale, released into the bench cell,
# and held off into a second cell
CLAMP_CURRENT = 400e-6
CLAMP_RELEASE = 10e-9
CLAMP_CLOSE = 40e-9
CLAMP_STOP = 70e-9

# pulses on the core, each from a preset with wr_en low; the first code is fitted
PULSE_CODES = [127, 12]
PULSE_RISE = 20e-9
PULSE_FALL = 70e-9
PULSE_STOP = 120e-9
PULSE_EDGES = ["rise", "delay_on", "fall", "delay_off"]
CELL_CURRENT = "@r.xcell.rcell[i]"
IDLE_CURRENT = "@r.xidlecell.rcell[i]"


class SimulationError(Exception):
    pass


# decks

def pwl_lines(bench):
    """The code sources of an existing bench, so that the model bench plays the same sequence."""
    lines = [line for line in (ROOT / "benches" / bench).read_text().splitlines() if re.match(r"vb[0-6] ", line)]
    if len(lines) != 7:
        raise MeasureError(f"benches/{bench}: {len(lines)} code sources, 7 expected")
    return lines


def kit_cells(header, folder):
    """Copy the kit's buf_2 and inv_2 next to the deck, from the kit that the header names."""
    found = re.search(r"^\.include (\S+)/libs\.tech/", header.read_text(), re.M)
    if not found:
        raise MeasureError(f"{header}: no kit path")
    library = Path(found.group(1)) / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text = library.read_text()
    cells = []
    for name in ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2"):
        body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not body:
            raise MeasureError(f"{library}: no {name}")
        cells.append(body.group(0))
    path = folder / "kit_cells.spice"
    path.write_text("\n\n".join(cells) + "\n")
    return path


def dc_loop(codes, output):
    lines = [
        "let level = @vtb[dc]",
        f"let codes_dc = vector({len(codes)})",
        f"let idc = vector({len(codes)})",
        "compose wanted values " + " ".join(str(c) for c in codes),
        "let index = 0",
        f"while index < {len(codes)}",
        "  let code = const.wanted[const.index]",
    ]
    for bit, name in enumerate(CODE_BITS):
        weight = 2 ** (6 - bit)
        lines.append(f"  alter v{name} dc = const.level*(floor(const.code/{weight}) - 2*floor(const.code/{2 * weight}))")
    lines += [
        "  op",
        "  let const.idc[const.index] = i(vsense)",
        "  let const.codes_dc[const.index] = const.code",
        "  destroy",
        "  let const.index = const.index + 1",
        "end",
        "setplot const",
        "set width=400",
        "set numdgt=12",
        f"print codes_dc idc > {output}",
    ]
    lines += [f"alter v{name} dc = 0" for name in CODE_BITS]
    return lines


def chain_head(dut, model):
    """The transistor netlists that signoff names (model None), or the model card, with the bench cell and rails."""
    if model is None:
        netlists = [
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {dut['kit']}",
            f".include {ROOT}/spice/kolstep_core.spice",
            f".include {ROOT}/benches/tb_buffers.spice",
        ]
    else:
        netlists = [f".param vdd={dut['vdd']}", f".param vddio={dut['vddio']}", model]
    return netlists + [
        f".include {ROOT}/benches/pcm_cell.spice",
        "",
        ".options method=gear maxord=2",
        "",
        "vvdd vdd 0 {vdd}",
        "vvddio vddio 0 {vddio}",
        "vtb vdd_tb 0 {vdd}",
        "vtlow tlow 0 0",
        "vthigh thigh 0 {vdd}",
        "",
    ]


def chain_dut(model, enable):
    """The core at trim code 14 through kit buffers, or the model, with wr_en from the source enable."""
    if model is not None:
        return [
            f"vwr wr_en 0 {enable}",
            "n1 vddio 0 iout b6s b5s b4s b3s b2s b1s b0s tlow thigh thigh thigh tlow tlow wr_en kolstep_fit",
        ]
    return [
        "xcode vdd_tb b6s b5s b4s b3s b2s b1s b0s b6 b5 b4 b3 b2 b1 b0 tb_code_buffers",
        "xtrimcode vdd_tb tlow thigh thigh thigh tlow tlow t4 t3 t2 t1 t0 half tb_trim_buffers",
        "iiref 0 iref 10u",
        "rsource iref 0 1g",
        "vtrim vtrim 0 1.2",
        f"vwr wr_ens 0 {enable}",
        "xbwr wr_ens 0 0 vdd_tb vdd_tb wr_en sky130_fd_sc_hd__buf_2",
        "xdut vdd vddio 0 iref iout vtrim b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 half wr_en cmp kolstep_core",
        "ccmp cmp 0 5f",
    ]


def sequence_deck(title, bench, dut, codes, stop, name, model=None):
    """A code sequence into a SET cell, on the transistors (model None) or on the model card."""
    lines = [title] + chain_head(dut, model) + pwl_lines(bench) + chain_dut(model, "{vdd}") + [
        "",
        "vsense iout out 0",
        "xcell out 0 pcm_cell reset=0",
        "",
        ".save i(vsense)",
        "",
        ".control",
    ]
    if model is not None:
        lines.append(f"pre_osdi {OSDI}")
    lines += ["set num_threads=1"] + dc_loop(codes, f"{name}_dc.txt") + [
        # the step is capped at 2 ns as in the settling and write benches, on the model card alike
        f"tran 0.5n {stop:g} 0 2n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt i(vsense)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def code_levels(code, vdd):
    return {name: vdd * ((code >> (6 - bit)) & 1) for bit, name in enumerate(CODE_BITS)}


def pulse_deck(title, dut, name, model=None):
    """One 50 ns pulse at each of PULSE_CODES, each from a preset settled with wr_en low."""
    vdd = dut["vdd"]
    enable = f"pwl(0 0 {PULSE_RISE:g} 0 {PULSE_RISE + 0.1e-9:g} {{vdd}} {PULSE_FALL:g} {{vdd}} {PULSE_FALL + 0.1e-9:g} 0)"
    codes = [f"v{bit} {bit}s 0 dc {level:g}" for bit, level in code_levels(PULSE_CODES[0], vdd).items()]
    lines = [title] + chain_head(dut, model) + codes + chain_dut(model, enable) + [
        "",
        "xcell iout 0 pcm_cell reset=0",
        "",
        f".save {CELL_CURRENT} v(wr_en)",
        "",
        ".control",
    ]
    if model is not None:
        lines.append(f"pre_osdi {OSDI}")
    lines += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in PULSE_CODES:
        lines += [f"alter v{bit} dc = {level:g}" for bit, level in code_levels(code, vdd).items()]
        lines += [f"tran 0.5n {PULSE_STOP:g}", f"wrdata {name}_{code}.txt {CELL_CURRENT} v(wr_en)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage(name, enable, output):
    """kolstep_output at its pins with the mirror's cascode bias sink and no input current."""
    return [
        f"x{name} vdd vddio 0 {name}_in {name}_imir {enable} {output} kolstep_output",
        f"i{name}mir {name}_imir 0 dc 40u",
        f"r{name}mir {name}_imir 0 1meg",
        f"c{name}in {name}_in 0 100f",
    ]


def clamp_deck():
    enable = f"pwl(0 0 {CLAMP_RELEASE:g} 0 {CLAMP_RELEASE + 0.1e-9:g} {{vdd}} {CLAMP_CLOSE:g} {{vdd}} {CLAMP_CLOSE + 0.1e-9:g} 0)"
    return "\n".join(block_head("kolstep model fit, output stage with the clamp on and released") + [
        f".include {ROOT}/benches/pcm_cell.spice",
        ".options method=gear maxord=2",
        "",
        "* held on at full scale",
        "vlow wr_lows 0 0",
        "xblow wr_lows 0 0 vdd vdd wr_low sky130_fd_sc_hd__buf_2",
    ] + stage("on", "wr_low", "clamped") + [
        f"ion 0 clamped {CLAMP_CURRENT:g}",
        "",
        "* released into the bench cell, so that the cell sees the clamp's own charge and the mirror's idle output",
        f"vwr wr_ens 0 {enable}",
        "xbwr wr_ens 0 0 vdd vdd wr_en sky130_fd_sc_hd__buf_2",
    ] + stage("kick", "wr_en", "iout") + [
        "xcell iout 0 pcm_cell reset=0",
        "",
        "* held off, for the mirror's idle output alone",
        "vhigh wr_highs 0 {vdd}",
        "xbhigh wr_highs 0 0 vdd vdd wr_high sky130_fd_sc_hd__buf_2",
    ] + stage("idle", "wr_high", "idle") + [
        "xidlecell idle 0 pcm_cell reset=0",
        "",
        f".save v(clamped) {CELL_CURRENT} {IDLE_CURRENT}",
        "",
        ".control",
        "set num_threads=1",
        f"tran 0.1n {CLAMP_STOP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata clamp.txt v(clamped) {CELL_CURRENT} {IDLE_CURRENT}",
        ".endc",
        ".end",
    ]) + "\n"


def mirror_deck(vddio):
    return "\n".join(block_head("kolstep model fit, output stage with wr_en high") + [
        "vwr wr_ens 0 {vdd}",
        "xbwr wr_ens 0 0 vdd vdd wr_en sky130_fd_sc_hd__buf_2",
        "",
        "iimir imir 0 dc 40u",
        "rimir imir 0 1meg",
        "",
        "* stand-in for the array's op cascode",
        "vgcas gcas 0 1.5",
        "xcas iinx gcas src 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        f"iin src 0 dc {MIRROR_FULL_SCALE}",
        "csrc src 0 200f",
        "viin iin iinx 0",
        "cwire iin 0 100f",
        "",
        "xdut vdd vddio 0 iin imir wr_en iout kolstep_output",
        "",
        "vsense iout load 0",
        "rload load set 1",
        f"vset set 0 {VFIT}",
        "",
        ".control",
        "set num_threads=1",
        "set width=400",
        "set numdgt=12",
        "",
        f"* input sweep, output at {VFIT} V",
        "dc iin 0 24u 0.2u",
        "let iin_a = i(viin)",
        "let iout_a = i(vsense)",
        "let iin_v = v(iin)",
        "print iin_a iout_a iin_v > mirror_in.txt",
        "",
        "* output sweep at full scale",
        f"alter iin dc = {MIRROR_FULL_SCALE}",
        f"dc vset 0 {vddio:.4f} 0.01",
        "let vout = v(set)",
        "let iout_a = i(vsense)",
        "print vout iout_a > mirror_out.txt",
        ".endc",
        ".end",
    ]) + "\n"


def bit_sources(name, control, count, vdd):
    lines = []
    for bit in range(count):
        low, high = 2 ** bit, 2 ** (bit + 1)
        lines.append(f"b{name}{bit} level{name}{bit} 0 v = {vdd}*(floor((v({control})+0.5)/{low}) - 2*floor((v({control})+0.5)/{high}))")
        lines.append(f"r{name}{bit} level{name}{bit} a{name}{bit} 1k")
    return lines


def block_head(title):
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".include kit_cells.spice",
        "",
        "vvdd vdd 0 {vdd}",
        "vvddio vddio 0 {vddio}",
        "",
    ]


def array_deck(vdd, iop_v, ir_ua, name):
    bits = bit_sources("c", "code", 7, vdd)
    buffers = [f"xbuf{b} ac{b} 0 0 vdd vdd b{b} sky130_fd_sc_hd__buf_2" for b in range(7)]
    return "\n".join(block_head("kolstep model fit, unit array dc code sweep") + [
        "vcode code 0 0",
    ] + bits + buffers + [
        "",
        "xdrv vdd 0 b6 b5 b4 b3 b2 b1 b0 0 0 0 0 0 0",
        "+ bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0",
        "+ tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn kolstep_drivers",
        "",
        f"iir vddio irsrc {ir_ua:.6f}u",
        "rir irsrc 0 100meg",
        "vir irsrc ir 0",
        "iicas vddio icas 10u",
        "ricas vddio icas 1meg",
        "",
        "* iop held at the mirror's input voltage at full scale",
        f"viop iop 0 {iop_v:.5f}",
        "",
        "xdut vdd vddio 0 ir icas bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 iop kolstep_array",
        ".save v(code) v(ir) i(viop) i(vir)",
        "",
        ".control",
        "set num_threads=1",
        "set width=400",
        "set numdgt=12",
        "dc vcode 0 127 1",
        "let code = v(code)",
        "let iop_a = -i(viop)",
        "let ir_a = i(vir)",
        "let ir_v = v(ir)",
        f"print code iop_a ir_a ir_v > {name}.txt",
        ".endc",
        ".end",
    ]) + "\n"


def trim_deck(vdd, ir_v):
    # index 2 t + half: half is bit 0 of the index, t0 to t4 bits 1 to 5
    bits = bit_sources("t", "index", 6, vdd)
    buffers = ["xbph at0 0 0 vdd vdd hp sky130_fd_sc_hd__buf_2", "xbnh at0 0 0 vdd vdd hn sky130_fd_sc_hd__inv_2"]
    for t in range(5):
        buffers.append(f"xbp{t} at{t + 1} 0 0 vdd vdd tp{t} sky130_fd_sc_hd__buf_2")
        buffers.append(f"xbn{t} at{t + 1} 0 0 vdd vdd tn{t} sky130_fd_sc_hd__inv_2")
    return "\n".join(block_head("kolstep model fit, bias and trim dac sweep") + [
        "iref 0 iref 10u",
        "rref iref 0 1g",
        "",
        "xbias vdd vddio 0 iref icas imir icmp trimref trimcas kolstep_bias",
        "xtrim vdd vddio 0 trimref trimcas tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn ir kolstep_trim",
        "vicas icas 0 2.0",
        "vimir imir 0 2.0",
        "vicmp icmp 0 2.0",
        "",
        "* ir held at the array's input voltage",
        f"vir ir 0 {ir_v:.5f}",
        "",
        "vindex index 0 0",
    ] + bits + buffers + [
        "",
        ".control",
        "set num_threads=1",
        "set width=400",
        "set numdgt=12",
        "dc vindex 0 63 1",
        "let index = v(index)",
        "let ir_a = i(vir)",
        "print index ir_a > trim.txt",
        ".endc",
        ".end",
    ]) + "\n"


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}, see {log.name}")
    for line in log.read_text(errors="replace").splitlines():
        if re.search(r"error|abort|too small", line, re.I):
            raise SimulationError(f"{deck.name}: {line.strip()}")


# fits

def fit_mirror(folder):
    table = read_print(folder / "mirror_in.txt", ["iin_a", "iout_a", "iin_v"])
    if len(table["iin_a"]) < 120:
        raise MeasureError(f"mirror input sweep has {len(table['iin_a'])} points, 120 needed")
    sweep = read_print(folder / "mirror_out.txt", ["vout", "iout_a"])
    vout, iout = sweep["vout"], sweep["iout_a"]
    if vout[-1] < float(os.environ["SIGNOFF_VDDIO"]) - 0.02 or len(vout) < 100:
        raise MeasureError("mirror output sweep stops short of the rail")
    i_fit = np.interp(VFIT, vout, iout)
    rout = 0.2 / (np.interp(VFIT - 0.1, vout, iout) - np.interp(VFIT + 0.1, vout, iout))
    if not rout > 0:
        raise MeasureError(f"mirror output resistance {rout:g} is not positive")
    line = i_fit * (1 + (VFIT - vout) / (rout * i_fit))
    short = np.nonzero((vout > VFIT) & (iout < 0.99 * line))[0]
    if short.size == 0:
        raise MeasureError("mirror output never leaves saturation below the rail")
    k = short[0]
    a, b = iout[k - 1] / line[k - 1] - 0.99, iout[k] / line[k] - 0.99
    v_knee = vout[k - 1] + (vout[k] - vout[k - 1]) * a / (a - b)
    return {
        "input": table["iin_a"], "output": table["iout_a"], "input_v": table["iin_v"],
        "rout": float(rout), "irout": float(i_fit), "vknee": float(vout[-1] - v_knee),
    }


def mirror_at(mirror, current):
    return float(np.interp(current, mirror["input"], mirror["output"]))


def fit_array(folder, name):
    table = read_print(folder / f"{name}.txt", ["code", "iop_a", "ir_a", "ir_v"])
    codes = np.round(table["code"]).astype(int)
    if not np.array_equal(codes, np.arange(128)):
        raise MeasureError("array sweep is not codes 0 to 127")
    current, ir = table["iop_a"], table["ir_a"]
    if np.ptp(ir) > 1e-3 * ir.mean():
        raise MeasureError("array input current moves with the code")
    bits = (codes[:, None] >> np.arange(6, -1, -1)) & 1
    # least squares with the ends held: code 0 gives the offset, code 127 the sum of the weights
    offset = current[0]
    total = current[127] - offset
    rest = bits[:, 1:] - bits[:, :1]
    coefficients, *_ = np.linalg.lstsq(rest, current - offset - total * bits[:, 0], rcond=None)
    weights = np.concatenate([[total - coefficients.sum()], coefficients]) / ir.mean()
    residual = current - offset - ir.mean() * bits @ weights
    return {
        "weights": weights, "offset": float(offset), "ir": float(ir.mean()), "ir_v": float(table["ir_v"][127]),
        "full_scale": float(current[127]), "residual_lsb": float(np.abs(residual).max() / (total / 127)),
        "codes": int(codes.size),
    }


def fit_trim(folder):
    table = read_print(folder / "trim.txt", ["index", "ir_a"])
    index = np.round(table["index"]).astype(int)
    if not np.array_equal(index, np.arange(64)):
        raise MeasureError("trim sweep is not the 64 half steps")
    plain, with_half = table["ir_a"][0::2], table["ir_a"][1::2]
    t = np.arange(32)
    slope, intercept = np.polyfit(t, plain, 1)
    if not slope > 0:
        raise MeasureError("trim DAC current does not rise with the code")
    return {
        "ir_gain": float(intercept / (K0 * IREF)),
        "kstep": float(K0 * slope / intercept),
        "khalf": float(np.mean(with_half - plain) / slope),
        "intercept": float(intercept),
        "slope": float(slope),
        "points": int(index.size),
    }


def trim_current(trim, code):
    return trim["intercept"] + trim["slope"] * code


def fit_steps(folder):
    dc = dc_currents(folder / "steps_dc.txt")
    low, high = dc_of(dc, 0), dc_of(dc, 127)
    wave = read_wrdata(folder / "steps.txt", ["i(vsense)"])
    time, current = wave["_scale"], wave["i(vsense)"]
    if time[-1] < STEP_STOP - 10e-9:
        raise MeasureError(f"step run ends at {1e9 * time[-1]:.0f} ns")

    def crossing(start, end, level, rising):
        inside = (time >= start) & (time < end)
        t, i = time[inside], current[inside]
        past = np.nonzero(i >= level if rising else i <= level)[0]
        if past.size == 0 or past[0] == 0:
            raise MeasureError(f"current never crosses {1e6 * level:.2f} uA after {1e9 * start:.0f} ns")
        k = past[0]
        return t[k - 1] + (t[k] - t[k - 1]) * (level - i[k - 1]) / (i[k] - i[k - 1])

    span = high - low
    rise = crossing(STEP_RISE, STEP_FALL, low + 0.9 * span, True) - crossing(STEP_RISE, STEP_FALL, low + 0.1 * span, True)
    fall = crossing(STEP_FALL, STEP_STOP, low + 0.1 * span, False) - crossing(STEP_FALL, STEP_STOP, low + 0.9 * span, False)
    return {"tau_rise": float(rise / math.log(9)), "tau_fall": float(fall / math.log(9))}


def judge_pulse(folder, name, code):
    """Edges, delays, plateau and the current left of one pulse, as the reset_pulse bench judges them."""
    wave = read_wrdata(folder / f"{name}_{code}.txt", [CELL_CURRENT, "v(wr_en)"])
    time, current, enable = wave["_scale"], wave[CELL_CURRENT], wave["v(wr_en)"]
    if time[-1] < PULSE_STOP - 1e-9:
        raise MeasureError(f"{name}_{code}: run ends at {1e9 * time[-1]:.1f} ns")
    on = wr_en_edge(time, enable, PULSE_RISE, 1)
    off = wr_en_edge(time, enable, PULSE_FALL, -1)
    left = measure.mean_over(time, current, on - 11e-9, on - 1e-9)
    top = measure.mean_over(time, current, off - 11e-9, off - 1e-9)
    after = measure.mean_over(time, current, off + LEFT_FROM, off + LEFT_SETTLED)
    if not abs(left) < 0.05 * top:
        raise MeasureError(f"{name}_{code}: {1e6 * left:.2f} uA in the cell before the pulse, so the clamp is not on")
    rise, delay_on = pulse_edge(time, current, enable, on, 1, left, top, off)
    fall, delay_off = pulse_edge(time, current, enable, off, -1, top, after, time[-1])
    return {
        "rise": rise, "delay_on": delay_on, "fall": fall, "delay_off": delay_off,
        "plateau": float(measure.sample_at(time, current, [on + PLATEAU_AT])[0]), "left": left, "top": top,
    }


def fit_clamp(folder):
    wave = read_wrdata(folder / "clamp.txt", ["v(clamped)", CELL_CURRENT, IDLE_CURRENT])
    time, held, cell, idle = wave["_scale"], wave["v(clamped)"], wave[CELL_CURRENT], wave[IDLE_CURRENT]
    if time[-1] < CLAMP_STOP - 1e-9:
        raise MeasureError(f"clamp run ends at {1e9 * time[-1]:.1f} ns")
    late = time > CLAMP_STOP - 5e-9
    voltage = float(held[late].mean())
    if not 0 < voltage < 0.1:
        raise MeasureError(f"clamp holds {1e3 * voltage:.1f} mV at {1e6 * CLAMP_CURRENT:.0f} uA, so it is not on")
    # the held clamp also takes the mirror's idle output
    idle_current = float(idle[late].mean())
    if not abs(idle_current) < 0.01 * CLAMP_CURRENT:
        raise MeasureError(f"the stage sources {1e6 * idle_current:.2f} uA with no input current")
    released = (time >= CLAMP_RELEASE - 1e-9) & (time <= CLAMP_CLOSE - 1e-9)
    if np.count_nonzero(released) < 20:
        raise MeasureError("too few samples after the clamp's release")
    # the mirror's own nodes on iout share the kick, so the idle stage's current is taken out first
    charge = float(np.trapezoid(cell[released] - idle[released], time[released]))
    # the model's clamp lets go at half its drive, so only the lower half of the swing reaches the cell
    return {"gclamp": (CLAMP_CURRENT + idle_current) / voltage, "qkick": -2 * charge, "clamp_mv": 1e3 * voltage,
            "idle_na": 1e9 * idle_current}


def fit_pulse(edges, clamp, step):
    """Drive time constants and pin capacitance from the rise, its delay and the fall delay of one pulse.

    After the drive falls to half, the cell and pin capacitances charge through the cell from the
    current left less the clamp's kick. After it rises to half, the clamp's conductance ramps up
    and discharges them.
    """
    total = edges["rise"] / (CELL_OHM * math.log(9))
    cpin = total - CELL_FARAD
    if not cpin >= 0:
        raise MeasureError(f"the cell current rises in {1e9 * edges['rise']:.2f} ns, faster than the bench cell alone")
    rc = CELL_OHM * total
    kick = 0.5 * clamp["qkick"] / (total * CELL_OHM * step)
    if not kick > -1:
        raise MeasureError(f"the clamp's kick of {1e15 * clamp['qkick']:.0f} fC exceeds the cell's charge at the pulse's level")
    release = edges["delay_on"] - rc * math.log(2 * (1 + kick))
    if not release > 0:
        raise MeasureError(f"the rise delay {1e9 * edges['delay_on']:.2f} ns leaves no time for the clamp to let go")
    a, b = math.log(2), math.sqrt(2 * math.log(2) * total / clamp["gclamp"])
    root = (-b + math.sqrt(b * b + 4 * a * edges["delay_off"])) / (2 * a)
    if not root > 0:
        raise MeasureError(f"fall delay {1e9 * edges['delay_off']:.2f} ns is not positive")
    return {"tau_on": root * root, "tau_off": release / math.log(2), "cpin": cpin}


def compose(mirror, array, trim, steps, vdd):
    zero = mirror_at(mirror, array["offset"])
    full_input = array["offset"] + trim_current(trim, TRIM) * array["weights"].sum()
    gain = (mirror_at(mirror, full_input) - zero) / (full_input - array["offset"])
    parameters = {
        "iref": IREF, "ir_gain": trim["ir_gain"], "k0": K0, "kstep": trim["kstep"], "khalf": trim["khalf"],
        "gain": gain, "rout": mirror["rout"], "irout": mirror["irout"], "vfit": VFIT, "vknee": mirror["vknee"],
        "izero": zero, "tau_rise": steps["tau_rise"], "tau_fall": steps["tau_fall"], "vlogic": vdd / 2,
    }
    for bit, weight in zip(range(6, -1, -1), array["weights"]):
        parameters[f"w{bit}"] = float(weight)
    return parameters


def model_card(parameters):
    body = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model kolstep_fit kolstep_model {body}"


def read_card(path):
    """Supplies and model line of a card that the bench wrote."""
    text = Path(path).read_text()
    values = dict(re.findall(r"^\.param (vdd|vddio)=(\S+)$", text, re.M))
    model = re.search(r"^\.model kolstep_fit .*$", text, re.M)
    if set(values) != {"vdd", "vddio"} or not model:
        raise MeasureError(f"{path}: not a model card")
    return float(values["vdd"]), float(values["vddio"]), model.group(0)


# bench

def level_currents(folder, name):
    wave = read_wrdata(folder / f"{name}.txt", ["i(vsense)"])
    time = wave["_scale"]
    if time[-1] < WRITE_LEVELS[-1][1]:
        raise MeasureError(f"{name}: run ends at {1e9 * time[-1]:.0f} ns, before the last level")
    ends = [end - 1e-9 for _, end in WRITE_LEVELS]
    return measure.sample_at(time, wave["i(vsense)"], ends)


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    vdd, vddio = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDIO"])
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing; make va builds it")
    kit = kit_cells(header, folder)

    # block runs
    run(folder, "mirror", mirror_deck(vddio))
    mirror = fit_mirror(folder)
    iop_v = float(np.interp(MIRROR_FULL_SCALE, mirror["input"], mirror["input_v"]))
    run(folder, "array_nominal", array_deck(vdd, iop_v, IR_NOMINAL_UA, "array_nominal"))
    nominal = fit_array(folder, "array_nominal")
    run(folder, "trim", trim_deck(vdd, nominal["ir_v"]))
    trim = fit_trim(folder)

    # leg weights at the input current of each recorded trim code, the 100 MOhm source resistance made up
    arrays = {}
    for code in RECORD_TRIMS:
        ir_ua = 1e6 * trim_current(trim, code) + nominal["ir_v"] / 100
        run(folder, f"array_{code}", array_deck(vdd, iop_v, ir_ua, f"array_{code}"))
        arrays[code] = fit_array(folder, f"array_{code}")
    array = arrays[TRIM]

    # large steps, write sequence and pulses of the chain, and the output stage with the clamp on
    dut = {"kit": kit, "vdd": vdd, "vddio": vddio}
    run(folder, "steps", sequence_deck("kolstep model fit, chain steps 0 to 127 and 127 to 0", "settling.sp", dut, [0, 127], STEP_STOP, "steps"))
    steps = fit_steps(folder)
    codes = [0] + [code for code, _ in WRITE_LEVELS]
    run(folder, "chain_write", sequence_deck("kolstep model bench, write sequence on the transistors", "write.sp", dut, codes, WRITE_STOP, "chain_write"))
    chain_dc = dc_currents(folder / "chain_write_dc.txt")
    run(folder, "chain_pulses", pulse_deck("kolstep model fit, pulses on the transistors", dut, "chain_pulses"))
    chain_pulses = {code: judge_pulse(folder, "chain_pulses", code) for code in PULSE_CODES}
    run(folder, "clamp", clamp_deck())
    clamp = fit_clamp(folder)
    fitted_pulse = chain_pulses[PULSE_CODES[0]]
    drive = fit_pulse(fitted_pulse, clamp, fitted_pulse["top"] - fitted_pulse["left"])

    parameters = compose(mirror, array, trim, steps, vdd) | {"gclamp": clamp["gclamp"], "qkick": clamp["qkick"]} | drive
    card = model_card(parameters)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    supplies = f".param vdd={vdd}\n.param vddio={vddio}\n"
    (folder / "kolstep_fit.spice").write_text(f"* fitted at {corner}\n{supplies}{card}\n")
    for code in RECORD_TRIMS:
        weights = {f"w{bit}": float(w) for bit, w in zip(range(6, -1, -1), arrays[code]["weights"])}
        text = model_card(parameters | weights)
        (folder / f"kolstep_fit_trim{code}.spice").write_text(f"* fitted at {corner}, leg weights at trim code {code}\n{supplies}{text}\n")

    # the model over the same write sequence and pulses
    run(folder, "model_write", sequence_deck("kolstep model bench, write sequence on the model", "write.sp", dut, codes, WRITE_STOP, "model_write", model=card))
    model_dc = dc_currents(folder / "model_write_dc.txt")
    run(folder, "model_pulses", pulse_deck("kolstep model bench, pulses on the model", dut, "model_pulses", model=card))
    model_pulses = {code: judge_pulse(folder, "model_pulses", code) for code in PULSE_CODES}

    lsb = measure.lsb_of(dc_of(chain_dc, 0), dc_of(chain_dc, 127))
    chain_full, model_full = dc_of(chain_dc, 127), dc_of(model_dc, 127)
    chain_levels = level_currents(folder, "chain_write")
    model_levels = level_currents(folder, "model_write")
    differences = (model_levels - chain_levels) / lsb
    compared = int(np.count_nonzero(np.isfinite(differences)))

    edge_differences, plateau_differences, details = [], [], []
    for code in PULSE_CODES:
        chain_pulse, model_pulse = chain_pulses[code], model_pulses[code]
        for name in PULSE_EDGES:
            edge_differences.append(model_pulse[name] - chain_pulse[name])
            details += [(f"pulse_{code}_{name}_ns", 1e9 * chain_pulse[name]),
                        (f"pulse_{code}_{name}_diff_ns", 1e9 * edge_differences[-1])]
        plateau_differences.append((model_pulse["plateau"] - chain_pulse["plateau"]) / lsb)
        details += [(f"pulse_{code}_plateau_diff_lsb", plateau_differences[-1]),
                    (f"pulse_{code}_left_diff_lsb", (model_pulse["left"] - chain_pulse["left"]) / lsb)]
    edges_compared = int(np.count_nonzero(np.isfinite(edge_differences)))
    pulses_compared = int(np.count_nonzero(np.isfinite(plateau_differences)))
    fitted = sum(1 for name in FITTED if math.isfinite(parameters[name]))

    figure("fs_error_pct", 100 * abs(model_full - chain_full) / chain_full)
    figure("fs_model_ua", 1e6 * model_full)
    figure("write_diff_lsb", float(np.abs(differences).max()))
    figure("pulse_edge_diff_ns", 1e9 * float(np.abs(edge_differences).max()))
    figure("pulse_plateau_diff_lsb", float(np.abs(plateau_differences).max()))
    figure("fs_transistors_ua", 1e6 * chain_full)
    figure("fs_error_signed_pct", 100 * (model_full - chain_full) / chain_full)
    figure("lsb_ua", 1e6 * lsb)
    figure("parameters_fitted", fitted)
    figure("levels_compared", compared)
    figure("pulses_compared", pulses_compared)
    figure("pulse_edges_compared", edges_compared)
    for name in FITTED:
        figure(f"fit_{name}", parameters[name])
    figure("fit_array_residual_lsb", array["residual_lsb"])
    figure("clamp_mv", clamp["clamp_mv"])
    figure("stage_idle_na", clamp["idle_na"])
    for (code, _), difference in zip(WRITE_LEVELS, differences):
        figure(f"level_{code}_diff_lsb", difference)
    for name, value in details:
        figure(name, value)
    if fitted < len(FITTED) or compared < len(WRITE_LEVELS) or pulses_compared < len(PULSE_CODES) \
            or edges_compared < len(PULSE_CODES) * len(PULSE_EDGES):
        raise MeasureError(f"{fitted} of {len(FITTED)} parameters fitted, {compared} of {len(WRITE_LEVELS)} levels, "
                           f"{pulses_compared} of {len(PULSE_CODES)} pulses and {edges_compared} edges compared")


# records outside CI

SET_CODES = [127 - 8 * k for k in range(16)]
RESET_CODES = [64, 80, 96, 112, 127]
STEP = 500e-9
RECORD_START = 1e-6
RESET_PULSE = 50e-9


def schedule_sources(codes, vdd, start=RECORD_START, edge=0.1e-9):
    """One PWL source a code bit, idle at code 0 for start seconds, then one code each STEP."""
    lines = []
    for bit, name in enumerate(CODE_BITS):
        weight = 2 ** (6 - bit)
        points, level = [(0.0, 0.0)], 0.0
        for k, code in enumerate(codes + [0]):
            new = vdd * ((code // weight) % 2)
            if new != level:
                t = start + k * STEP
                points += [(t, level), (t + edge, new)]
                level = new
        text = " ".join(f"{t:.10g} {v:g}" for t, v in points)
        lines.append(f"v{name} {name}s 0 dc 0 pwl({text})")
    return lines


def enable_source(windows, vdd, edge=0.1e-9):
    """wr_en, high inside each (start, end) window and low elsewhere."""
    points = [(0.0, 0.0)]
    for start, end in windows:
        points += [(start, 0.0), (start + edge, vdd), (end, vdd), (end + edge, 0.0)]
    text = " ".join(f"{t:.10g} {v:g}" for t, v in points)
    return f"vwr wr_en 0 dc 0 pwl({text})"


def set_windows(codes):
    """The staircase with wr_en high, ending with wr_en falling."""
    return [(RECORD_START, RECORD_START + len(codes) * STEP)]


def reset_windows(codes):
    """Each code preset with wr_en low, then a pulse that ends 10 ns before the next code."""
    return [(RECORD_START + (k + 1) * STEP - RESET_PULSE - 10e-9, RECORD_START + (k + 1) * STEP - 10e-9)
            for k in range(len(codes))]


def trim_sources(trim):
    return [f"vt{b} t{b} 0 {{vdd*{(trim >> b) & 1}}}" for b in range(5)] + ["vhalf half 0 0"]


def record_linearity(folder, card, vdd, trim):
    bits = bit_sources("c", "code", 7, vdd)
    deck = "\n".join([
        "kolstep model record, linearity", f".include {card}", "",
        "vvddio vddio 0 {vddio}", "vcode code 0 0", "vwr wr_en 0 {vdd}",
    ] + bits + trim_sources(trim) + [
        "n1 vddio 0 iout ac6 ac5 ac4 ac3 ac2 ac1 ac0 t4 t3 t2 t1 t0 half wr_en kolstep_fit",
        "vsense iout out 0", "rload out 0 2.2k", "",
        ".control", f"pre_osdi {OSDI}", "set num_threads=1", "set width=400", "set numdgt=12",
        "dc vcode 0 127 1", "let code = v(code)", "let iout_a = i(vsense)",
        f"print code iout_a > linearity_{trim}.txt", ".endc", ".end",
    ]) + "\n"
    run(folder, f"linearity_{trim}", deck)
    table = read_print(folder / f"linearity_{trim}.txt", ["code", "iout_a"])
    return measure.linearity(np.round(table["code"]), table["iout_a"]) | {"current": table["iout_a"]}


def record_sequence(folder, card, vdd, name, codes, windows):
    stop = RECORD_START + (len(codes) + 1) * STEP
    deck = "\n".join([
        f"kolstep model record, {name} sequence", f".include {card}", f".include {ROOT}/benches/pcm_cell.spice", "",
        "vvddio vddio 0 {vddio}",
    ] + schedule_sources(codes, vdd) + trim_sources(TRIM) + [
        enable_source(windows, vdd),
        "n1 vddio 0 iout b6s b5s b4s b3s b2s b1s b0s t4 t3 t2 t1 t0 half wr_en kolstep_fit",
        "xcell iout 0 pcm_cell reset=0", f".save {CELL_CURRENT}", "",
        ".control", f"pre_osdi {OSDI}", "set num_threads=1",
        f"tran 0.5n {stop:g}", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {CELL_CURRENT}", ".endc", ".end",
    ]) + "\n"
    run(folder, name, deck)
    wave = read_wrdata(folder / f"{name}.txt", [CELL_CURRENT])
    if wave["_scale"][-1] < stop - 1e-9:
        raise MeasureError(f"{name} sequence ends early")
    return wave["_scale"], wave[CELL_CURRENT]


def records(report, picture, cards):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(report).parent / "model_records"
    folder.mkdir(parents=True, exist_ok=True)
    rows, curves, sequences = [], {}, None
    for path in cards:
        corner = Path(path).parent.name
        vdd, _, _ = read_card(path)
        for trim in RECORD_TRIMS:
            card = Path(path).resolve().with_name(f"kolstep_fit_trim{trim}.spice")
            result = record_linearity(folder, card, vdd, trim)
            rows.append((corner, trim, result))
            curves[corner, trim] = result
        if corner == "tt":
            sequences = [record_sequence(folder, Path(path).resolve(), vdd, "set", SET_CODES, set_windows(SET_CODES)),
                         record_sequence(folder, Path(path).resolve(), vdd, "reset", RESET_CODES, reset_windows(RESET_CODES))]
    if len(rows) != len(cards) * len(RECORD_TRIMS) or sequences is None:
        raise MeasureError("records need the tt card and every trim code")

    lines = ["| Corner | Trim code | Full scale (uA) | LSB (uA) | DNL min (LSB) | DNL max (LSB) | INL max (LSB) | Codes |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, trim, result in rows:
        lines.append(f"| {corner} | {trim} | {1e6 * result['current'][-1]:.2f} | {1e6 * result['lsb']:.4f} | "
                     f"{result['dnl_min_lsb']:.3f} | {result['dnl_max_lsb']:.3f} | {result['inl_max_lsb']:.3f} | {result['codes_checked']} |")
    Path(report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    figure_, axes = plt.subplots(3, 1, figsize=(8, 9))
    titles = ("SET staircase 127 to 7 in steps of 8, wr_en high, ending with wr_en falling",
              "stepped RESET 64 to 127, each code preset with wr_en low, 50 ns pulses")
    for ax, title, (time, current) in zip(axes[:2], titles, sequences):
        ax.plot(1e6 * time, 1e6 * current)
        ax.set_title(f"model at tt, trim code 14, SET cell: {title}", fontsize=9)
        ax.set_xlabel("time (us)")
        ax.set_ylabel("cell current (uA)")
        ax.grid(True, alpha=0.3)
    for trim in RECORD_TRIMS:
        result = curves["tt", trim]
        axes[2].plot(np.arange(128), result["inl"], label=f"INL, trim {trim}")
    axes[2].plot(np.arange(1, 128), curves["tt", TRIM]["dnl"], "k.", markersize=3, label="DNL, trim 14")
    axes[2].set_title("model at tt, DNL and endpoint INL against code", fontsize=9)
    axes[2].set_xlabel("code")
    axes[2].set_ylabel("LSB")
    axes[2].legend(fontsize=7, ncol=3)
    axes[2].grid(True, alpha=0.3)
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    figure_.text(0.01, 0.005, "make model-plots: kolstep_model fitted by signoff sim signoff/kolstep.toml model "
                 "at tt, ss_cold and ff_hot (extracted array and output stage, other blocks schematic)", fontsize=7)
    figure_.savefig(picture, dpi=100)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["bench"]:
        command = bench
    elif len(argv) >= 4 and argv[0] == "records":
        def command():
            records(argv[1], argv[2], argv[3:])
    else:
        print("usage: python3 -m kolstep.model bench | records REPORT PNG CARD...", file=sys.stderr)
        return 2
    try:
        command()
    except (MeasureError, SimulationError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
