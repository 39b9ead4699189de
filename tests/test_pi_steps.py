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


# CODE SOURCES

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
    moments, _ = live.plan(codes, 1.1e-9)
    lines = live.code_sources(codes, 1.8, moments)
    sources = [line for line in lines if line.startswith("vcode")]
    assert len(sources) == 6
    points = sum(line.count(" ") for line in sources)
    assert points > 0
    first = live.FIRST_UPDATE + live.LATE_BIT
    assert f"{first:.5e}" in " ".join(sources)
    with pytest.raises(ValueError):
        live.code_sources([0, 2], 1.8, [live.FIRST_UPDATE])
    with pytest.raises(ValueError):
        live.code_sources(codes, 1.8, moments[:-1])


def test_hold_schedule_goes_through_the_wrap():
    codes, holds = live.hold_schedule(63, 1)
    assert codes[:3] == [63, 0, 1] and codes[-1] == 63 and len(codes) == 65
    assert holds == [live.HOLD] * 64
    codes, holds = live.hold_schedule(0, -1)
    assert codes[:3] == [0, 63, 62] and len(holds) == 64


def test_plan_sends_after_each_hold():
    codes = [62, 63, 0, 1]
    moments, stop = live.plan(codes, [3e-9, 5e-9, 3e-9])
    assert moments == pytest.approx([live.FIRST_UPDATE, live.FIRST_UPDATE + 3e-9,
                                     live.FIRST_UPDATE + 8e-9])
    assert stop == pytest.approx(moments[-1] + live.LATE_BIT + live.REGISTER_LATENCY + 3e-9)
    moments, stop = live.plan(codes, 1.2e-9)
    assert moments[-1] == pytest.approx(live.FIRST_UPDATE + 2.4e-9)
    assert stop == pytest.approx(live.FIRST_UPDATE + 3.6e-9 + live.TAIL)
    with pytest.raises(ValueError):
        live.plan(codes, [3e-9, 3e-9])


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


# SETTLED EDGES

DECAY = 1.3e-9


def settling(settled, amplitude, count, decay=DECAY, start=0.55e-9, glitch=0.0):
    """Edges one period apart after an update, settling exponentially, the first one glitched."""
    times = start + PERIOD * np.arange(count)
    places = settled + amplitude * np.exp(-times / decay)
    places[0] += glitch
    return times, places


def test_extrapolation_lands_on_a_known_settled_edge():
    for amplitude in (2.5e-12, -2.5e-12):
        times, places = settling(512.3e-12, amplitude, 4, glitch=9e-12)
        edge, fitted, misfit = steps.settled_edge(times, places, DECAY, PERIOD)
        assert edge == pytest.approx(512.3e-12, abs=0.1e-12)
        assert fitted == 3 and misfit < 0.01e-12
        # the last edge alone is more than 0.1 ps off
        assert abs(places[-1] - 512.3e-12) > 0.1e-12


def test_extrapolation_from_two_edges_and_with_a_wrong_decay():
    times, places = settling(512.3e-12, 2e-12, 3)
    assert steps.settled_edge(times, places, DECAY, PERIOD)[0] == pytest.approx(512.3e-12,
                                                                                abs=0.1e-12)
    assert steps.settled_edge(times, places, DECAY, PERIOD)[1] == 2
    # half the decay time leaves the tail out, by more than the tolerance
    assert abs(steps.settled_edge(times, places, DECAY / 2, PERIOD)[0] - 512.3e-12) > 0.1e-12


def test_decay_time_recovers_a_known_decay():
    sequences = [settling(500e-12 + 15.6e-12 * code, 2e-12 * (1 + code % 3), 4, glitch=5e-12)
                 for code in range(6)]
    clean = [(times[1:], places[1:]) for times, places in sequences]
    assert steps.decay_time(clean, PERIOD) == pytest.approx(DECAY, rel=1e-6)
    # one code of another shape does not pull the median
    clean.append((clean[0][0], clean[0][1] + np.array([0, 3e-12, -1e-12])))
    assert steps.decay_time(clean, PERIOD) == pytest.approx(DECAY, rel=1e-6)


def test_decay_time_fails_without_decay_or_data():
    growing = [settling(500e-12, 2e-12, 4, decay=-DECAY) for _ in range(3)]
    with pytest.raises(steps.StepError):
        steps.decay_time(growing, PERIOD)
    with pytest.raises(steps.StepError):
        steps.decay_time([settling(500e-12, 2e-12, 2)], PERIOD)
    times, places = settling(500e-12, 2e-12, 4)
    with pytest.raises(steps.StepError):
        steps.decay_time([(times * 1.5, places)] * 3, PERIOD)


def test_a_settling_that_never_ends_fails():
    # a ramp of 2 ps a period fits no decay, and a slow decay still moves at the end
    times = 0.55e-9 + PERIOD * np.arange(5)
    with pytest.raises(steps.StepError, match="misses"):
        steps.settled_edge(times, 500e-12 + 2e-12 * np.arange(5), DECAY, PERIOD)
    times, places = settling(500e-12, 20e-12, 5, decay=8e-9)
    with pytest.raises(steps.StepError):
        steps.settled_edge(times, places, 8e-9, PERIOD)
    with pytest.raises(steps.StepError, match="misses"):
        steps.settled_edge(times, places, DECAY, PERIOD)


def test_a_turning_settling_drops_its_early_edges_or_fails():
    times = 0.55e-9 + PERIOD * np.arange(6)
    tail = -1.5e-12 * np.exp(-(times[2:] - times[2]) / DECAY)
    turning = 500e-12 + np.concatenate([[10.2e-12, -0.5e-12], tail])
    edge, fitted, _ = steps.settled_edge(times, turning, DECAY, PERIOD)
    assert edge == pytest.approx(500e-12, abs=0.01e-12) and fitted == 4
    with pytest.raises(steps.StepError):
        steps.settled_edge(times[:4], turning[:4], DECAY, PERIOD)


def test_settled_edge_rejects_garbled_and_missing_input():
    times, places = settling(500e-12, 2e-12, 4)
    with pytest.raises(steps.StepError):
        steps.settled_edge(times, places[:-1], DECAY, PERIOD)
    garbled = places.copy()
    garbled[2] = np.nan
    with pytest.raises(steps.StepError):
        steps.settled_edge(times, garbled, DECAY, PERIOD)
    with pytest.raises(steps.StepError):
        steps.settled_edge(times[:2], places[:2], DECAY, PERIOD)
    with pytest.raises(steps.StepError):
        steps.settled_edge(times, places, 0.0, PERIOD)


def ladder(steps_ps, base=300e-12):
    """Settled delays at 64 codes with the given steps from code 0 on; the wrap takes the rest."""
    delays = base + np.concatenate([[0], np.cumsum(steps_ps)]) * 1e-12
    return {code: float(delays[code]) for code in range(64)}


def test_settled_steps_through_the_wrap_and_largest_in_both_orders():
    even = [15.0] * 63
    even[20] = 19.0
    settled = ladder(even)
    found = steps.settled_steps(settled, PERIOD)
    assert found[20, 21] == pytest.approx(19e-12)
    assert found[63, 0] == pytest.approx((1000 - 15.0 * 62 - 19.0) * 1e-12)
    assert steps.largest_step(found) == (pytest.approx(51e-12), (63, 0))
    even = [15.9] * 63
    even[5], even[40] = 17.5, 16.8
    for order in (even, even[::-1]):
        found = steps.settled_steps(ladder(order), PERIOD)
        assert steps.largest_step(found)[0] == pytest.approx(17.5e-12)
    # a step the wrong way is kept with its sign and still counts by its size
    swapped = [16.22] * 63
    swapped[10] = -22.0
    found = steps.settled_steps(ladder(swapped), PERIOD)
    assert found[10, 11] == pytest.approx(-22e-12)
    assert steps.largest_step(found) == (pytest.approx(22e-12), (10, 11))


def test_settled_steps_across_the_period_and_missing_codes():
    settled = ladder([15.625] * 63, base=990e-12)
    shifted = {code: value - (PERIOD if value >= PERIOD else 0.0)
               for code, value in settled.items()}
    found = steps.settled_steps(shifted, PERIOD)
    assert max(found.values()) == pytest.approx(15.625e-12)
    del settled[17]
    with pytest.raises(steps.StepError):
        steps.settled_steps(settled, PERIOD)
    with pytest.raises(steps.StepError):
        steps.largest_step({})


def test_settling_sequences_follow_the_updates():
    found = [(0.0, 63), (2.0e-9, 0), (6.0e-9, 1)]
    offsets = np.array([0, 0, 3, 1, 0.5, 9, 2, 1, 0.5, 0.2]) * 1e-12
    edges = np.arange(0, 10) * PERIOD + 0.55e-9 + offsets
    reference = np.arange(-1, 12) * PERIOD
    sequences = steps.settling_sequences(edges, found, reference, PERIOD, 0.5e-9, 1e-9)
    assert [code for code, _, _ in sequences] == [0, 1]
    # the edge at 5.55 ns lies within 1 ns of the next update and is left out
    assert sequences[0][1] == pytest.approx([0.55e-9 + 3e-12, 1.55e-9 + 1e-12, 2.55e-9 + 0.5e-12])
    assert sequences[1][1][0] == pytest.approx(0.55e-9 + 2e-12)
    assert len(sequences[1][1]) == 4
    with pytest.raises(steps.StepError):
        steps.settling_sequences(edges, [(0.0, 63), (2.0e-9, 0), (2.9e-9, 1), (5.0e-9, 2)],
                                 reference, PERIOD, 0.5e-9, 1e-9)
    with pytest.raises(steps.StepError):
        steps.settled_phases([(0, *settling(500e-12, 1e-12, 4)), (0, *settling(500e-12, 1e-12, 4))],
                             DECAY, PERIOD)



def test_settled_phases_end_to_end_with_noise():
    rng = np.random.default_rng(5)
    truth = {code: 300e-12 + 15.625e-12 * code for code in range(8)}
    sequences = []
    for code, value in truth.items():
        count = 6 if code % 3 else 3
        times, places = settling(value, (-1) ** code * 3e-12, count, glitch=4e-12)
        places = places + rng.normal(0, 0.02e-12, count)
        sequences.append((code, times, places))
    clean = [(times[times >= steps.SETTLE_SKIP], places[times >= steps.SETTLE_SKIP])
             for _, times, places in sequences]
    decay = steps.decay_time(clean, PERIOD)
    assert decay == pytest.approx(DECAY, rel=0.1)
    settled = steps.settled_phases(sequences, decay, PERIOD)
    for code, value in truth.items():
        assert settled[code][0] == pytest.approx(value, abs=0.1e-12)


# SETTLING SWEEP IN RUNS

def test_settling_runs_cover_every_step_once():
    from sim import pi_live
    for direction in (1, -1):
        plans = pi_live.piece_schedules(63, direction, 2)
        steps_sent = [(codes[index], codes[index + 1]) for codes, _ in plans
                      for index in range(len(codes) - 1)]
        assert len(steps_sent) == len(set(steps_sent)) == 64
        assert plans[0][0][0] == 63 and plans[1][0][0] == plans[0][0][-1]
        assert all(len(holds) == 32 for _, holds in plans)
    assert pi_live.piece_schedules(63, 1, 1)[0][0] == pi_live.schedule(63, 1)


def test_settling_runs_that_do_not_split_fail():
    from sim import pi_live
    with pytest.raises(ValueError):
        pi_live.piece_schedules(63, 1, 3)
