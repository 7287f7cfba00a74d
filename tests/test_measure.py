import math
from pathlib import Path

import numpy as np
import pytest

from kolstep import measure, posts
from kolstep.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
LSB = 3.15e-6


def run_post(name, case, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case if isinstance(case, str) else case))
    code = posts.main([name])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return code, figures, err


def test_ideal_ramp(capsys, monkeypatch):
    code, fig, _ = run_post("linearity", "linearity_ideal", capsys, monkeypatch)
    assert code == 0
    assert fig["codes_checked"] == 128
    assert abs(fig["dnl_min_lsb"]) < 1e-6
    assert abs(fig["inl_max_lsb"]) < 1e-6
    assert fig["lsb_ua"] == pytest.approx(3.15, rel=1e-6)


def test_zero_current_read_from_code_zero(capsys, monkeypatch):
    code, fig, _ = run_post("linearity", "linearity_ideal", capsys, monkeypatch)
    assert code == 0
    assert fig["zero_ua"] == pytest.approx(0.02, rel=1e-6)
    # the sweep's first point is code 0, and the figure keeps its sign
    code, fig, _ = run_post("linearity", "linearity_zero_negative", capsys, monkeypatch)
    assert code == 0
    assert fig["zero_ua"] == pytest.approx(-0.1, rel=1e-6)
    assert abs(fig["dnl_min_lsb"]) < 1e-6


def test_known_dnl(capsys, monkeypatch):
    code, fig, _ = run_post("linearity", "linearity_dnl", capsys, monkeypatch)
    assert code == 0
    assert fig["dnl_min_lsb"] == pytest.approx(-0.6, abs=1e-6)
    assert fig["dnl_max_lsb"] == pytest.approx(0.6, abs=1e-6)
    assert fig["inl_max_lsb"] == pytest.approx(0.6, abs=1e-6)


def test_known_bow(capsys, monkeypatch):
    code, fig, _ = run_post("linearity", "linearity_bow", capsys, monkeypatch)
    assert code == 0
    # endpoint INL of the bow peaks between codes 63 and 64
    assert fig["inl_max_lsb"] == pytest.approx(0.8 * 4 * 63 * 64 / 127**2, abs=1e-6)


def test_sweep_steppings_counted(capsys, monkeypatch):
    code, fig, _ = run_post("linearity", "linearity_ideal", capsys, monkeypatch)
    assert code == 0
    assert fig["gmin_steppings"] == 2
    assert fig["drive_error_mv"] == pytest.approx(0.002)
    code, fig, _ = run_post("linearity", "linearity_stepping", capsys, monkeypatch)
    assert code == 0
    assert fig["gmin_steppings"] == 4


def test_driver_off_its_rail(capsys, monkeypatch):
    code, fig, _ = run_post("linearity", "linearity_drive", capsys, monkeypatch)
    assert code == 0
    assert fig["drive_error_mv"] == pytest.approx(40.0)


def test_missing_run_log_fails(capsys, monkeypatch):
    code, fig, err = run_post("linearity", "linearity_no_log", capsys, monkeypatch)
    assert code == 1
    assert not fig
    assert "run.log" in err


@pytest.mark.parametrize("case", ["linearity_worst_a", "linearity_worst_b"])
def test_worst_dnl_in_either_order(case, capsys, monkeypatch):
    code, fig, _ = run_post("linearity", case, capsys, monkeypatch)
    assert code == 0
    assert fig["dnl_min_lsb"] == pytest.approx(-0.7, abs=1e-6)
    assert fig["inl_max_lsb"] == pytest.approx(0.7, abs=1e-6)


def test_worst_inl_sign_in_either_order():
    codes = np.arange(128)
    for first, second in ((0.6, -0.8), (-0.8, 0.6)):
        current = codes * LSB
        current[40] += first * LSB
        current[90] += second * LSB
        assert measure.linearity(codes, current)["inl_max_lsb"] == pytest.approx(0.8)


def test_swapped_bits_fail_the_dnl_limit(capsys, monkeypatch):
    code, fig, _ = run_post("linearity", "linearity_swapped", capsys, monkeypatch)
    assert code == 0
    assert fig["dnl_min_lsb"] < -0.9
    assert fig["dnl_min_lsb"] == pytest.approx(-64.0, abs=1e-6)


def test_truncated_sweep_fails(capsys, monkeypatch):
    code, fig, err = run_post("linearity", "linearity_truncated", capsys, monkeypatch)
    assert code == 1
    assert not fig
    assert "100 codes" in err


def test_garbled_sweep_fails(capsys, monkeypatch):
    code, fig, err = run_post("linearity", "linearity_garbled", capsys, monkeypatch)
    assert code == 1
    assert not fig
    assert "unparsed" in err


def test_missing_sweep_fails(tmp_path, capsys, monkeypatch):
    code, fig, err = run_post("linearity", tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "missing" in err


def test_no_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert posts.main(["linearity"]) == 1


def test_codes_out_of_order():
    codes = np.arange(128)
    codes[[5, 6]] = codes[[6, 5]]
    with pytest.raises(MeasureError, match="ascending"):
        measure.linearity(codes, np.arange(128) * LSB)


def test_small_step_reads_zero(capsys, monkeypatch):
    code, fig, _ = run_post("settling", "settling_small_step", capsys, monkeypatch)
    assert code == 0
    assert fig["settle_ns"] == 0.0
    assert fig["edges_checked"] == 4


def test_three_lsb_step(capsys, monkeypatch):
    code, fig, _ = run_post("settling", "settling_three_lsb", capsys, monkeypatch)
    assert code == 0
    # 3 exp(-t / 50 ns) = 1 at 54.9 ns
    assert fig["settle_ns"] == pytest.approx(50 * math.log(3), abs=0.05)
    # the large steps of the case settle with 20 ns from 127 LSB away
    assert fig["settle_0_127_ns"] == pytest.approx(20 * math.log(127), abs=0.05)


def test_cut_settling_fails(capsys, monkeypatch):
    code, fig, err = run_post("settling", "settling_cut", capsys, monkeypatch)
    assert code == 1
    assert "ends" in err


def test_settle_time_known_answer():
    time = np.arange(0, 1e-6, 0.1e-9)
    edge = 100e-9
    current = np.where(time < edge, -3 * LSB, -3 * LSB * np.exp(-(time - edge) / 50e-9))
    assert measure.settle_time(time, current, edge, 0.0, LSB) == pytest.approx(50e-9 * math.log(3), abs=0.05e-9)
    # a falling step is judged the same way
    assert measure.settle_time(time, -current, edge, 0.0, LSB) == pytest.approx(50e-9 * math.log(3), abs=0.05e-9)


def test_settle_time_rejects_unsettled_tail():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasureError, match="still"):
        measure.settle_time(time, np.full_like(time, 0.8 * LSB), 100e-9, 0.0, LSB)


def test_write_good(capsys, monkeypatch):
    code, fig, _ = run_post("write", "write_good", capsys, monkeypatch)
    assert code == 0
    assert fig["levels_checked"] == 9
    assert fig["levels_missed"] == 0
    # 90% to 10% of a 20 ns exponential
    assert fig["reset_fall_ns"] == pytest.approx(20 * math.log(9), abs=0.5)


@pytest.mark.parametrize("case, level, error", [("write_level_high", 36, 1.5), ("write_level_low", 84, -1.2)])
def test_write_level_off_is_caught(case, level, error, capsys, monkeypatch):
    code, fig, _ = run_post("write", case, capsys, monkeypatch)
    assert code == 0
    assert fig["levels_missed"] == 1
    assert fig[f"level_{level}_error_lsb"] == pytest.approx(error, abs=0.01)
    assert fig["worst_level_error_lsb"] == pytest.approx(abs(error), abs=0.01)


def test_write_cut_fails(capsys, monkeypatch):
    code, fig, err = run_post("write", "write_cut", capsys, monkeypatch)
    assert code == 1
    assert "levels_missed" not in fig


def test_write_levels_worst_in_either_order():
    time = np.arange(0, 3e-6, 1e-9)
    for first, second in ((0.5, -1.4), (-1.4, 0.5)):
        current = np.where(time < 1e-6, 10 * LSB + first * LSB, 20 * LSB + second * LSB)
        result = measure.write_levels(time, current, [(10, 0.9e-6), (20, 2.9e-6)], {10: 10 * LSB, 20: 20 * LSB}, LSB)
        assert [r["missed"] for r in result] == [abs(first) > 1, abs(second) > 1]
        assert max(abs(r["error_lsb"]) for r in result) == pytest.approx(1.4)


def test_unknown_post():
    assert posts.main(["nothing"]) == 2


def test_settling_without_a_dc_code_fails(tmp_path, capsys, monkeypatch):
    source = CASES / "settling_three_lsb"
    (tmp_path / "settling.txt").write_text((source / "settling.txt").read_text())
    lines = (source / "settling_dc.txt").read_text().splitlines()
    # rows 3 and 4 hold codes 127 and 63
    (tmp_path / "settling_dc.txt").write_text("\n".join(l for l in lines if not l.startswith(("3\t", "4\t"))) + "\n")
    code, fig, err = run_post("settling", tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "no DC current for code 127" in err


# fast write pulses

PULSE_CODES = [127, 96, 112, 127, 12]
RISE_5NS = 5 * math.log(9)


def exponential_edge(tau, rising, step=0.01e-9):
    time = np.arange(0, 200e-9, step)
    edge = 50e-9
    settled = 1 - np.exp(-np.clip(time - edge, 0, None) / tau)
    return time, edge, (settled if rising else 1 - settled) * 400e-6


@pytest.mark.parametrize("rising", [True, False])
def test_transition_time_of_a_5ns_edge(rising):
    time, edge, current = exponential_edge(5e-9, rising)
    start, end = (0.0, 400e-6) if rising else (400e-6, 0.0)
    assert 1e9 * measure.transition_time(time, current, edge - 5e-9, start, end) == pytest.approx(10.99, abs=0.01)


@pytest.mark.parametrize("rising", [True, False])
def test_transition_time_doubles_with_the_time_constant(rising):
    time, edge, current = exponential_edge(10e-9, rising)
    start, end = (0.0, 400e-6) if rising else (400e-6, 0.0)
    measured = 1e9 * measure.transition_time(time, current, edge - 5e-9, start, end)
    assert measured == pytest.approx(2 * RISE_5NS, abs=0.01)
    assert measured > 15


@pytest.mark.parametrize("rising", [True, False])
def test_transition_in_the_wrong_direction_fails(rising):
    time, edge, current = exponential_edge(5e-9, rising)
    # the opposite step of what the signal does
    start, end = (400e-6, 0.0) if rising else (0.0, 400e-6)
    with pytest.raises(MeasureError, match="no (rising|falling) crossing"):
        measure.transition_time(time, current, edge - 5e-9, start, end)


def test_transition_already_under_way_fails():
    time, edge, current = exponential_edge(5e-9, True)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.transition_time(time, current, edge + 5e-9, 0.0, 400e-6)


def test_delay_known_answer():
    time, edge, current = exponential_edge(5e-9, True)
    trigger = np.where(time >= edge - 2e-9, 1.8, 0.0)
    trigger[np.argmax(time >= edge - 2e-9) - 1] = 0.9
    # trigger crosses 0.9 V at 48 ns, the current reaches half its step 5 ln 2 ns after 50 ns
    lag = measure.delay(time, trigger, current, 40e-9, 0.9, 200e-6, 1)
    assert 1e9 * lag == pytest.approx(2 + 5 * math.log(2), abs=0.02)


def test_delay_without_a_response_fails():
    time, edge, _ = exponential_edge(5e-9, True)
    trigger = np.where(time >= edge, 1.8, 0.0)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.delay(time, trigger, np.zeros_like(time), 40e-9, 0.9, 200e-6, 1)


def test_window_figures():
    time = np.arange(0, 100e-9, 1e-9)
    values = np.where((time > 40e-9) & (time < 45e-9), -3.0, 1.0)
    assert measure.mean_over(time, values, 0, 30e-9) == pytest.approx(1.0)
    assert measure.largest_magnitude(time, values, 30e-9, 60e-9) == pytest.approx(3.0)
    assert measure.largest_magnitude(time, values, 50e-9, 60e-9) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="outside"):
        measure.mean_over(time, values, 50e-9, 150e-9)
    with pytest.raises(MeasureError, match="empty"):
        measure.largest_magnitude(time, values, 50e-9, 50e-9)


def test_plateau_error_known_answer():
    time = np.arange(0, 100e-9, 1e-9)
    values = np.full_like(time, 100.5 * LSB)
    assert measure.plateau_error(time, values, 40e-9, 100 * LSB, LSB) == pytest.approx(0.5)
    with pytest.raises(MeasureError, match="outside"):
        measure.plateau_error(time, values, 140e-9, 100 * LSB, LSB)


def test_time_below_known_answer():
    time = np.arange(0, 100e-9, 0.01e-9)
    bitline = np.where(time < 20e-9, 3.3, 3.3 * np.exp(-np.clip(time - 20e-9, 0, None) / 2e-9))
    assert 1e9 * measure.time_below(time, bitline, 0.1, 10e-9) == pytest.approx(10 + 2 * math.log(33), abs=0.01)


def test_time_below_needs_a_high_start_and_a_low_end():
    time = np.arange(0, 100e-9, 0.1e-9)
    with pytest.raises(MeasureError, match="already below"):
        measure.time_below(time, np.zeros_like(time), 0.1, 10e-9)
    with pytest.raises(MeasureError, match="not below"):
        measure.time_below(time, np.full_like(time, 0.2), 0.1, 10e-9)


def plateau_expected(code, offset, tau=5e-9, lag=1e-9, left=0.2):
    """Error 40 ns into a pulse that rises from left towards its code plus offset, in LSB."""
    return offset - (code + 0.02e-6 / LSB + offset - left) * math.exp(-(40e-9 - lag) / tau)


def test_pulses_good(capsys, monkeypatch):
    code, fig, _ = run_post("reset_pulse", "reset_pulse_good", capsys, monkeypatch)
    assert code == 0
    assert fig["pulses_checked"] == 5
    assert fig["edges_checked"] == 11
    assert fig["levels_checked"] == 8
    assert fig["left_windows"] == 7
    assert fig["levels_missed"] == 0
    for number in range(1, 6):
        assert fig[f"pulse_{number}_rise_ns"] == pytest.approx(RISE_5NS, abs=0.05)
        assert fig[f"pulse_{number}_fall_ns"] == pytest.approx(math.log(9), abs=0.02)
        assert fig[f"pulse_{number}_delay_on_ns"] == pytest.approx(1 + 5 * math.log(2), abs=0.02)
        assert fig[f"pulse_{number}_delay_off_ns"] == pytest.approx(1 + math.log(2), abs=0.02)
        assert fig[f"pulse_{number}_plateau_error_lsb"] == pytest.approx(plateau_expected(PULSE_CODES[number - 1], 0), abs=0.002)
    assert fig["set_fall_ns"] == pytest.approx(math.log(9), abs=0.02)
    assert fig["rise_max_ns"] == pytest.approx(RISE_5NS, abs=0.05)
    assert fig["plateau_error_worst_lsb"] == pytest.approx(-plateau_expected(127, 0), abs=0.002)
    assert fig["left_max_lsb"] == pytest.approx(0.2, abs=0.001)


@pytest.mark.parametrize("case, first, third", [("reset_pulse_worst_a", -0.8, 0.6), ("reset_pulse_worst_b", 0.6, -0.8)])
def test_pulse_worst_in_either_order(case, first, third, capsys, monkeypatch):
    code, fig, _ = run_post("reset_pulse", case, capsys, monkeypatch)
    assert code == 0
    assert fig["rise_max_ns"] == pytest.approx(5.5 * math.log(9), abs=0.05)
    assert fig["fall_max_ns"] == pytest.approx(1.5 * math.log(9), abs=0.02)
    assert fig["delay_on_max_ns"] == pytest.approx(1 + 5.5 * math.log(2), abs=0.02)
    assert fig["delay_off_max_ns"] == pytest.approx(1 + 1.5 * math.log(2), abs=0.02)
    errors = [plateau_expected(127, first), plateau_expected(112, third)]
    assert fig["plateau_error_min_lsb"] == pytest.approx(min(errors), abs=0.002)
    assert fig["plateau_error_max_lsb"] == pytest.approx(max(errors), abs=0.002)
    assert fig["plateau_error_worst_lsb"] == pytest.approx(max(abs(e) for e in errors), abs=0.002)
    assert fig["plateau_error_worst_lsb"] > 0.8
    assert fig["left_max_lsb"] == pytest.approx(0.9, abs=0.001)


@pytest.mark.parametrize("case, message", [("reset_pulse_cut", "ends"), ("reset_pulse_garbled", "unparsed")])
def test_broken_pulse_record_fails(case, message, capsys, monkeypatch):
    code, fig, err = run_post("reset_pulse", case, capsys, monkeypatch)
    assert code == 1
    assert "pulses_checked" not in fig and "rise_max_ns" not in fig
    assert message in err


def test_pulse_level_off_is_caught(tmp_path, capsys, monkeypatch):
    source = CASES / "reset_pulse_good"
    (tmp_path / "reset_pulse_dc.txt").write_text((source / "reset_pulse_dc.txt").read_text())
    lines = (source / "reset_pulse.txt").read_text().splitlines()
    # the code 36 step runs from 7.4 to 7.9 us, and the next starts 1 ns after its edge
    for k, line in enumerate(lines[1:], 1):
        fields = line.split()
        if 7.5e-6 <= float(fields[0]) <= 7.9005e-6:
            fields[1] = f"{float(fields[1]) + 1.5 * LSB:.9e}"
            lines[k] = " ".join(fields)
    (tmp_path / "reset_pulse.txt").write_text("\n".join(lines) + "\n")
    code, fig, _ = run_post("reset_pulse", tmp_path, capsys, monkeypatch)
    assert code == 0
    assert fig["levels_missed"] == 1
    assert fig["level_36_error_lsb"] == pytest.approx(1.5, abs=0.01)


def test_pulse_without_dc_currents_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "reset_pulse.txt").write_text((CASES / "reset_pulse_good" / "reset_pulse.txt").read_text())
    code, fig, err = run_post("reset_pulse", tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "missing" in err


def test_both_pulse_records_fail(tmp_path, capsys, monkeypatch):
    for case, name in (("reset_pulse_good", "reset_pulse.txt"), ("reset_pulse_good", "reset_pulse_dc.txt"),
                       ("reset_pulse_reset_good", "reset_pulse_reset.txt")):
        (tmp_path / name).write_text((CASES / case / name).read_text())
    code, fig, err = run_post("reset_pulse", tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "2 fast write records" in err


def test_no_pulse_record_fails(tmp_path, capsys, monkeypatch):
    code, fig, err = run_post("reset_pulse", tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "0 fast write records" in err


@pytest.mark.parametrize("case, low", [("reset_pulse_reset_good", 0.5 + math.log(33)), ("reset_pulse_reset_slow", 0.5 + 4 * math.log(33))])
def test_reset_cell_bitline(case, low, capsys, monkeypatch):
    code, fig, _ = run_post("reset_pulse", case, capsys, monkeypatch)
    assert code == 0
    assert fig["reset_pulses_checked"] == 1
    assert fig["bitline_low_ns"] == pytest.approx(low, abs=0.02)
    assert fig["bitline_peak_v"] == pytest.approx(3.3, abs=0.01)


def test_reset_cell_cut_fails(capsys, monkeypatch):
    code, fig, err = run_post("reset_pulse", "reset_pulse_reset_cut", capsys, monkeypatch)
    assert code == 1
    assert "bitline_low_ns" not in fig
    assert "ends" in err


EDGE_TAU = 4500 * 2.3e-12
EDGE_FULL = 0.02e-6 + 127 * LSB


def edge_expected(tau):
    """Error at 40 ns of a rise with time constant tau, 3 ns behind wr_en, against the ideal source."""
    elapsed = 40e-9 - 3e-9 - tau * math.log(2)
    return 0.5 * EDGE_FULL * (math.exp(-elapsed / EDGE_TAU) - math.exp(-elapsed / tau)) / LSB


def test_edge_pulse_on_the_ideal_source(capsys, monkeypatch):
    code, fig, _ = run_post("reset_pulse", "reset_pulse_edge_good", capsys, monkeypatch)
    assert code == 0
    assert fig["edge_pulses_checked"] == 1
    assert fig["edge_cell_ohm"] == pytest.approx(4500, rel=1e-6)
    assert fig["edge_tau_ns"] == pytest.approx(10.35, rel=1e-6)
    assert fig["edge_dc_ua"] == pytest.approx(1e6 * EDGE_FULL, rel=1e-6)
    assert fig["lsb_ua"] == pytest.approx(3.15, rel=1e-6)
    ideal = EDGE_FULL * (1 - 0.5 * math.exp(-(37e-9 - EDGE_TAU * math.log(2)) / EDGE_TAU))
    assert fig["edge_ideal_ua"] == pytest.approx(1e6 * ideal, abs=0.01)
    assert fig["edge_cell_ua"] == pytest.approx(1e6 * ideal, abs=0.01)
    assert fig["edge_error_lsb"] == pytest.approx(0, abs=0.005)
    assert fig["edge_delay_on_ns"] == pytest.approx(3 + 10.35 * math.log(2), abs=0.01)


@pytest.mark.parametrize("case, error", [("reset_pulse_edge_low", -1.5), ("reset_pulse_edge_high", 1.2),
                                         ("reset_pulse_edge_slow", edge_expected(2 * EDGE_TAU))])
def test_edge_pulse_error(case, error, capsys, monkeypatch):
    code, fig, _ = run_post("reset_pulse", case, capsys, monkeypatch)
    assert code == 0
    assert fig["edge_error_lsb"] == pytest.approx(error, abs=0.005)
    assert fig["edge_pulses_checked"] == 1


def test_edge_pulse_slow_rise_is_far_off():
    # a time constant twice the ideal source's leaves the cell about 14 LSB short at 40 ns
    assert edge_expected(2 * EDGE_TAU) < -10


@pytest.mark.parametrize("case, message", [("reset_pulse_edge_cut", "ends"), ("reset_pulse_edge_garbled", "unparsed"),
                                           ("reset_pulse_edge_no_voltage", "no column vdc"),
                                           ("reset_pulse_edge_two_pulses", "2 rising edges")])
def test_broken_edge_record_fails(case, message, capsys, monkeypatch):
    code, fig, err = run_post("reset_pulse", case, capsys, monkeypatch)
    assert code == 1
    assert "edge_error_lsb" not in fig and "edge_pulses_checked" not in fig
    assert message in err


def test_edge_record_without_dc_currents_fails(tmp_path, capsys, monkeypatch):
    name = "reset_pulse_edge.txt"
    (tmp_path / name).write_text((CASES / "reset_pulse_edge_good" / name).read_text())
    code, fig, err = run_post("reset_pulse", tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "missing" in err


def test_against_rc_needs_a_rise():
    time = np.arange(0, 100e-9, 0.1e-9)
    falling = 400e-6 * np.exp(-time / 10e-9)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.against_rc(time, falling, 400e-6, 10e-9, 0, 50e-9)
    rising = 400e-6 * (1 - np.exp(-time / 10e-9))
    with pytest.raises(MeasureError, match="not positive"):
        measure.against_rc(time, rising, 400e-6, -10e-9, 0, 50e-9)
    with pytest.raises(MeasureError, match="not positive"):
        measure.against_rc(time, rising, 0.0, 10e-9, 0, 50e-9)
