from dataclasses import replace

import numpy as np
import pytest

from sim.prbs import prbs7
from model import eye
from model.lane_model import Codes, Params, UI

BITS = prbs7(127)
CODES = Codes(dly=8, wt=8, code=0)


def test_rectangle_eye_is_the_pulse_height_and_one_ui():
    params = Params.rectangular(height=0.1)
    shape = eye.eye(params, CODES, BITS)
    assert shape["height"] == pytest.approx(0.1, rel=1e-3)
    # the stored rectangle ends in a 5 ps ramp
    assert shape["width"] == pytest.approx(UI, abs=5e-12)
    assert shape["offset"] == pytest.approx(0.0, abs=1e-6)


def test_gain_of_two_doubles_the_height():
    params = Params.rectangular(height=0.1)
    doubled = replace(params, pulses=2 * params.pulses, base=2 * params.base)
    assert eye.eye(doubled, CODES, BITS)["height"] == pytest.approx(0.2, rel=1e-3)


def test_an_eye_off_vref_loses_height_on_its_near_side():
    params = Params.rectangular(height=0.1)
    for shift in (0.01, -0.01):
        moved = replace(params, base=params.base + shift)
        shape = eye.eye(moved, CODES, BITS)
        assert shape["height"] == pytest.approx(0.08, rel=1e-3)
        assert shape["opening"] == pytest.approx(0.1, rel=1e-3)
        assert shape["offset"] == pytest.approx(shift, abs=1e-6)


def test_post_cursor_closes_the_eye_by_its_size():
    params = Params.rectangular(height=0.1)
    pulses = params.pulses.copy()
    pulses[:, :, 100:200] = 0.02          # a second-UI post-cursor of 20 mV
    tail = replace(params, pulses=pulses, base=params.base - 0.01)
    assert eye.eye(tail, CODES, BITS)["height"] == pytest.approx(0.1 - 0.02, rel=1e-3)


def test_bathtub_margin_of_a_rectangle():
    params = Params.rectangular(height=0.1)
    phases, rate = eye.bathtub(params, CODES, BITS)
    margin = eye.horizontal_margin(phases, rate)
    # 50 mV against 2 mV is error-free, so the jitter alone closes the edges:
    # half the transitions sit on each edge, and Q(z)/2 = 1e-12 at z = 7.03
    # the stored rectangle's 5 ps end ramp takes half its length off the eye
    expected = 1 - (2 * 6.94 * 3e-12 + 2.5e-12) / UI
    assert margin == pytest.approx(expected, abs=0.004)
    wider = eye.horizontal_margin(*eye.bathtub(params, CODES, BITS, jitter_rms=6e-12))
    assert wider == pytest.approx(1 - (2 * 6.94 * 6e-12 + 2.5e-12) / UI, abs=0.004)


def test_bathtub_needs_noise_and_jitter():
    params = Params.rectangular()
    with pytest.raises(eye.EyeError):
        eye.bathtub(params, CODES, BITS, noise_rms=0.0)


def test_pattern_without_both_symbols_fails():
    params = Params.rectangular()
    with pytest.raises(eye.EyeError):
        eye.eye(params, CODES, np.ones(127))
    with pytest.raises(eye.EyeError):
        eye.eye(params, CODES, np.full(127, 2))


def test_synthetic_eye_and_the_code_that_samples_it():
    params = Params.synthetic("tt")
    shape = eye.eye(params, Codes(dly=8, wt=6, code=20), BITS)
    assert shape["height"] > 0.05
    code = eye.phase_code(params, shape["centre_phase"])
    sampling = eye.sampling_phase(params, code)
    miss = np.mod(sampling - shape["centre_phase"] + UI / 2, UI) - UI / 2
    assert abs(miss) <= 8e-12                 # half an interpolator step
