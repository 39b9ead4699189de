"""Edge steps and steering states of the interpolator from its live-stepped waveforms."""

import numpy as np

from sim.deck import rx_pi_steering
from sim.measure import crossings

LINES = ([f"tob{unit}" for unit in range(1, 9)] + [f"toa{unit}" for unit in range(1, 9)]
         + [f"sa{index}b" for index in range(4)] + [f"sb{index}b" for index in range(4)])
STATES = {tuple(rx_pi_steering(code)[name] for name in LINES): code for code in range(64)}
# Line changes closer together than this belong to one register update.
UPDATE_SPREAD = 150e-12


class StepError(RuntimeError):
    pass


# STEERING LINES

def decode(levels):
    """Code of one set of steering levels, keyed by line name."""
    try:
        state = tuple(int(levels[name]) for name in LINES)
    except KeyError as error:
        raise StepError(f"steering line {error} is missing") from None
    if state not in STATES:
        raise StepError(f"steering state {dict(zip(LINES, state))} is no code")
    return STATES[state]


def updates(time, lines, vdd, start):
    """Register updates as (time, code): the state at start, then one entry a group of line changes."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < time[-1]:
        raise StepError(f"start {start:.4e} s lies outside the waveform")
    changes = []
    for name in LINES:
        if name not in lines:
            raise StepError(f"steering line {name} is missing")
        value = np.asarray(lines[name], dtype=float)
        changes += list(crossings(time, value, vdd / 2, rising=True))
        changes += list(crossings(time, value, vdd / 2, rising=False))
    changes = sorted(moment for moment in changes if moment > start)
    groups = []
    for moment in changes:
        if groups and moment - groups[-1][-1] < UPDATE_SPREAD:
            groups[-1].append(moment)
        else:
            groups.append([moment])

    def code_at(moment):
        return decode({name: np.interp(moment, time, lines[name]) > vdd / 2 for name in LINES})

    result = [(float(start), code_at(start))]
    for group in groups:
        settled = group[-1] + UPDATE_SPREAD / 2
        if settled > time[-1]:
            raise StepError("a steering update is still under way at the end of the waveform")
        result.append((float(group[0]), code_at(settled)))
    return result


def check_sequence(found, expected):
    """The codes the second rank took must be the codes sent, in order, none skipped."""
    codes = [code for _, code in found]
    if codes != list(expected):
        raise StepError(f"the steering lines took codes {codes} where {list(expected)} were sent")


# SAMPLING EDGES

def edge_moves(edges, period):
    """Each cycle's edge movement against the clock period; an added or dropped edge fails."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise StepError(f"{len(edges)} edges, too few to measure")
    intervals = np.diff(edges)
    added = int(np.count_nonzero(intervals < period / 2))
    dropped = int(np.count_nonzero(intervals > 1.5 * period))
    if added or dropped:
        raise StepError(f"{added} edges added and {dropped} dropped in {len(edges)}")
    return intervals - period


def step_figures(moves, direction, tolerance):
    """Largest movement in a cycle, and the cycles that move against the code's direction.

    direction is +1 where the code rises (the edge moves later) and -1 where it falls.
    """
    if direction not in (1, -1):
        raise ValueError(f"direction {direction} is neither +1 nor -1")
    moves = np.asarray(moves, dtype=float)
    if len(moves) == 0:
        raise StepError("no edge movements to judge")
    largest = float(np.max(np.abs(moves)))
    backward = int(np.count_nonzero(moves * direction < -tolerance))
    return largest, backward


def phases(edges, reference, period):
    """Each edge's delay after the latest reference edge, unwrapped from edge to edge."""
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if len(edges) == 0:
        raise StepError("no edges to place")
    result = np.empty(len(edges))
    for index, moment in enumerate(edges):
        before = reference[reference <= moment]
        if len(before) == 0:
            raise StepError(f"no reference edge before the edge at {moment:.4e} s")
        delay = moment - before[-1]
        if index:
            delay += period * np.round((result[index - 1] - delay) / period)
        result[index] = delay
    return result


def code_steps(edges, found, reference, period, lag, direction, tolerance):
    """Each code step judged by the edges it moves: largest move, steps that go backwards.

    A code's settled edge is the last one its update governs. A step from one code to the next
    covers every edge after the old code's settled edge up to the new code's, and each of them
    is measured from the old settled edge, so a glitch in the cycle after an update counts as
    well as the settled step. A step goes backwards when any of its edges lies behind the old
    settled edge, against the direction of the code.
    """
    if direction not in (1, -1):
        raise ValueError(f"direction {direction} is neither +1 nor -1")
    edges = np.asarray(edges, dtype=float)
    places = phases(edges, reference, period)
    if len(found) < 2:
        raise StepError("no code update to judge")
    bounds = [update for update, _ in found[1:]] + [np.inf]
    settled = []
    for position, (start, code) in enumerate(found):
        begin = -np.inf if position == 0 else start + lag
        inside = np.flatnonzero((edges >= begin) & (edges < bounds[position] + lag))
        if len(inside) == 0:
            raise StepError(f"code {code} governs no edge before {bounds[position] + lag:.4e} s")
        settled.append(int(inside[-1]))
    largest, backward, judged = 0.0, 0, 0
    for first, last in zip(settled, settled[1:]):
        moves = places[first + 1:last + 1] - places[first]
        largest = max(largest, float(np.max(np.abs(moves))))
        backward += int(np.any(moves * direction < -tolerance))
        judged += 1
    if judged == 0:
        raise StepError("no code step to judge")
    return largest, backward, judged


def governed_edges(edges, found, lag):
    """For each code, the last edge in the span that its update governs.

    An update steers the crossings that follow it, and an edge leaves the clock path lag after
    its crossing, so code c governs the edges from its update plus lag to the next update plus lag.
    """
    edges = np.asarray(edges, dtype=float)
    result = {}
    for index, (start, code) in enumerate(found[1:], start=1):
        end = found[index + 1][0] if index + 1 < len(found) else np.inf
        inside = edges[(edges >= start + lag) & (edges < end + lag)]
        if len(inside) == 0:
            raise StepError(f"code {code} governs no edge between {start + lag:.4e} and "
                            f"{end + lag:.4e} s")
        result[code] = float(inside[-1])
    return result


def delays(edges, reference, period, floor=0.0):
    """Edge times less the latest reference edge, unwrapped over the codes in order.

    The first code's delay lies in [floor, floor + period); each next code's delay is the
    one nearest to its predecessor's.
    """
    reference = np.asarray(reference, dtype=float)
    result = {}
    previous = None
    for code, moment in edges.items():
        before = reference[reference <= moment]
        if len(before) == 0:
            raise StepError(f"no reference edge before the edge of code {code}")
        delay = moment - before[-1]
        if previous is None:
            delay = floor + np.mod(delay - floor, period)
        else:
            delay += period * np.round((previous - delay) / period)
        result[code] = float(delay)
        previous = delay
    return result
