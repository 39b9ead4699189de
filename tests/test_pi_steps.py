import numpy as np
import pytest

from sim import deck
from sim import pi_live as live, pi_steps as steps

PERIOD = 1e-9
VDD = 1.8


# GRAY CODE AND STEERING

def test_gray_known_values():
    assert [deck.gray(code) for code in (0, 1, 2, 3, 31, 32, 63)] == [0, 1, 3, 2, 16, 48, 32]
    with pytest.raises(ValueError):
        deck.gray(64)


def test_every_step_moves_one_unit_and_only_an_empty_leg_select():
    for code in range(64):
        before, after = deck.rx_pi_steering(code), deck.rx_pi_steering((code + 1) % 64)
        assert bin(deck.gray(code) ^ deck.gray((code + 1) % 64)).count("1") == 1
        moved = [unit for unit in range(1, 9) if before[f"tob{unit}"] != after[f"tob{unit}"]]
        assert len(moved) == 1
        for leg, prefix in (("a", "sa"), ("b", "sb")):
            if any(before[f"{prefix}{index}b"] != after[f"{prefix}{index}b"] for index in range(4)):
                held = [state for state in (before, after)
                        if any(state[f"to{leg}{unit}"] for unit in range(1, 9))]
                assert len(held) == 1, f"leg {leg} holds units on both sides of step {code}"


def test_decode_inverts_the_steering_map():
    for code in range(64):
        assert steps.decode(deck.rx_pi_steering(code)) == code


def test_decode_rejects_garbled_states():
    levels = deck.rx_pi_steering(5)
    levels["toa1"] = levels["tob1"]
    with pytest.raises(steps.StepError):
        steps.decode(levels)
    del levels["toa1"]
    with pytest.raises(steps.StepError):
        steps.decode(levels)


# REGISTER UPDATES

def line_waves(codes, moments, stop=10e-9):
    time = np.linspace(0, stop, 10001)
    waves = {name: np.zeros_like(time) for name in steps.LINES}
    for index, code in enumerate(codes):
        begin = moments[index - 1] if index else 0.0
        inside = time >= begin
        for name, level in deck.rx_pi_steering(code).items():
            waves[name][inside] = level * VDD
    return time, waves


def test_updates_follow_the_codes():
    time, waves = line_waves([3, 4, 5], [2e-9, 5e-9])
    found = steps.updates(time, waves, VDD, 1e-9)
    assert [code for _, code in found] == [3, 4, 5]
    assert found[1][0] == pytest.approx(2e-9, abs=2e-12)
    steps.check_sequence(found, [3, 4, 5])
    with pytest.raises(steps.StepError):
        steps.check_sequence(found, [3, 4, 6])


def test_updates_reject_a_missing_line_or_late_update():
    time, waves = line_waves([3, 4], [2e-9])
    del waves["sb2b"]
    with pytest.raises(steps.StepError):
        steps.updates(time, waves, VDD, 1e-9)
    time, waves = line_waves([3, 4], [9.99e-9])
    with pytest.raises(steps.StepError):
        steps.updates(time, waves, VDD, 1e-9)


# EDGES

def test_edge_moves_known_steps():
    edges = np.cumsum([PERIOD + 15e-12, PERIOD + 16e-12, PERIOD - 2e-12, PERIOD])
    moves = steps.edge_moves(np.insert(edges, 0, 0.0), PERIOD)
    assert moves == pytest.approx([15e-12, 16e-12, -2e-12, 0.0], abs=1e-15)


@pytest.mark.parametrize("interval", [0.3e-9, 1.7e-9])
def test_edge_moves_fail_on_added_or_dropped_edge(interval):
    edges = np.cumsum([0, PERIOD, interval, PERIOD])
    with pytest.raises(steps.StepError):
        steps.edge_moves(edges, PERIOD)


def test_step_figures_both_directions_and_orders():
    rising = [15e-12, 22e-12, -3e-12, 0.5e-12]
    assert steps.step_figures(rising, 1, 1e-12) == (pytest.approx(22e-12), 1)
    assert steps.step_figures(rising[::-1], 1, 1e-12) == (pytest.approx(22e-12), 1)
    falling = [-15e-12, -31e-12, 3e-12, -0.5e-12]
    assert steps.step_figures(falling, -1, 1e-12) == (pytest.approx(31e-12), 1)
    assert steps.step_figures(falling, 1, 1e-12) == (pytest.approx(31e-12), 2)
    with pytest.raises(steps.StepError):
        steps.step_figures([], 1, 1e-12)
    with pytest.raises(ValueError):
        steps.step_figures(rising, 0, 1e-12)


def test_governed_edges_and_delays():
    found = [(0.0, 63), (2e-9, 0), (3e-9, 1)]
    edges = np.array([0.6e-9, 1.6e-9, 2.6e-9, 3.62e-9, 4.64e-9])
    governed = steps.governed_edges(edges, found, 0.5e-9)
    assert governed == {0: pytest.approx(2.6e-9), 1: pytest.approx(4.64e-9)}
    reference = np.arange(0, 8) * PERIOD + 0.1e-9
    delays = steps.delays(governed, reference, PERIOD)
    assert delays[0] == pytest.approx(0.5e-9)
    assert delays[1] == pytest.approx(0.54e-9)
    with pytest.raises(steps.StepError):
        steps.governed_edges(edges, [(0.0, 63), (5.5e-9, 0), (5.6e-9, 1)], 0.5e-9)


def test_delays_unwrap_past_the_period():
    settled = {62: 10.98e-9, 63: 11.995e-9, 0: 13.01e-9}
    reference = np.arange(0, 20) * PERIOD
    delays = steps.delays(settled, reference, PERIOD)
    assert delays[0] - delays[63] == pytest.approx(15e-12)
    assert delays[63] == pytest.approx(0.995e-9)


# CODE SOURCES

def test_code_sources_change_one_late_bit_a_step():
    codes = live.schedule(62, 1, count=3)
    assert codes == [62, 63, 0, 1]
    lines = live.code_sources(codes, 1.8, 1.1e-9)
    sources = [line for line in lines if line.startswith("vcode")]
    assert len(sources) == 6
    points = sum(line.count(" ") for line in sources)
    assert points > 0
    first = live.FIRST_UPDATE + live.LATE_BIT
    assert f"{first:.5e}" in " ".join(sources)
    with pytest.raises(ValueError):
        live.code_sources([0, 2], 1.8, 1.1e-9)


# CODE STEPS

# An edge every period 700 ps after the reference, moved by the code; updates 200 ps after an
# edge, so each edge lies clear of the span boundaries half a period after the updates.
REFERENCE = np.arange(0, 12) * PERIOD
UPDATES = [(0.0, 10), (2.0e-9, 11), (3.3e-9, 12), (4.4e-9, 13)]


def edges_at(offsets, base=700e-12):
    return np.arange(len(offsets)) * PERIOD + base + np.asarray(offsets)


def judge(offsets, direction=1, reference=REFERENCE, updates=UPDATES):
    return steps.code_steps(edges_at(offsets), updates, reference, PERIOD, 0.5e-9, direction,
                            1e-12)


def test_code_steps_known_answer_with_a_rebound():
    offsets = [0, 0, 16e-12, 14e-12, 30e-12, 45e-12, 45e-12]
    largest, backward, judged = judge(offsets)
    assert (largest, backward, judged) == (pytest.approx(16e-12, abs=1e-15), 0, 3)
    moves = steps.edge_moves(edges_at(offsets), PERIOD)
    assert steps.step_figures(moves, 1, 1e-12) == (pytest.approx(16e-12, abs=1e-15), 1)


def test_code_steps_count_a_glitch_behind_the_old_edge():
    assert judge([0, 0, -5e-12, 14e-12, 30e-12, 45e-12, 45e-12])[1] == 1
    assert judge([0, 0, 98e-12, 14e-12, 30e-12, 45e-12, 45e-12])[0] == pytest.approx(98e-12,
                                                                                     abs=1e-15)


def test_code_steps_down_and_both_orders():
    falling = [0, 0, -16e-12, -14e-12, -30e-12, -55e-12, -55e-12]
    assert judge(falling, -1) == (pytest.approx(25e-12, abs=1e-15), 0, 3)
    assert judge(falling, 1)[1] == 3
    early = [0, 0, 25e-12, 25e-12, 35e-12, 45e-12, 45e-12]
    late = [0, 0, 10e-12, 10e-12, 20e-12, 45e-12, 45e-12]
    for offsets in (early, late):
        assert judge(offsets)[0] == pytest.approx(25e-12, abs=1e-15)


def test_code_steps_through_the_period():
    offsets = [0, 0, 15e-12, 15e-12, 30e-12, 45e-12, 45e-12]
    reference = np.arange(-1, 12) * PERIOD - 290e-12
    assert steps.phases(edges_at(offsets), reference, PERIOD)[0] == pytest.approx(990e-12)
    assert judge(offsets, reference=reference) == (pytest.approx(15e-12, abs=1e-15), 0, 3)


def test_code_steps_reject_garbled_inputs():
    offsets = [0, 0, 16e-12, 14e-12, 30e-12, 45e-12, 45e-12]
    with pytest.raises(steps.StepError):
        judge(offsets, updates=[(0.0, 10), (2.0e-9, 11), (2.1e-9, 12)])
    with pytest.raises(steps.StepError):
        judge(offsets, reference=REFERENCE + 2e-9)
    with pytest.raises(steps.StepError):
        judge(offsets, updates=UPDATES[:1])
    with pytest.raises(ValueError):
        judge(offsets, 0)
