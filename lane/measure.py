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

def compare_bits(received, sent):
    """Best alignment of the received stream inside the sent one, and its errors."""
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    if len(received) == 0:
        raise MeasureError("no bits were received")
    if len(sent) < len(received):
        raise MeasureError("fewer bits sent than received")
    best = None
    for offset in range(len(sent) - len(received) + 1):
        errors = int(np.count_nonzero(received != sent[offset:offset + len(received)]))
        if best is None or errors < best[1]:
            best = (offset, errors)
    return {"bits": len(received), "errors": best[1], "offset": best[0]}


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


def eye(time, vin, vref, bits, start, ui, step):
    """Inner eye height and width over all bits.

    Phases run over two UIs about start so an eye that straddles a UI boundary
    is still found whole. Width is the longest run of phases at which every bit
    lies on its own side of vref; height is the largest inner opening.
    """
    if len(bits) < 2 or np.all(np.asarray(bits) == bits[0]):
        raise MeasureError("an eye needs both ones and zeros")
    bits = np.asarray(bits)
    ones = bits == 1
    phases = np.arange(-ui, ui, step)
    heights = np.empty(len(phases))
    opened = np.empty(len(phases), dtype=bool)
    for index, phase in enumerate(phases):
        margins = eye_margins(time, vin, vref, bits, start, ui, phase)
        heights[index] = np.min(margins[ones]) + np.min(margins[~ones])
        opened[index] = np.min(margins) > 0
    run = longest = 0
    centre = None
    for index, is_open in enumerate(opened):
        run = run + 1 if is_open else 0
        if run > longest:
            longest = run
            centre = index - run // 2
    width = min(longest * step, ui)
    height = float(np.max(heights)) if longest else min(float(np.max(heights)), 0.0)
    return {
        "height": height,
        "width": width,
        "centre": float(phases[centre]) if centre is not None else math.nan,
    }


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
