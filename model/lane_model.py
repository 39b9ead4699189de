"""Bit-by-bit model of the lane from the transmitter's words to the deserialiser's."""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

UI = 500e-12
CLOCK_PERIOD = 2 * UI
SLICERS = ("de", "ee", "do", "eo")
DLY_CODES = 16
WT_CODES = 16
PI_CODES = 64
TRIM_CODES = 32
THR_CODES = 64
WORD_BITS = 8


BIT_TABLE = ((np.arange(256)[:, None] >> np.arange(WORD_BITS)) & 1).astype(float)


class ParamsError(ValueError):
    pass


@dataclass(frozen=True)
class Codes:
    dly: int = 8
    wt: int = 8
    code: int = 0
    thr: int = 0
    trim: tuple = (16, 16, 16, 16)  # de, ee, do, eo
    seg: int = 0xFF

    def check(self):
        ranges = {"dly": DLY_CODES, "wt": WT_CODES, "code": PI_CODES, "thr": THR_CODES}
        for name, size in ranges.items():
            value = getattr(self, name)
            if not (isinstance(value, (int, np.integer)) and 0 <= value < size):
                raise ValueError(f"{name} {value!r} is outside 0..{size - 1}")
        if len(self.trim) != 4 or not all(0 <= int(t) < TRIM_CODES for t in self.trim):
            raise ValueError(f"trim {self.trim!r} must be four codes of 0..{TRIM_CODES - 1}")


# PARAMETERS

@dataclass
class Params:
    """Every figure the model takes from block runs at one corner.

    Levels are vref - vin in volts, so a one sent is positive. Times are
    seconds. A pulse is the change of vref - vin that one bit sent as a one
    makes over a run of zeros, sampled every pulse_step from pulse_start after
    the bit's nominal launch (the lane deck's launch time of its word at
    tx_ser's inputs plus its index in UI); base is vref - vin for a run of
    zeros and idle the same with the driver idle.
    """

    corner: str
    pulse_start: float
    pulse_step: float
    pulses: np.ndarray          # [dly, wt, sample]
    base: np.ndarray            # [dly, wt]
    idle: np.ndarray            # [dly, wt]
    delays: np.ndarray          # [code, 0 even / 1 odd] from the ck_i crossing to the sampling instant
    clock_offset: float         # ck_i crossing that clocks an even sample, after its bit's launch
    latency: int                # dq[i] of word clock k decides bit 8k + i - latency
    offsets: dict               # slicer -> trip point at its trim law's zero, volts
    trim_law: dict              # slicer -> 32 trip-point shifts, volts
    thr_levels: np.ndarray      # vref - vthr for thr 0..63 with the error slicer's own trip excluded
    noise_rms: float = 2e-3
    jitter_rms: float = 3e-12
    ui: float = UI
    generator: str = ""
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        self.pulses = np.asarray(self.pulses, dtype=float)
        self.base = np.asarray(self.base, dtype=float)
        self.idle = np.asarray(self.idle, dtype=float)
        self.delays = np.asarray(self.delays, dtype=float)
        self.thr_levels = np.asarray(self.thr_levels, dtype=float)
        self.offsets = {name: float(self.offsets[name]) for name in SLICERS}
        self.trim_law = {name: np.asarray(self.trim_law[name], dtype=float) for name in SLICERS}
        self.validate()

    def validate(self):
        if self.pulses.ndim != 3 or self.pulses.shape[:2] != (DLY_CODES, WT_CODES):
            raise ParamsError(f"pulses must be [16, 16, samples], got {self.pulses.shape}")
        if self.pulses.shape[2] < 4:
            raise ParamsError("pulses hold fewer than four samples")
        for name in ("base", "idle"):
            if getattr(self, name).shape != (DLY_CODES, WT_CODES):
                raise ParamsError(f"{name} must be [16, 16], got {getattr(self, name).shape}")
        if self.delays.shape != (PI_CODES, 2):
            raise ParamsError(f"delays must be [64, 2], got {self.delays.shape}")
        if self.thr_levels.shape != (THR_CODES,):
            raise ParamsError(f"thr_levels must hold 64 levels, got {self.thr_levels.shape}")
        for name in SLICERS:
            if self.trim_law[name].shape != (TRIM_CODES,):
                raise ParamsError(f"trim law of {name} must hold 32 shifts")
        arrays = [self.pulses, self.base, self.idle, self.delays, self.thr_levels,
                  *self.trim_law.values()]
        scalars = [self.pulse_start, self.pulse_step, self.clock_offset, self.noise_rms,
                   self.jitter_rms, self.ui, *self.offsets.values()]
        if not all(np.all(np.isfinite(array)) for array in arrays) or not np.all(np.isfinite(scalars)):
            raise ParamsError("a parameter is not a finite number")
        if not self.pulse_step > 0 or not self.ui > 0:
            raise ParamsError("pulse_step and ui must be positive")
        if self.noise_rms < 0 or self.jitter_rms < 0:
            raise ParamsError("noise and jitter must not be negative")
        if int(self.latency) != self.latency or self.latency < 0:
            raise ParamsError(f"latency {self.latency!r} must be a whole number of bits")
        self.latency = int(self.latency)

    # FILES

    def to_json(self):
        def rounded(array, digits=7):
            return np.round(np.asarray(array, dtype=float), digits).tolist()

        return {
            "generator": self.generator,
            "corner": self.corner,
            "ui": self.ui,
            "pulse_start": self.pulse_start,
            "pulse_step": self.pulse_step,
            "pulses": rounded(self.pulses),
            "base": rounded(self.base),
            "idle": rounded(self.idle),
            "delays": {"even": rounded(self.delays[:, 0], 15), "odd": rounded(self.delays[:, 1], 15)},
            "clock_offset": self.clock_offset,
            "latency": self.latency,
            "offsets": self.offsets,
            "trim_law": {name: rounded(law) for name, law in self.trim_law.items()},
            "thr_levels": rounded(self.thr_levels),
            "noise_rms": self.noise_rms,
            "jitter_rms": self.jitter_rms,
            "sources": self.sources,
        }

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_json(), separators=(",", ":")) + "\n")

    @classmethod
    def from_json(cls, data):
        try:
            delays = np.stack([np.asarray(data["delays"]["even"], dtype=float),
                               np.asarray(data["delays"]["odd"], dtype=float)], axis=1)
            return cls(corner=str(data["corner"]), pulse_start=float(data["pulse_start"]),
                       pulse_step=float(data["pulse_step"]), pulses=data["pulses"],
                       base=data["base"], idle=data["idle"], delays=delays,
                       clock_offset=float(data["clock_offset"]), latency=data["latency"],
                       offsets=data["offsets"], trim_law=data["trim_law"],
                       thr_levels=data["thr_levels"], noise_rms=float(data["noise_rms"]),
                       jitter_rms=float(data["jitter_rms"]), ui=float(data["ui"]),
                       generator=str(data.get("generator", "")),
                       sources=dict(data.get("sources", {})))
        except (KeyError, TypeError, ValueError) as error:
            if isinstance(error, ParamsError):
                raise
            raise ParamsError(f"garbled parameters: {type(error).__name__} {error}") from None

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except FileNotFoundError:
            raise ParamsError(f"no parameter file {path}") from None
        except json.JSONDecodeError as error:
            raise ParamsError(f"{path} is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ParamsError(f"{path} does not hold a parameter object")
        return cls.from_json(data)

    # SYNTHETIC SETS

    @classmethod
    def synthetic(cls, corner="tt", latency=29):
        """Analytic pulses and ideal blocks, for tests that need no simulator.

        The far-pad pulse is one UI through a Gaussian edge and a one-pole tail,
        and the FIR is an ideal main tap minus wt/24 of the pulse delayed by
        420 + 10 dly ps. The interpolator steps by exactly 1/64 of the clock
        period and the eye of dly 8 wt 6 is centred near code 20.
        """
        scale = {"tt": 1.0, "ss": 0.8, "ff": 1.15}.get(corner)
        if scale is None:
            raise ParamsError(f"no synthetic set for corner {corner!r}")
        step = 5e-12
        start = 0.0
        time = start + step * np.arange(1000)
        far_pad = ideal_far_pad(time, arrival=400e-12, swing=0.45 * scale, edge=90e-12 / scale,
                                tail=350e-12 / scale, tail_share=0.35)
        pulses = np.empty((DLY_CODES, WT_CODES, len(time)))
        for dly in range(DLY_CODES):
            for wt in range(WT_CODES):
                pulses[dly, wt] = ideal_fir(time, far_pad, gain=0.4, delay=120e-12,
                                            line_delay=420e-12 + 10e-12 * dly, weight=wt / 24)
        totals = pulses.sum(axis=2) * step / UI
        base = -totals / 2
        delays = np.empty((PI_CODES, 2))
        delays[:, 0] = 250e-12 + np.arange(PI_CODES) * CLOCK_PERIOD / PI_CODES
        delays[:, 1] = delays[:, 0] + UI
        peak = time[np.argmax(pulses[8, 6])] + 0.0
        clock_offset = peak - delays[20, 0]
        law = (np.arange(TRIM_CODES) - 15.5) * 3.4e-3
        return cls(corner=corner, pulse_start=start, pulse_step=step, pulses=pulses, base=base,
                   idle=base + totals / 2, delays=delays, clock_offset=clock_offset,
                   latency=latency, offsets={name: 0.0 for name in SLICERS},
                   trim_law={name: law.copy() for name in SLICERS},
                   thr_levels=4e-3 * np.arange(THR_CODES),
                   generator="model/lane_model.py Params.synthetic", sources={"kind": "synthetic"})

    @classmethod
    def rectangular(cls, height=0.1, latency=29, sample_at=0.5):
        """A one-UI rectangle at every dly and wt: every decision is known exactly."""
        step = UI / 100
        samples = 400
        pulse = np.zeros(samples)
        pulse[:100] = height
        pulses = np.broadcast_to(pulse, (DLY_CODES, WT_CODES, samples)).copy()
        base = np.full((DLY_CODES, WT_CODES), -height / 2)
        delays = np.empty((PI_CODES, 2))
        delays[:, 0] = np.arange(PI_CODES) * CLOCK_PERIOD / PI_CODES
        delays[:, 1] = delays[:, 0] + UI
        return cls(corner="tt", pulse_start=0.0, pulse_step=step, pulses=pulses, base=base,
                   idle=np.zeros((DLY_CODES, WT_CODES)), delays=delays,
                   clock_offset=sample_at * UI, latency=latency,
                   offsets={name: 0.0 for name in SLICERS},
                   trim_law={name: (np.arange(TRIM_CODES) - 15.5) * 3.4e-3 for name in SLICERS},
                   thr_levels=4e-3 * np.arange(THR_CODES), noise_rms=0.0, jitter_rms=0.0,
                   generator="model/lane_model.py Params.rectangular",
                   sources={"kind": "synthetic"})

    # DERIVED FIGURES

    def trip(self, slicer, trim):
        return self.offsets[slicer] + float(self.trim_law[slicer][trim])

    def pulse(self, dly, wt):
        return self.pulses[dly, wt]

    def times(self):
        return self.pulse_start + self.pulse_step * np.arange(self.pulses.shape[2])


def ideal_far_pad(time, arrival, swing, edge, tail, tail_share):
    """One UI of swing through a Gaussian edge, with a share of it spread over a one-pole tail."""
    from scipy.special import erf

    def step_response(t):
        t = np.asarray(t)
        fast = 0.5 * (1 + erf(t / (edge / 1.6)))
        slow = np.where(t > 0, 1 - np.exp(-np.clip(t, 0, None) / tail), 0.0)
        return (1 - tail_share) * fast + tail_share * slow

    return 2 * swing * (step_response(time - arrival) - step_response(time - arrival - UI))


def ideal_fir(time, far_pad, gain, delay, line_delay, weight):
    def shifted(by):
        return np.interp(time - by, time, far_pad, left=0.0, right=0.0)

    return gain * (shifted(delay) - weight * shifted(delay + line_delay))


# LANE

class LaneModel:
    """Decisions of the four slicers as the deserialiser presents them.

    Bit 8k + i of the received stream is dq[i] of word clock k, sampled by
    the even slicers when i is even. Received bit m is sampled clock_offset
    plus the interpolator's delay after the launch of transmitted bit
    m - latency, one UI less for an odd m. The delay follows the code on an
    unwrapped phase, so a code wrapping from 63 to 0 moves the sampling
    instant on by one step, and a whole turn slips the stream by two bits.
    """

    HISTORY = 1 << 14
    KEEP = 1 << 12
    DRAWS = 1 << 13

    def __init__(self, params, seed=1):
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.sent = 0                                   # bits written so far
        self.history = np.full(self.HISTORY, 0.5)       # bit values, idle between 0 and 1
        self.origin = -self.KEEP                        # stream index of history[0]
        self.phase = None                               # unwrapped even delay
        self.code = None
        self.cache = {}
        self.draw = self.DRAWS
        self.noise = self.jitter = None
        self.state = None
        self.checked = None

    # SAMPLING INSTANTS

    def offsets_for(self, code):
        """Sampling offsets after the launch of the decided bit, even and odd, on the unwrapped phase."""
        params = self.params
        even, odd = params.delays[code]
        odd = even + np.mod(odd - even, CLOCK_PERIOD)
        if self.phase is not None:
            turns = np.round((self.phase - even) / CLOCK_PERIOD)
            even += turns * CLOCK_PERIOD
            odd += turns * CLOCK_PERIOD
        return even, odd

    def _set_code(self, code):
        if code != self.code:
            self.phase, _ = self.offsets_for(code)
            self.code = code

    def _taps(self, dly, wt):
        key = (dly, wt, self.phase)
        taps = self.cache.get(key)
        if taps is None:
            if len(self.cache) > 4096:
                self.cache.clear()
            taps = self._build_taps(dly, wt)
            self.cache[key] = taps
        return taps

    def _build_taps(self, dly, wt):
        params = self.params
        even, odd = self.offsets_for(self.code)
        offsets = params.clock_offset + np.array([even, odd - UI])
        times = params.times()
        first, last = times[0], times[-1]
        ui = params.ui
        low = int(np.floor((first - offsets.max()) / ui)) - 1
        high = int(np.ceil((last - offsets.min()) / ui)) + 1
        k = np.arange(high, low - 1, -1)                 # oldest bit in column 0
        pulse = params.pulses[dly, wt]
        slope = np.gradient(pulse, params.pulse_step)
        level = np.empty((2, len(k)))
        derivative = np.empty((2, len(k)))
        for parity, offset in enumerate(offsets):
            at = offset + k * ui
            level[parity] = np.interp(at, times, pulse, left=0.0, right=0.0)
            derivative[parity] = np.interp(at, times, slope, left=0.0, right=0.0)
        total = pulse.sum() * params.pulse_step / ui
        idle_value = 0.5 if total == 0 else (params.idle[dly, wt] - params.base[dly, wt]) / total

        # One matrix maps the bits around this word clock to the eight levels
        # and the eight slopes, so a word clock costs one product.
        width = len(k)
        matrix = np.zeros((2 * WORD_BITS, WORD_BITS + width - 1))
        for index in range(WORD_BITS):
            matrix[index, index:index + width] = level[index % 2]
            matrix[WORD_BITS + index, index:index + width] = derivative[index % 2]
        return {"matrix": matrix, "oldest": high, "newest": low, "width": width,
                "base": params.base[dly, wt], "idle_value": idle_value}

    # ONE WORD CLOCK

    def _normals(self):
        if self.draw >= self.DRAWS:
            self.noise = self.rng.standard_normal((self.DRAWS, WORD_BITS)) * self.params.noise_rms
            self.jitter = self.rng.standard_normal((self.DRAWS, WORD_BITS)) * self.params.jitter_rms
            self.draw = 0
        noise, jitter = self.noise[self.draw], self.jitter[self.draw]
        self.draw += 1
        return noise, jitter

    def _write(self, bits, idle_value):
        start = self.sent - self.origin
        if start + WORD_BITS + self.KEEP > self.HISTORY:
            keep = self.history[start - self.KEEP:start].copy()
            self.history[:] = idle_value
            self.history[:self.KEEP] = keep
            self.origin += start - self.KEEP
            start = self.KEEP
        self.history[start:start + WORD_BITS] = bits
        self.history[start + WORD_BITS:start + WORD_BITS + 64] = idle_value
        self.sent += WORD_BITS

    def _window(self, tx_bits, tx_idle, codes):
        """Bit values around this word clock's eight samples, and their taps."""
        if codes is not self.checked:
            codes.check()
            self.checked = codes
        self._set_code(codes.code)
        taps = self._taps(codes.dly, codes.wt)
        if tx_idle:
            self._write(taps["idle_value"], taps["idle_value"])
        elif isinstance(tx_bits, (int, np.integer)):
            self._write(BIT_TABLE[tx_bits & 0xFF], taps["idle_value"])
        else:
            self._write(tx_bits, taps["idle_value"])
        first = self.sent - WORD_BITS - self.params.latency  # bit that dq[0] decides
        if first + WORD_BITS - 1 - taps["newest"] >= self.sent:
            raise RuntimeError("the sampling instant needs bits not sent yet: the latency is "
                               "shorter than the pulse's precursors at this phase")
        # row i of the window holds bits first + i - oldest to first + i - newest
        begin = first - taps["oldest"] - self.origin
        if begin < 0:
            raise RuntimeError("the sampling phase has moved beyond the kept history")
        segment = self.history[begin:begin + WORD_BITS + taps["width"] - 1]
        return segment, taps

    def clock(self, tx_bits, tx_idle, codes):
        segment, taps = self._window(tx_bits, tx_idle, codes)
        level = taps["matrix"] @ segment
        noise, jitter = self._normals()
        sample = level[:WORD_BITS] + jitter * level[WORD_BITS:] + noise
        data, error = self._trips(codes, taps["base"])
        return (sample > data).view(np.int8).tolist(), (sample > error).view(np.int8).tolist()

    def _trips(self, codes, base):
        """Trip points less the zeros' level, so a sample compares without the base."""
        key = (tuple(codes.trim), codes.thr, base)
        if self.state is not None and self.state[0] == key:
            return self.state[1]
        params = self.params
        data = np.empty(WORD_BITS)
        error = np.empty(WORD_BITS)
        trim = tuple(int(t) for t in codes.trim)
        data[0::2] = params.trip("de", trim[0])
        data[1::2] = params.trip("do", trim[2])
        error[0::2] = params.thr_levels[codes.thr] + params.trip("ee", trim[1])
        error[1::2] = params.thr_levels[codes.thr] + params.trip("eo", trim[3])
        self.state = (key, (data - base, error - base))
        return self.state[1]

    # FIGURES FOR THE LOGIC'S BENCH

    def cursors(self, codes, parity=0):
        """Steps of vref - vin at one sampling instant for a one sent k UI before the decided bit."""
        params = self.params
        even, odd = params.delays[codes.code]
        odd = even + np.mod(odd - even, CLOCK_PERIOD)
        offset = params.clock_offset + (even if parity == 0 else odd - UI)
        times = params.times()
        k = np.arange(int(np.floor((times[0] - offset) / params.ui)),
                      int(np.ceil((times[-1] - offset) / params.ui)) + 1)
        return k, np.interp(offset + k * params.ui, times, params.pulses[codes.dly, codes.wt],
                            left=0.0, right=0.0)

    def h0(self, codes):
        """Mean ones' level at the even sampling instant with random data, vref - vin in volts."""
        _, taps = self.cursors(codes)
        main = int(np.argmax(taps))
        return float(self.params.base[codes.dly, codes.wt] + taps[main]
                     + 0.5 * (taps.sum() - taps[main]))
