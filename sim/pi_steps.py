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

    A step from one code to the next covers every edge after the last one the old code governs
    up to the new code's last, and each of them is measured from the old code's last edge, so a
    glitch in the cycle after an update counts as well as the step itself. A step goes backwards
    when any of its edges lies behind the old code's last edge, against the direction of the code.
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


# SETTLED EDGES

# The first edge after an update comes from a crossing that the old code still shapes (1 to 10 ps
# off its trend at tt), and at ss the next one carries a faster settling of the other sign, so a
# code's settling is read from this long after its update.
SETTLE_SKIP = 1.4e-9
# At ss the settling slows down less than an exponential toward its end, and the fits miss single
# edges by up to 0.29 ps there.
FIT_TOLERANCE = 0.3e-12
MOVEMENT_LIMIT = 0.5e-12
EXTRAPOLATION_LIMIT = 2.5e-12
DECAY_RANGE = (0.2e-9, 10e-9)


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


def exponential_fit(times, phases, decay):
    """Settled value, amplitude and misfits of phase = settled + amplitude * exp(-time / decay)."""
    times = np.asarray(times, dtype=float)
    phases = np.asarray(phases, dtype=float)
    basis = np.vstack([np.ones_like(times), np.exp(-times / decay)]).T
    (settled, amplitude), *_ = np.linalg.lstsq(basis, phases, rcond=None)
    return float(settled), float(amplitude), phases - basis @ (settled, amplitude)


def decay_time(sequences, period, points=200):
    """Decay time that fits the sequences of three or more edges best, by trimmed least squares.

    Each sequence is (times after its update, phases) of one code's edges, whole periods apart,
    and is fitted with its own settled edge and amplitude. The quarter of the sequences that fit
    worst at a decay time are left out of its sum, so that codes of unusual settling (those
    entered from another octant going down) do not pull the decay.
    """
    usable = []
    for times, phases in sequences:
        times = np.asarray(times, dtype=float)
        phases = np.asarray(phases, dtype=float)
        if len(times) < 3:
            continue
        spacing = np.diff(times) / period
        if np.any(np.abs(spacing - np.round(spacing)) > 0.1) or np.any(spacing < 0.5):
            raise StepError("the edges of a settling sequence are not whole periods apart")
        usable.append((times, phases))
    if len(usable) < 4:
        raise StepError(f"{len(usable)} settling sequences of three or more edges, too few to "
                        "find the decay time")
    kept = len(usable) - len(usable) // 4
    grid = np.geomspace(*DECAY_RANGE, points)
    misfit = []
    for decay in grid:
        errors = sorted(float(np.sum(exponential_fit(t, p, decay)[2] ** 2)) for t, p in usable)
        misfit.append(sum(errors[:kept]))
    best = int(np.argmin(misfit))
    if best in (0, points - 1):
        raise StepError(f"the settling fits best at a decay time of {grid[best] * 1e9:.2f} ns, "
                        "an end of the range searched")
    # parabola through the best point and its neighbours, on the log grid
    low, middle, high = misfit[best - 1:best + 2]
    curvature = low - 2 * middle + high
    shift = 0.5 * (low - high) / curvature if curvature > 0 else 0.0
    return float(grid[best] * (grid[1] / grid[0]) ** shift)


def settled_edge(times, phases, decay, period):
    """A code's settled edge from the edges it governs, as (edge, edges fitted, largest misfit).

    times are the edges' times after the update and phases their delays. The edges from
    SETTLE_SKIP on are fitted to a decaying exponential of the run's decay time, whose settled
    value is the code's settled edge. Leading edges are dropped while the fit misses an edge by
    more than FIT_TOLERANCE, as long as three remain; two edges fit exactly. What the fit leaves
    must move by less than MOVEMENT_LIMIT over the last period, and the settled edge may lie at
    most EXTRAPOLATION_LIMIT beyond the last edge, so only the tail of a settling is extrapolated.
    """
    times = np.asarray(times, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if len(times) != len(phases):
        raise StepError(f"{len(times)} edge times against {len(phases)} phases")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(phases)):
        raise StepError("an edge time or phase is not a number")
    if not decay > 0:
        raise StepError(f"decay time {decay} is not positive")
    keep = times >= SETTLE_SKIP
    times, phases = times[keep], phases[keep]
    if len(times) < 2:
        raise StepError(f"{len(times)} edges from {SETTLE_SKIP * 1e9:.1f} ns after the update, "
                        "too few to extrapolate")
    for first in range(max(len(times) - 2, 1)):
        settled, _, misfit = exponential_fit(times[first:], phases[first:], decay)
        if np.max(np.abs(misfit)) <= FIT_TOLERANCE:
            break
    else:
        raise StepError(f"the settling misses a decaying exponential of {decay * 1e9:.2f} ns by "
                        f"{np.max(np.abs(misfit)) * 1e12:.2f} ps")
    span = times[-1] - times[-2]
    movement = abs(misfit[-1] - misfit[-2]) * period / span
    if movement >= MOVEMENT_LIMIT:
        raise StepError(f"the edge moves {movement * 1e12:.2f} ps a period at the end beyond "
                        "its fit")
    if abs(settled - phases[-1]) > EXTRAPOLATION_LIMIT:
        raise StepError(f"the settled edge lies {abs(settled - phases[-1]) * 1e12:.2f} ps beyond "
                        "the last edge")
    return settled, len(times) - first, float(np.max(np.abs(misfit)))


def settling_sequences(edges, found, reference, period, lag, blank):
    """For each update, its code and the times after it and phases of the edges it governs.

    The edges within blank before the next update are left out, because the first rank's capture
    of the next code moves them.
    """
    edges = np.asarray(edges, dtype=float)
    places = phases(edges, reference, period)
    if len(found) < 2:
        raise StepError("no code update to follow")
    result = []
    for index, (start, code) in enumerate(found[1:], start=1):
        end = found[index + 1][0] - blank if index + 1 < len(found) else np.inf
        inside = (edges >= start + lag) & (edges < end)
        if not np.any(inside):
            raise StepError(f"code {code} governs no edge between its update at {start:.4e} s and "
                            "the next code's capture")
        result.append((code, edges[inside] - start, places[inside]))
    return result


def settled_phases(sequences, decay, period):
    """Each code's settled edge delay, as {code: (delay, edges fitted, misfit)}.

    A code met twice in one sweep fails.
    """
    result = {}
    for code, times, places in sequences:
        if code in result:
            raise StepError(f"code {code} was settled twice in one sweep")
        try:
            result[code] = settled_edge(times, places, decay, period)
        except StepError as error:
            raise StepError(f"code {code}: {error}") from None
    return result


def settled_steps(settled, period, codes=64):
    """Step of the settled edge from each code to the next, the wrap from the last to 0 included.

    settled maps every code to its settled edge delay; each step is taken within half a period.
    """
    missing = [code for code in range(codes) if code not in settled]
    if missing:
        raise StepError(f"no settled edge for {len(missing)} codes, first {missing[0]}")
    result = {}
    for code in range(codes):
        following = (code + 1) % codes
        step = settled[following] - settled[code]
        result[code, following] = float(step - period * np.round(step / period))
    return result


def largest_step(steps):
    """The step of largest size and its code pair."""
    if not steps:
        raise StepError("no settled steps")
    pair = max(steps, key=lambda key: abs(steps[key]))
    return abs(steps[pair]), pair
