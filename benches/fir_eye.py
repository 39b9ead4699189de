import numpy as np
from scipy.interpolate import CubicSpline

SETTLED = 0.005          # largest excursion ahead of a pulse, as a share of its peak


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


def level(time, trace, launch):
    """The median of trace before launch."""
    time, (trace,) = _checked(time, trace)
    before = trace[time < launch]
    if len(before) < 5:
        raise EyeError(f"fewer than five points before the launch at {launch:.3e} s")
    return float(np.median(before))


def peak(time, pulse, start, stop):
    """Time and height of the highest point of pulse between start and stop.

    The time is where the slope of the cubic spline through the samples is zero
    next to the highest sample, so it does not follow the time step.
    """
    time, (pulse,) = _checked(time, pulse)
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if len(inside) < 5:
        raise EyeError(f"fewer than five points from {start:.3e} to {stop:.3e} s")
    top = inside[np.argmax(pulse[inside])]
    height, fall = pulse[top], -pulse[inside].min()
    if not height > fall:
        raise EyeError(f"the pulse falls by {fall * 1e3:.2f} mV and rises by "
                       f"{height * 1e3:.2f} mV only, so its sign is swapped")
    if top in (inside[0], inside[-1]):
        raise EyeError(f"the pulse peaks at {time[top]:.4e} s, at the edge of the window "
                       f"from {start:.3e} to {stop:.3e} s")
    spline = CubicSpline(time, pulse)
    flat = spline.derivative().roots(extrapolate=False)
    flat = flat[(flat > time[top - 1]) & (flat < time[top + 1])]
    if not len(flat):
        raise EyeError(f"no turning point next to the highest sample at {time[top]:.4e} s")
    best = flat[np.argmax(spline(flat))]
    return float(best), float(spline(best))


def settled(time, pulse, launch, height):
    """Fails when pulse moves ahead of its launch by more than SETTLED of height."""
    ahead = np.abs(pulse[time < launch]).max()
    if ahead > SETTLED * height:
        raise EyeError(f"the trace moves by {ahead * 1e3:.3f} mV before the launch, against a "
                       f"{height * 1e3:.2f} mV pulse")


def tap_shift(main, back, launch, stop):
    """Pulse-peak shift from the main tap alone to the back tap alone, in seconds.

    main and back are (time, vin) of one pulse at weight 0 and at weight 15.
    vin is inverted, so the main tap's pulse falls. The back tap subtracts, so
    the back tap alone, weight 15 less weight 0, rises.
    """
    main_time, (main_vin,) = _checked(*main)
    back_time, (back_vin,) = _checked(*back)
    if back_time[0] < main_time[0] or back_time[-1] > main_time[-1]:
        raise EyeError("the weight 15 run reaches outside the weight 0 run")
    main_pulse = level(main_time, main_vin, launch) - main_vin
    back_pulse = back_vin - CubicSpline(main_time, main_vin)(back_time)
    back_pulse -= level(back_time, back_pulse, launch)

    times = []
    for time, pulse in ((main_time, main_pulse), (back_time, back_pulse)):
        when, height = peak(time, pulse, launch, stop)
        settled(time, pulse, launch, height)
        times.append(when)
    return times[1] - times[0]
