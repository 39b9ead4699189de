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


# PULSE-PEAK SHIFT

LAUNCH = 1e-9
STOP = 3.6e-9


def steps(seed=3):
    """Time points from 0 to 4 ns, 4 to 10 ps apart as a transient takes them."""
    rng = np.random.default_rng(seed)
    return np.cumsum(np.concatenate([[0.0], rng.uniform(4e-12, 10e-12, 800)]))


def bell(time, top, width=70e-12, height=0.07):
    return height * np.exp(-0.5 * ((time - top) / width) ** 2)


def skewed(time, top, tau=80e-12, height=0.035):
    """x^2 exp(-x) from top - 2 tau, which peaks exactly at top."""
    x = np.clip((time - top) / tau + 2, 0, None)
    return height * x ** 2 * np.exp(2 - x) / 4


def runs(main_shape, back_shape, main_top, back_top, back_sign=1, main_sign=1):
    main_time, back_time = steps(3), steps(4)
    main_time, back_time = main_time[main_time < 4e-9], back_time[back_time < 3.9e-9]
    idle = 1.13
    main_vin = idle - main_sign * main_shape(main_time, main_top)
    back_vin = (idle - main_sign * main_shape(back_time, main_top)
                + back_sign * back_shape(back_time, back_top))
    return (main_time, main_vin), (back_time, back_vin)


def test_shift_of_a_bell_and_a_skewed_pulse():
    main, back = runs(bell, skewed, 1.8e-9, 2.263e-9)
    assert fir_eye.tap_shift(main, back, LAUNCH, STOP) == pytest.approx(463e-12, abs=0.5e-12)


def test_shift_with_the_shapes_swapped():
    main, back = runs(skewed, bell, 1.83e-9, 2.35e-9)
    assert fir_eye.tap_shift(main, back, LAUNCH, STOP) == pytest.approx(520e-12, abs=0.5e-12)


def test_shift_between_sample_points():
    for offset in (0.0, 1.7e-12, 3.3e-12, 5.1e-12):
        main, back = runs(bell, bell, 1.8e-9 + offset, 2.3e-9)
        assert fir_eye.tap_shift(main, back, LAUNCH, STOP) == pytest.approx(
            500e-12 - offset, abs=0.2e-12)


def test_peak_of_a_sampled_pulse():
    time = steps(5)
    when, height = fir_eye.peak(time, skewed(time, 2.0017e-9), LAUNCH, STOP)
    assert when == pytest.approx(2.0017e-9, abs=0.5e-12)
    assert height == pytest.approx(0.035, rel=1e-3)


def test_a_back_tap_that_adds_fails():
    main, back = runs(bell, skewed, 1.8e-9, 2.3e-9, back_sign=-1)
    with pytest.raises(fir_eye.EyeError, match="sign"):
        fir_eye.tap_shift(main, back, LAUNCH, STOP)


def test_a_main_tap_that_rises_fails():
    main, back = runs(bell, skewed, 1.8e-9, 2.3e-9, main_sign=-1)
    with pytest.raises(fir_eye.EyeError, match="sign"):
        fir_eye.tap_shift(main, back, LAUNCH, STOP)


def test_a_peak_outside_the_window_fails():
    main, back = runs(bell, skewed, 1.8e-9, 3.7e-9)
    with pytest.raises(fir_eye.EyeError, match="edge of the window"):
        fir_eye.tap_shift(main, back, LAUNCH, STOP)
    main, back = runs(bell, skewed, 0.9e-9, 2.3e-9)
    with pytest.raises(fir_eye.EyeError):
        fir_eye.tap_shift(main, back, LAUNCH, STOP)


def test_an_unsettled_trace_fails():
    main, back = runs(bell, skewed, 1.8e-9, 2.3e-9)
    time, vin = back
    vin = vin + 0.5e-3 * np.exp(-time / 0.3e-9)
    with pytest.raises(fir_eye.EyeError, match="before the launch"):
        fir_eye.tap_shift(main, (time, vin), LAUNCH, STOP)


def test_garbled_pulses_fail():
    main, back = runs(bell, skewed, 1.8e-9, 2.3e-9)
    time, vin = back
    broken = vin.copy()
    broken[300] = np.nan
    with pytest.raises(fir_eye.EyeError):
        fir_eye.tap_shift(main, (time, broken), LAUNCH, STOP)
    with pytest.raises(fir_eye.EyeError):
        fir_eye.tap_shift(main, (time, vin[:-1]), LAUNCH, STOP)
    with pytest.raises(fir_eye.EyeError):
        fir_eye.tap_shift(main, (time[::-1].copy(), vin), LAUNCH, STOP)
    with pytest.raises(fir_eye.EyeError):
        fir_eye.tap_shift(main, (time[time > 1.5e-9], vin[time > 1.5e-9]), LAUNCH, STOP)
