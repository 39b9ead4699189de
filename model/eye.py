"""Eye and bathtub at vin predicted from the model's parameters."""

import numpy as np
from scipy.special import log_ndtr

from model.lane_model import UI

PHASE_STEP = 1e-12
JITTER_RMS = 3e-12
NOISE_RMS = 2e-3
TARGET_BER = 1e-12


class EyeError(ValueError):
    pass


def levels(params, dly, wt, bits, phases):
    """vref - vin for every bit at every phase, [phase, bit], noiseless.

    A phase is the time after the bit's launch. The bits repeat, so the first
    ones see the tail of the last, as in a long PRBS run.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) < 2 or np.all(bits == bits[0]):
        raise EyeError("an eye needs a pattern of both ones and zeros")
    if not np.all((bits == 0) | (bits == 1)):
        raise EyeError("bits must be 0 or 1")
    times = params.times()
    pulse = params.pulses[dly, wt]
    count = len(bits)
    low = int(np.floor((times[0] - np.max(phases)) / params.ui)) - 1
    high = int(np.ceil((times[-1] - np.min(phases)) / params.ui)) + 1
    shifts = np.arange(low, high + 1)
    # cursor k of phase: pulse at phase + k UI, weighting bit n - k
    cursors = np.interp(np.asarray(phases)[:, None] + shifts[None, :] * params.ui, times, pulse,
                        left=0.0, right=0.0)
    index = (np.arange(count)[None, :] - shifts[:, None]) % count
    return params.base[dly, wt] + cursors @ bits[index]


def margins(params, dly, wt, bits, phases):
    """Signed margin of every bit against vref, [phase, bit]: positive on its own side."""
    level = levels(params, dly, wt, bits, phases)
    return np.where(np.asarray(bits)[None, :] == 1, level, -level)


def eye(params, codes, bits, step=PHASE_STEP):
    """Height, width, best phase and the model's own sampling phase for one set of codes.

    The height is twice the smaller of the ones' and zeros' margins against
    vref at the best phase, the width the longest run of phases at which every
    bit lies on its own side of vref. Phases run over one clock period about
    the pulse peak, so the eye around the main cursor is found whole.
    """
    pulse = params.pulses[codes.dly, codes.wt]
    peak = params.times()[int(np.argmax(pulse))]
    phases = peak + np.arange(-UI, UI, step)
    signed = margins(params, codes.dly, codes.wt, bits, phases)
    ones = np.asarray(bits) == 1
    ones_margin = signed[:, ones].min(axis=1)
    zeros_margin = signed[:, ~ones].min(axis=1)
    height = 2 * np.minimum(ones_margin, zeros_margin)
    best = int(np.argmax(height))
    opened = np.minimum(ones_margin, zeros_margin) > 0
    width, centre = longest_run(opened, best)
    sampling = sampling_phase(params, codes.code)
    level = levels(params, codes.dly, codes.wt, bits, phases[best:best + 1])[0]
    return {
        "height": float(max(height[best], 0.0)),
        "opening": float(ones_margin[best] + zeros_margin[best]),
        "offset": float((level[ones].min() + level[~ones].max()) / 2),
        "width": float(width * step),
        "best_phase": float(phases[best]),
        "centre_phase": float(phases[centre]) if width else float(phases[best]),
        "sampling_phase": sampling,
        "sampling_from_best": float(np.mod(sampling - phases[best] + UI / 2, UI) - UI / 2),
        "trips": trip_points(params, codes),
    }


def longest_run(flags, around):
    """Length of the longest run of true flags, and its middle index."""
    run = longest = 0
    middle = around
    for index, flag in enumerate(flags):
        run = run + 1 if flag else 0
        if run > longest:
            longest, middle = run, index - run // 2
    return longest, middle


def sampling_phase(params, code):
    """The even slicers' sampling instant after the launch of the bit decided, modulo a UI pair."""
    return float(params.clock_offset + params.delays[code, 0])


def trip_points(params, codes):
    names = ("de", "ee", "do", "eo")
    trips = {name: params.trip(name, int(trim)) for name, trim in zip(names, codes.trim)}
    for name in ("ee", "eo"):
        trips[name] += float(params.thr_levels[codes.thr])
    return trips


# BATHTUB

def bathtub(params, codes, bits, noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS, step=PHASE_STEP):
    """Error rate against sampling phase with Gaussian noise and random jitter.

    The noise adds to every sample; each sampling instant moves by its own
    jitter draw, so the rate at a phase is the jitter-weighted mean over
    neighbouring phases of each bit's noise-only error probability. The
    slicer decides against vref.
    """
    if noise_rms <= 0 or jitter_rms <= 0:
        raise EyeError("the bathtub needs positive noise and jitter")
    pulse = params.pulses[codes.dly, codes.wt]
    peak = params.times()[int(np.argmax(pulse))]
    reach = 8 * jitter_rms
    phases = peak + np.arange(-UI - reach, UI + reach + step / 2, step)
    signed = margins(params, codes.dly, codes.wt, bits, phases)
    log_error = log_ndtr(-signed / noise_rms)                  # per bit, noise alone
    rate = np.exp(log_error).mean(axis=1)
    offsets = np.arange(-reach, reach + step / 2, step)
    weights = np.exp(-0.5 * (offsets / jitter_rms) ** 2)
    weights /= weights.sum()
    smoothed = np.convolve(rate, weights, mode="valid")
    kept = phases[len(offsets) // 2:len(offsets) // 2 + len(smoothed)]
    return kept, np.clip(smoothed, 1e-300, 1.0)


def horizontal_margin(phases, rate, target=TARGET_BER):
    """Width of the widest run of phases whose rate lies below target, in UI."""
    below = rate < target
    width, _ = longest_run(below, int(np.argmin(rate)))
    step = float(np.median(np.diff(phases)))
    return width * step / UI


def best_codes(params, bits, code=None):
    """dly and wt with the tallest predicted eye, for a model-only estimate."""
    from model.lane_model import Codes

    best = None
    for dly in range(params.pulses.shape[0]):
        for wt in range(params.pulses.shape[1]):
            shape = eye(params, Codes(dly=dly, wt=wt, code=code or 0), bits, step=5e-12)
            if best is None or shape["height"] > best[0]:
                best = (shape["height"], dly, wt)
    return best[1], best[2]


def phase_code(params, phase):
    """Interpolator code that samples nearest phase after a bit's launch.

    Either slicer pair may take the phase, so the distance is taken modulo a UI.
    """
    instants = params.clock_offset + params.delays[:, 0]
    distance = np.abs(np.mod(instants - phase + UI / 2, UI) - UI / 2)
    return int(np.argmin(distance))
