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
