"""Eye, error count and energy from the lane's transient waveforms."""

import math
import re

import numpy as np

from spicedata import wrdata


class MeasureError(RuntimeError):
    pass


# WAVEFORM FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, the time as "time"."""
    try:
        return wrdata.read_wrdata(path, names)
    except wrdata.WrdataError as error:
        raise MeasureError(str(error)) from None


def transient_cpu_seconds(log):
    """CPU seconds of the transient analysis from ngspice's rusage report."""
    found = re.findall(r"^Transient analysis time\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the log holds {len(found)} transient analysis times, not one")
    try:
        seconds = float(found[0])
    except ValueError:
        raise MeasureError(f"unreadable transient analysis time {found[0]!r}") from None
    if not seconds > 0:
        raise MeasureError(f"transient analysis time {seconds} is not positive")
    return seconds


# EDGES AND SAMPLES

def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = np.asarray(value)[index]
    v1 = np.asarray(value)[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def sample_bits(time, value, instants, level):
    instants = np.asarray(instants, dtype=float)
    if len(instants) and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return (np.interp(instants, time, value) > level).astype(np.int8)


# BIT COMPARISON

def compare_windows(received, sent, latest):
    """One alignment shared by every window, and each window's errors there.

    received[w][i] is compared with sent[w][offset + i]. latest[w] is the
    largest offset at which every bit of window w was launched before it was
    received; a later one would match bits not yet sent, so it is not tried.
    Among offsets with the fewest errors in all windows the earliest wins.
    """
    if not received or len(received) != len(sent) or len(sent) != len(latest):
        raise MeasureError("received, sent and causal limits must cover the same windows")
    received = [np.asarray(bits, dtype=np.int8) for bits in received]
    sent = [np.asarray(bits, dtype=np.int8) for bits in sent]
    if any(len(bits) == 0 for bits in received):
        raise MeasureError("a window received no bits")
    last = min(min(int(limit), len(whole) - len(part))
               for part, whole, limit in zip(received, sent, latest))
    if last < 0:
        raise MeasureError("no causal alignment of the received bits inside the sent ones")
    best = None
    for offset in range(last + 1):
        errors = [int(np.count_nonzero(part != whole[offset:offset + len(part)]))
                  for part, whole in zip(received, sent)]
        if best is None or sum(errors) < sum(best[1]):
            best = (offset, errors)
    return {"offset": best[0], "bits": [len(part) for part in received], "errors": best[1]}


# ERROR SLICERS

def sampling_instants(edges, centres, ui):
    """The one clock edge within half a UI of each bit's eye centre."""
    edges = np.sort(np.asarray(edges, dtype=float))
    instants = []
    for centre in np.asarray(centres, dtype=float):
        near = edges[(edges >= centre - ui / 2) & (edges < centre + ui / 2)]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} sampling edges within half a UI of "
                               f"the bit centred at {centre:.4e} s")
        instants.append(near[0])
    return np.array(instants)


def check_error_slicer(vin, vthr, decisions, guard):
    """Error-slicer decisions against vin and vthr at the sampling instants.

    The slicer says 1 when vin lies below vthr. Samples within guard of vthr
    are counted and left out.
    """
    vin = np.asarray(vin, dtype=float)
    vthr = np.asarray(vthr, dtype=float)
    decisions = np.asarray(decisions)
    if not len(vin) == len(vthr) == len(decisions) or len(vin) == 0:
        raise MeasureError("samples of vin, vthr and the error decisions must be equal in number")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("an error decision is neither 0 nor 1")
    if not guard >= 0:
        raise MeasureError("the guard must not be negative")
    below = vin < vthr - guard
    above = vin > vthr + guard
    return {
        "inside": int(np.count_nonzero(~below & ~above)),
        "below": int(np.count_nonzero(below)),
        "above": int(np.count_nonzero(above)),
        "mismatches": int(np.count_nonzero(below & (decisions != 1))
                          + np.count_nonzero(above & (decisions != 0))),
    }


def require_error_slicer(counts, guard):
    """Fails on a mismatch beyond the guard, or on a zeros' side with no sample.

    The zeros lie about twice the ones' level from vthr, so an empty side above
    vthr means a broken threshold. The ones' side may be empty: sign-sign
    adaptation puts vthr among the ones, and a well-equalised eye keeps every
    one within the guard. The caller reports that side as unchecked.
    """
    if counts["mismatches"]:
        raise MeasureError(f"{counts['mismatches']} error-slicer decisions disagree with vin "
                           f"beyond the {guard * 1e3:.1f} mV guard")
    if counts["above"] == 0:
        raise MeasureError(f"no error-slicer sample lies above vthr beyond the "
                           f"{guard * 1e3:.1f} mV guard ({counts['inside']} inside, "
                           f"{counts['below']} below, {counts['above']} above)")
    return counts["below"] > 0


# EYE AT THE SLICER INPUT

def eye_margins(time, vin, vref, bits, start, ui, phase):
    """Signed margin of every bit at one phase; a one drives vin below vref."""
    instants = start + np.arange(len(bits)) * ui + phase
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("the eye window runs outside the waveform")
    level = np.interp(instants, time, vin) - np.interp(instants, time, vref)
    return np.where(np.asarray(bits) == 1, -level, level)


def find_latency(time, vin, vref, bits, first, ui, latest, step):
    """Delay from a bit's launch to the middle of its eye at vin.

    The delay with the fewest wrong decisions wins; among equals, the middle of
    the longest run of them, so the result sits in the eye and not at its edge.
    """
    delays, wrong = [], []
    for delay in np.arange(0.0, latest, step):
        if first + delay < time[0]:
            continue
        if first + delay + len(bits) * ui > time[-1]:
            break
        margins = eye_margins(time, vin, vref, bits, first, ui, delay)
        delays.append(delay)
        wrong.append(int(np.count_nonzero(margins <= 0)))
    if not delays:
        raise MeasureError("no latency fits inside the waveform")
    wrong = np.array(wrong)
    best = wrong == wrong.min()
    run = longest = 0
    centre = 0
    for index, flag in enumerate(best):
        run = run + 1 if flag else 0
        if run > longest:
            longest = run
            centre = index - run // 2
    return float(delays[centre])


def margin_table(time, vin, vref, bits, first, ui, delays):
    """Signed margins with one row a delay: bit n sampled at first + n ui + delay."""
    time = np.asarray(time, dtype=float)
    bits = np.asarray(bits)
    instants = first + np.arange(len(bits))[None, :] * ui + np.asarray(delays)[:, None]
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("the eye window runs outside the waveform")
    level = np.interp(instants, time, vin) - np.interp(instants, time, vref)
    return np.where(bits[None, :] == 1, -level, level)


def eye_shape(margins, bits, delays, ui):
    """Eye from a margin table over the delays of one absolute grid.

    The height is twice the smaller of the ones' and zeros' margins at the best
    delay, because the slicer decides against vref and an eye off vref loses
    the difference on one side. The opening (both margins added) and the offset
    of its centre from vref are given at the same delay, and the width is the
    longest run of delays at which every bit lies on its own side of vref.
    """
    bits = np.asarray(bits)
    if len(bits) < 2 or np.all(bits == bits[0]):
        raise MeasureError("an eye needs both ones and zeros")
    delays = np.asarray(delays, dtype=float)
    if len(delays) < 2:
        raise MeasureError("an eye needs at least two delays")
    if margins.shape != (len(delays), len(bits)):
        raise MeasureError("the margin table does not match the bits and delays")
    step = delays[1] - delays[0]
    ones = bits == 1
    one_margin = margins[:, ones].min(axis=1)
    zero_margin = margins[:, ~ones].min(axis=1)
    heights = 2 * np.minimum(one_margin, zero_margin)
    openings = one_margin + zero_margin
    # among delays of equal height the widest opening wins
    tied = np.nonzero(heights >= heights.max() - 1e-9)[0]
    best = int(tied[np.argmax(openings[tied])])

    run = longest = 0
    centre = None
    for index, is_open in enumerate(heights > 0):
        run = run + 1 if is_open else 0
        if run > longest:
            longest = run
            centre = index - run // 2
    return {
        "height": float(heights[best]),
        "opening": float(openings[best]),
        "offset": float(zero_margin[best] - one_margin[best]) / 2,
        "one_margin": float(one_margin[best]),
        "zero_margin": float(zero_margin[best]),
        "best": float(delays[best]),
        "width": min(longest * step, ui),
        "centre": float(delays[centre]) if centre is not None else math.nan,
    }


def eye(time, vin, vref, bits, start, ui, step):
    """Eye over all bits of one waveform, at delays from -ui to ui about start.

    Two UIs are searched so that an eye straddling a UI boundary is found whole.
    """
    delays = np.arange(-ui, ui, step)
    return eye_shape(margin_table(time, vin, vref, bits, start, ui, delays), bits, delays, ui)


def eye_of_windows(windows, ui, delays):
    """One eye over the bits of every window, all on the same grid of delays.

    Each window is (time, vin, vref, bits, first), bit n being launched at
    first + n ui in that window's own time.
    """
    if not windows:
        raise MeasureError("no window to take an eye from")
    tables, every = [], []
    for time, vin, vref, bits, first in windows:
        tables.append(margin_table(time, vin, vref, bits, first, ui, delays))
        every.append(np.asarray(bits))
    bits = np.concatenate(every)
    shape = eye_shape(np.concatenate(tables, axis=1), bits, delays, ui)
    return {**shape, "bits": len(bits)}


# ENERGY

def energy_per_bit(time, currents, vdd, start, stop, ui):
    """Energy a bit from each supply; a source's current is negative when it delivers."""
    if not stop > start:
        raise MeasureError("the energy window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the energy window runs outside the waveform")
    if not currents:
        raise MeasureError("no supply currents to integrate")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    bits = (stop - start) / ui
    shares = {}
    for name, current in currents.items():
        drawn = -np.interp(grid, time, current)
        shares[name] = float(vdd * np.trapezoid(drawn, grid) / bits)
    return shares
