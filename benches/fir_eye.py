import numpy as np


class EyeError(ValueError):
    pass


def _checked(time, *traces):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise EyeError("time must rise strictly and hold at least two points")
    out = []
    for trace in traces:
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape:
            raise EyeError("every trace must have one value a time point")
        if not np.all(np.isfinite(trace)):
            raise EyeError("a trace holds a value that is not finite")
        out.append(trace)
    return time, out


def eye(time, vin, vref, bits, first, ui, step=5e-12, span=2.0):
    """Opening and centre of vin against vref at the phase where the eye is widest.

    vin is inverted, so a one lies below vref. Bit n is launched at first + n * ui
    and sampled at first + n * ui + phase, the phase searched over span UI.
    Returns (centre, opening, phase), centre and opening in volts.
    """
    time, (vin, vref) = _checked(time, vin, vref)
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise EyeError("bits must be a sequence of 0 and 1")
    if bits.min() == bits.max():
        raise EyeError("the bits hold ones or zeros only")
    last = first + (len(bits) - 1) * ui + span * ui
    if first < time[0] or last > time[-1]:
        raise EyeError(f"the waveform from {time[0]:.3e} to {time[-1]:.3e} s misses "
                       f"the bits from {first:.3e} to {last:.3e} s")

    best = None
    ones = bits == 1
    for phase in np.arange(0.0, span * ui, step):
        instants = first + np.arange(len(bits)) * ui + phase
        margin = np.interp(instants, time, vin) - np.interp(instants, time, vref)
        high_one = margin[ones].max()
        low_zero = margin[~ones].min()
        opening = low_zero - high_one
        if best is None or opening > best[1]:
            best = ((low_zero + high_one) / 2, opening, phase)
    if best[1] <= 0:
        raise EyeError(f"the eye is closed (opening {best[1] * 1e3:.1f} mV)")
    return best


def drift(time, vin, start, opening, early=20e-9, late=1e-6):
    """Change of vin between early and late into a run of equal bits, as a share of the eye."""
    time, (vin,) = _checked(time, vin)
    if not opening > 0:
        raise EyeError("the eye opening must be positive")
    if start + early < time[0] or start + late > time[-1]:
        raise EyeError(f"the waveform ends at {time[-1]:.3e} s, before {start + late:.3e} s")
    moved = np.interp(start + late, time, vin) - np.interp(start + early, time, vin)
    return abs(moved) / opening


def worst(values):
    """The entry of largest magnitude, sign kept, and its key."""
    if not values:
        raise EyeError("no values to compare")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]
