import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import fir_eye  # noqa: E402

UI = 500e-12


def waveform(bits, high, low, delay=100e-12, first=1e-9, step=5e-12):
    """vin as an ideal inverted NRZ: a one sits at low, a zero at high."""
    time = np.arange(0.0, first + (len(bits) + 3) * UI, step)
    index = np.floor((time - first - delay) / UI).astype(int)
    level = np.where((index >= 0) & (index < len(bits)),
                     np.asarray(bits)[np.clip(index, 0, len(bits) - 1)], 0)
    return time, np.where(level == 1, low, high)


BITS = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0])


def test_centre_and_opening_of_an_offset_eye():
    time, vin = waveform(BITS, high=1.130, low=1.090)
    vref = np.full_like(time, 1.100)
    centre, opening, phase = fir_eye.eye(time, vin, vref, BITS, 1e-9, UI)
    assert centre == pytest.approx(0.010, abs=1e-6)
    assert opening == pytest.approx(0.040, abs=1e-6)
    assert 100e-12 < phase < 600e-12


def test_centre_sign_follows_the_offset():
    time, vin = waveform(BITS, high=1.110, low=1.070)
    vref = np.full_like(time, 1.100)
    centre, _, _ = fir_eye.eye(time, vin, vref, BITS, 1e-9, UI)
    assert centre == pytest.approx(-0.010, abs=1e-6)


def test_swapped_polarity_is_a_closed_eye():
    time, vin = waveform(BITS, high=1.080, low=1.120)
    vref = np.full_like(time, 1.100)
    with pytest.raises(fir_eye.EyeError):
        fir_eye.eye(time, vin, vref, BITS, 1e-9, UI)


def test_missing_bits_fail():
    time, vin = waveform(BITS, high=1.13, low=1.09)
    vref = np.full_like(time, 1.1)
    with pytest.raises(fir_eye.EyeError):
        fir_eye.eye(time[:100], vin[:100], vref[:100], BITS, 1e-9, UI)
    with pytest.raises(fir_eye.EyeError):
        fir_eye.eye(time, vin, vref, np.ones(16, dtype=int), 1e-9, UI)


def test_garbled_trace_fails():
    time, vin = waveform(BITS, high=1.13, low=1.09)
    vin[40] = np.nan
    with pytest.raises(fir_eye.EyeError):
        fir_eye.eye(time, vin, np.full_like(time, 1.1), BITS, 1e-9, UI)
    with pytest.raises(fir_eye.EyeError):
        fir_eye.eye(time, vin[:-1], np.full_like(time, 1.1), BITS, 1e-9, UI)


def test_drift_share_of_the_eye():
    time = np.linspace(0.0, 1.2e-6, 2401)
    vin = 1.1 + 0.004 * time / 1.2e-6
    start = 0.1e-6
    share = fir_eye.drift(time, vin, start, 0.040)
    expected = 0.004 * (1e-6 - 20e-9) / 1.2e-6 / 0.040
    assert share == pytest.approx(expected, rel=1e-3)
    assert fir_eye.drift(time, vin[::-1].copy(), start, 0.040) == pytest.approx(expected, rel=1e-3)


def test_drift_needs_the_whole_run():
    time = np.linspace(0.0, 0.5e-6, 101)
    with pytest.raises(fir_eye.EyeError):
        fir_eye.drift(time, np.full_like(time, 1.1), 0.1e-6, 0.04)
    with pytest.raises(fir_eye.EyeError):
        fir_eye.drift(time, np.full_like(time, 1.1), 0.0, 0.0)


def test_worst_in_both_orders():
    assert fir_eye.worst({0: 1.0, 1: -3.0, 2: 2.0}) == (1, -3.0)
    assert fir_eye.worst({2: 2.0, 1: -3.0, 0: 1.0}) == (1, -3.0)
    assert fir_eye.worst({0: 3.0, 1: -1.0}) == (0, 3.0)
    with pytest.raises(fir_eye.EyeError):
        fir_eye.worst({})
