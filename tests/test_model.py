import math

import numpy as np
import pytest

from kolstep import model
from kolstep.measure import MeasureError


def write_print(path, columns):
    names = list(columns)
    rows = len(columns[names[0]])
    lines = ["Index   " + "   ".join(names), "-" * 40]
    for k in range(rows):
        lines.append(f"{k}\t" + "\t".join(f"{columns[n][k]:.12e}" for n in names))
    path.write_text("\n".join(lines) + "\n")


def write_wave(path, time, current):
    lines = ["time i(vsense)"] + [f"{t:.12e} {i:.12e}" for t, i in zip(time, current)]
    path.write_text("\n".join(lines) + "\n")


CODES = np.arange(128)
BITS = (CODES[:, None] >> np.arange(6, -1, -1)) & 1


def test_array_weights_recovered(tmp_path):
    weights = np.array([0.998, 0.4985, 0.2493, 0.1246, 0.0624, 0.0311, 0.0157])
    ir = 10.16e-6
    current = 2e-11 + ir * BITS @ weights
    write_print(tmp_path / "array.txt", {"code": CODES, "iop_a": current, "ir_a": np.full(128, ir), "ir_v": np.full(128, 1.12)})
    fit = model.fit_array(tmp_path, "array")
    assert fit["weights"] == pytest.approx(weights, rel=1e-9)
    assert fit["residual_lsb"] < 1e-6
    assert fit["codes"] == 128


def test_array_holds_the_ends(tmp_path):
    # a bow that no set of weights can follow must still leave codes 0 and 127 exact
    ir = 10e-6
    current = ir * (BITS @ (0.5 ** np.arange(7))) * (1 + 0.002 * np.sin(np.pi * CODES / 127))
    write_print(tmp_path / "array.txt", {"code": CODES, "iop_a": current, "ir_a": np.full(128, ir), "ir_v": np.full(128, 1.1)})
    fit = model.fit_array(tmp_path, "array")
    assert fit["offset"] + ir * fit["weights"].sum() == pytest.approx(current[127], rel=1e-12)
    assert fit["offset"] == pytest.approx(current[0], abs=1e-18)


def test_array_short_sweep_fails(tmp_path):
    write_print(tmp_path / "array.txt", {"code": CODES[:100], "iop_a": CODES[:100] * 1e-7, "ir_a": np.full(100, 1e-5), "ir_v": np.full(100, 1.1)})
    with pytest.raises(MeasureError):
        model.fit_array(tmp_path, "array")


def test_trim_line_recovered(tmp_path):
    t = np.repeat(np.arange(32), 2)
    half = np.tile([0, 1], 32)
    ir_gain, kstep, khalf = 1.02, 0.0107, 0.52
    current = ir_gain * model.IREF * (model.K0 + kstep * t + khalf * kstep * half)
    write_print(tmp_path / "trim.txt", {"index": np.arange(64), "ir_a": current})
    fit = model.fit_trim(tmp_path)
    assert fit["ir_gain"] == pytest.approx(ir_gain, rel=1e-9)
    assert fit["kstep"] == pytest.approx(kstep, rel=1e-9)
    assert fit["khalf"] == pytest.approx(khalf, rel=1e-9)
    assert model.trim_current(fit, 14) == pytest.approx(ir_gain * model.IREF * (model.K0 + 14 * kstep), rel=1e-12)


def test_trim_short_sweep_fails(tmp_path):
    write_print(tmp_path / "trim.txt", {"index": np.arange(40), "ir_a": 1e-5 + 1e-8 * np.arange(40)})
    with pytest.raises(MeasureError):
        model.fit_trim(tmp_path)


def step_wave(tau_rise, tau_fall, stop):
    time = np.arange(0, stop, 0.5e-9)
    low, high = 0.1e-6, 400e-6
    current = np.full(time.size, low)
    rising = (time >= model.STEP_RISE) & (time < model.STEP_FALL)
    current[rising] = high - (high - low) * np.exp(-(time[rising] - model.STEP_RISE) / tau_rise)
    falling = time >= model.STEP_FALL
    start = high - (high - low) * math.exp(-(model.STEP_FALL - model.STEP_RISE) / tau_rise)
    current[falling] = low + (start - low) * np.exp(-(time[falling] - model.STEP_FALL) / tau_fall)
    return time, current, low, high


def test_step_time_constants(tmp_path):
    time, current, low, high = step_wave(85e-9, 110e-9, model.STEP_STOP)
    write_wave(tmp_path / "steps.txt", time, current)
    write_print(tmp_path / "steps_dc.txt", {"codes_dc": [0, 127], "idc": [low, high]})
    fit = model.fit_steps(tmp_path)
    assert fit["tau_rise"] == pytest.approx(85e-9, rel=0.01)
    assert fit["tau_fall"] == pytest.approx(110e-9, rel=0.01)


def test_step_run_cut_short_fails(tmp_path):
    time, current, low, high = step_wave(85e-9, 110e-9, 3.2e-6)
    write_wave(tmp_path / "steps.txt", time, current)
    write_print(tmp_path / "steps_dc.txt", {"codes_dc": [0, 127], "idc": [low, high]})
    with pytest.raises(MeasureError):
        model.fit_steps(tmp_path)


def mirror_files(folder, rout, vknee, vddio=3.3):
    iin = np.arange(121) * 0.2e-6
    write_print(folder / "mirror_in.txt", {"iin_a": iin, "iout_a": 20 * iin + 1e-7, "iin_v": 2.2 - 0.02 * iin / 1e-6})
    vout = np.arange(0, vddio + 1e-9, 0.01)
    full = 404e-6
    # the same tanh knee as the model, so the fit must give vknee back
    knee = np.tanh(math.atanh(0.99) * (vddio - vout) / vknee)
    current = full * knee * (1 + (model.VFIT - vout) / (rout * full))
    write_print(folder / "mirror_out.txt", {"vout": vout, "iout_a": current})


def test_mirror_rout_and_knee(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDIO", "3.3")
    mirror_files(tmp_path, 5e6, 0.6)
    fit = model.fit_mirror(tmp_path)
    assert fit["rout"] == pytest.approx(5e6, rel=1e-3)
    assert fit["vknee"] == pytest.approx(0.6, abs=0.01)
    assert model.mirror_at(fit, 10e-6) == pytest.approx(200.1e-6, rel=1e-9)


def test_mirror_sweep_short_of_rail_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDIO", "3.6")
    mirror_files(tmp_path, 5e6, 0.6)
    with pytest.raises(MeasureError):
        model.fit_mirror(tmp_path)


def test_card_round_trip(tmp_path):
    card = tmp_path / "kolstep_fit.spice"
    card.write_text("* fitted at tt\n.param vdd=1.8\n.param vddio=3.3\n" + model.model_card({"gain": 20.0, "tau_rise": 8e-8}) + "\n")
    vdd, vddio, line = model.read_card(card)
    assert (vdd, vddio) == (1.8, 3.3)
    assert line == ".model kolstep_fit kolstep_model gain=20 tau_rise=8e-08"


def test_card_without_supplies_fails(tmp_path):
    card = tmp_path / "kolstep_fit.spice"
    card.write_text(model.model_card({"gain": 20.0}) + "\n")
    with pytest.raises(MeasureError):
        model.read_card(card)


def test_write_sources_found():
    lines = model.pwl_lines("write.sp")
    assert [line.split()[0] for line in lines] == ["vb6", "vb5", "vb4", "vb3", "vb2", "vb1", "vb0"]


def test_schedule_plays_codes():
    lines = model.schedule_sources([127, 96, 12], 1.8)
    levels = {}
    for line in lines:
        name = line.split()[0][1:]
        values = [float(x) for x in line[line.index("pwl(") + 4:-1].split()]
        levels[name] = (np.array(values[0::2]), np.array(values[1::2]))

    def code_at(t):
        return sum(int(np.interp(t, *levels[name]) > 0.9) << (6 - bit) for bit, name in enumerate(model.CODE_BITS))

    assert [code_at(t) for t in (0.5e-6, 1.25e-6, 1.75e-6, 2.25e-6, 2.75e-6)] == [0, 127, 96, 12, 0]


def write_columns(path, time, columns):
    names = ["time"] + list(columns)
    rows = [" ".join(f"{v:.12e}" for v in values) for values in zip(time, *columns.values())]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def clamp_wave(path, held, charge, stop=model.CLAMP_STOP, idle=0.0):
    time = np.arange(0, stop, 0.05e-9)
    after = time - (model.CLAMP_RELEASE + 1e-9)
    # the release kick as an exponential of known area, on top of the mirror's idle output once released
    cell = np.where(after > 0, -charge / 2e-9 * np.exp(-np.clip(after, 0, None) / 2e-9) + idle, 0.0)
    write_columns(path, time, {"v(clamped)": np.full(time.size, held), model.CELL_CURRENT: cell,
                               model.IDLE_CURRENT: np.full(time.size, idle)})


def test_clamp_conductance_and_charge(tmp_path):
    clamp_wave(tmp_path / "clamp.txt", 3.2e-3, 0.23e-12)
    fit = model.fit_clamp(tmp_path)
    assert fit["gclamp"] == pytest.approx(model.CLAMP_CURRENT / 3.2e-3, rel=1e-9)
    assert fit["qkick"] == pytest.approx(0.46e-12, rel=1e-3)


def test_clamp_takes_the_mirror_idle_output(tmp_path):
    clamp_wave(tmp_path / "clamp.txt", 3.2e-3, 0.23e-12, idle=0.1e-6)
    fit = model.fit_clamp(tmp_path)
    assert fit["gclamp"] == pytest.approx((model.CLAMP_CURRENT + 0.1e-6) / 3.2e-3, rel=1e-9)
    assert fit["qkick"] == pytest.approx(0.46e-12, rel=1e-3)
    assert fit["idle_na"] == pytest.approx(100, rel=1e-9)


def test_stage_sourcing_with_no_input_fails(tmp_path):
    clamp_wave(tmp_path / "clamp.txt", 3.2e-3, 0.23e-12, idle=20e-6)
    with pytest.raises(MeasureError):
        model.fit_clamp(tmp_path)


def test_clamp_that_is_not_on_fails(tmp_path):
    clamp_wave(tmp_path / "clamp.txt", 1.5, 0.23e-12)
    with pytest.raises(MeasureError):
        model.fit_clamp(tmp_path)


def test_clamp_run_cut_short_fails(tmp_path):
    clamp_wave(tmp_path / "clamp.txt", 3.2e-3, 0.23e-12, stop=30e-9)
    with pytest.raises(MeasureError):
        model.fit_clamp(tmp_path)


def pulse_wave(path, drive, clamp, high, left, vdd=1.8):
    """A pulse shaped as the model's own equations have it, as fit_pulse reads them."""
    time = np.arange(0, model.PULSE_STOP, 0.01e-9)
    enable = vdd * np.clip((time - model.PULSE_RISE) / 0.1e-9, 0, 1) * np.clip((model.PULSE_FALL + 0.1e-9 - time) / 0.1e-9, 0, 1)
    total = model.CELL_FARAD + drive["cpin"]
    rc = model.CELL_OHM * total
    release = model.PULSE_RISE + 0.05e-9 + drive["tau_off"] * math.log(2)
    kicked = left - 0.5 * clamp["qkick"] / (total * model.CELL_OHM)
    current = np.where(time < release, left, high - (high - kicked) * np.exp(-np.clip(time - release, 0, None) / rc))
    closing = model.PULSE_FALL + 0.05e-9 + drive["tau_on"] * math.log(2)
    ramp = np.clip(time - closing, 0, None)
    falling = left + (current - left) * np.exp(-clamp["gclamp"] * ramp ** 2 / (2 * drive["tau_on"] * total))
    current = np.where(time < closing, current, falling)
    write_columns(path, time, {model.CELL_CURRENT: current, "v(wr_en)": enable})


def test_pulse_fit_recovers_the_drive(tmp_path):
    drive = {"tau_on": 1.4e-9, "tau_off": 0.8e-9, "cpin": 0.6e-12}
    clamp = {"gclamp": 0.12, "qkick": 0.46e-12}
    pulse_wave(tmp_path / "chain_127.txt", drive, clamp, 400e-6, 1.5e-6)
    edges = model.judge_pulse(tmp_path, "chain", 127)
    assert edges["rise"] == pytest.approx(model.CELL_OHM * (model.CELL_FARAD + 0.6e-12) * math.log(9), rel=5e-3)
    assert edges["left"] == pytest.approx(1.5e-6, rel=1e-9)
    fit = model.fit_pulse(edges, clamp, edges["top"] - edges["left"])
    assert fit["cpin"] == pytest.approx(0.6e-12, rel=0.01)
    assert fit["tau_off"] == pytest.approx(0.8e-9, rel=0.02)
    assert fit["tau_on"] == pytest.approx(1.4e-9, rel=0.02)


def test_pulse_with_the_clamp_off_fails(tmp_path):
    drive = {"tau_on": 1.4e-9, "tau_off": 0.8e-9, "cpin": 0.6e-12}
    pulse_wave(tmp_path / "chain_127.txt", drive, {"gclamp": 0.12, "qkick": 0.46e-12}, 400e-6, 200e-6)
    with pytest.raises(MeasureError):
        model.judge_pulse(tmp_path, "chain", 127)


def test_rise_faster_than_the_cell_fails():
    edges = {"rise": 8e-9, "delay_on": 4e-9, "delay_off": 1e-9}
    with pytest.raises(MeasureError):
        model.fit_pulse(edges, {"gclamp": 0.12, "qkick": 0.46e-12}, 400e-6)


def instance(deck):
    return next(line.split() for line in deck.splitlines() if line.endswith(" kolstep_fit") or line.endswith(" kolstep_core"))


def test_model_write_deck_holds_wr_en_high():
    dut = {"kit": "kit_cells.spice", "vdd": 1.8, "vddio": 3.3}
    deck = model.sequence_deck("write", "write.sp", dut, [0, 127], 1e-6, "model_write", model=".model kolstep_fit kolstep_model")
    nodes = instance(deck)
    assert len(nodes) == 19 and nodes[-2] == "wr_en"
    assert "vwr wr_en 0 {vdd}" in deck.splitlines()


def test_pulse_decks_share_the_enable(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    dut = {"kit": "kit_cells.spice", "vdd": 1.8, "vddio": 3.3}
    chain = model.pulse_deck("chain", dut, "chain_pulses")
    card = model.pulse_deck("model", dut, "model_pulses", model=".model kolstep_fit kolstep_model")
    enable = [line.split(None, 3)[3] for deck in (chain, card) for line in deck.splitlines() if line.startswith("vwr ")]
    assert len(enable) == 2 and enable[0] == enable[1]
    assert "xbwr wr_ens 0 0 vdd_tb vdd_tb wr_en sky130_fd_sc_hd__buf_2" in chain.splitlines()
    assert instance(card)[-2] == "wr_en"
    for deck, name in ((chain, "chain_pulses"), (card, "model_pulses")):
        assert [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata")] == [f"{name}_{c}.txt" for c in model.PULSE_CODES]


def test_record_windows():
    reset = model.reset_windows(model.RESET_CODES)
    for k, (start, end) in enumerate(reset):
        assert end - start == pytest.approx(model.RESET_PULSE)
        assert model.RECORD_START + k * model.STEP < start and end < model.RECORD_START + (k + 1) * model.STEP
    (start, end), = model.set_windows(model.SET_CODES)
    assert end == pytest.approx(model.RECORD_START + len(model.SET_CODES) * model.STEP)


@pytest.mark.parametrize("deck", ["mirror", "clamp"])
def test_fit_decks_reach_the_output_stage_at_its_pins(monkeypatch, deck):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = model.mirror_deck(3.3) if deck == "mirror" else model.clamp_deck()
    stages = [line for line in text.splitlines() if line.startswith("x") and line.split()[-1] == "kolstep_output"]
    assert stages and all(len(line.split()) == 9 for line in stages)
    assert "kolstep_mirror" not in text and "kolstep_clamp" not in text
    assert "@m." not in text
    enables = {line.split()[6] for line in stages}
    assert enables == ({"wr_en"} if deck == "mirror" else {"wr_low", "wr_en", "wr_high"})
