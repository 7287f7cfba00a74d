import numpy as np
import pytest

from kolstep import trim_logic

STEP = 4e-6


def currents_with_threshold_at(position):
    """Plain and half currents with one trim step of STEP, the threshold at `position` steps."""
    threshold = (trim_logic.VTRIM + trim_logic.OFFSET) / trim_logic.LOAD_OHM
    codes = np.arange(trim_logic.TRIM_CODES)
    plain = threshold + (codes - position) * STEP
    return plain, plain + STEP / 2


@pytest.mark.parametrize("position, code", [
    (12.1, 12),
    (11.9, 12),
    (12.4, 12),
    (12.6, 13),
    (0.3, 0),
    (-5.0, 0),
    (30.7, 31),
    (40.0, 31),
])
def test_rounds_to_the_nearest_code(position, code):
    plain, halves = currents_with_threshold_at(position)
    assert trim_logic.expected_code(plain, halves) == code


def test_closest_decision_in_steps():
    plain, halves = currents_with_threshold_at(12.1)
    assert trim_logic.closest_decision(plain, halves) == pytest.approx(0.1)


def test_falling_current_is_reported():
    plain, halves = currents_with_threshold_at(12.0)
    plain[20] = plain[19] - STEP
    assert "falls" in trim_logic.check_monotonic(plain, halves)
    plain, halves = currents_with_threshold_at(12.0)
    assert trim_logic.check_monotonic(plain, halves) == ""


def test_clock_stops_inside_a_window():
    words = trim_logic.clock(4e-6, [(1.2e-6, 3.2e-6)]).removeprefix("pwl(").removesuffix(")").split()
    points = [(float(t), float(v)) for t, v in zip(words[0::2], words[1::2])]
    rising = [t for (t, v), (_, after) in zip(points, points[1:]) if v == 0 and after > 0]
    assert rising == pytest.approx([0.5e-6, 3.5e-6])


def model_instances(deck):
    cards = {line.split()[1] for line in deck.splitlines() if line.startswith(".model ") and " kolstep_model" in line}
    return [line.split() for line in deck.splitlines() if line.startswith("n") and line.split()[-1] in cards]


def sources(deck):
    return {line.split()[1]: line.split()[3] for line in deck.splitlines() if line.startswith("v") and len(line.split()) == 4}


@pytest.mark.parametrize("deck", [
    trim_logic.dc_deck([10e-6, 11e-6]),
    trim_logic.transient_deck(trim_logic.search_case("held_high", 1.0), 10e-6, "sar.vvp"),
])
def test_wr_en_held_high(deck):
    instances = model_instances(deck)
    assert instances and all(len(nodes) == 19 and nodes[-2] == "wr_en" for nodes in instances)
    assert float(sources(deck)["wr_en"]) == trim_logic.VDD
