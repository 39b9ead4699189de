import json
from dataclasses import replace

import numpy as np
import pytest

from sim.prbs import prbs7
from model.lane_model import Codes, LaneModel, Params, ParamsError

QUIET = Codes(dly=8, wt=8, code=0, thr=0, trim=(16, 16, 16, 16))


def received(lane, bits, codes, idle=False):
    dq, eq = [], []
    for word in np.asarray(bits).reshape(-1, 8):
        data, error = lane.clock(word.tolist(), idle, codes)
        dq += data
        eq += error
    return np.array(dq), np.array(eq)


def trimmed(params):
    """Trim codes that put every slicer's trip point nearest zero."""
    return tuple(int(np.argmin(np.abs(params.offsets[name] + params.trim_law[name])))
                 for name in ("de", "ee", "do", "eo"))


# IDEAL PULSE

def test_rectangle_returns_every_bit_after_the_latency():
    params = Params.rectangular(height=0.1, latency=29)
    bits = prbs7(127 * 8)
    dq, _ = received(LaneModel(params), bits, QUIET)
    assert np.array_equal(dq[29:], bits[:-29])


def test_latency_moves_the_word_boundary_by_whole_bits():
    bits = prbs7(127 * 8)
    for latency in (30, 35):
        params = Params.rectangular(latency=latency)
        dq, _ = received(LaneModel(params), bits, QUIET)
        assert np.array_equal(dq[latency:], bits[:-latency])


def test_pure_delay_of_one_ui_adds_one_bit():
    params = Params.rectangular(latency=29)
    later = replace(params, pulse_start=params.pulse_start + params.ui)
    bits = prbs7(127 * 8)
    dq, _ = received(LaneModel(later), bits, QUIET)
    assert np.array_equal(dq[30:], bits[:-30])


def test_error_slicer_reports_ones_beyond_the_threshold():
    params = Params.rectangular(height=0.1)     # ones sit 50 mV from vref
    bits = prbs7(127 * 8)
    _, below = received(LaneModel(params), bits, replace(QUIET, thr=11))
    _, above = received(LaneModel(params), bits, replace(QUIET, thr=14))
    assert np.array_equal(below[29:], bits[:-29])
    assert not above[29:].any()


def test_h0_is_the_ones_level_and_catches_a_gain_of_two():
    params = Params.rectangular(height=0.1)
    assert LaneModel(params).h0(QUIET) == pytest.approx(0.05, rel=1e-3)
    doubled = replace(params, pulses=2 * params.pulses, base=2 * params.base)
    assert LaneModel(doubled).h0(QUIET) == pytest.approx(0.1, rel=1e-3)


def test_even_and_odd_slicers_own_the_even_and_odd_bits():
    params = Params.rectangular()
    bits = prbs7(127 * 8)
    for dead, live in (("do", "de"), ("de", "do")):
        broken = replace(params, offsets={**params.offsets, dead: 0.2})
        dq, _ = received(LaneModel(broken), bits, QUIET)
        dead_parity = 1 if dead == "do" else 0
        assert not dq[dead_parity::2].any()
        positions = np.arange(29, len(dq))
        alive = positions[positions % 2 == 1 - dead_parity]
        assert np.array_equal(dq[alive], bits[alive - 29])


# IDLE AND TRIM

def test_quiet_input_reads_opposite_at_the_trim_ends():
    params = Params.rectangular()
    lane = LaneModel(params)
    low, _ = received(lane, np.zeros(8 * 64), replace(QUIET, trim=(0, 0, 0, 0)), idle=True)
    high, _ = received(lane, np.zeros(8 * 64), replace(QUIET, trim=(31, 31, 31, 31)), idle=True)
    assert low[32:].all() and not high[32:].any()


def test_offset_beyond_the_trim_range_reads_equal_at_both_ends():
    params = Params.rectangular()
    params = replace(params, offsets={**params.offsets, "de": 0.08})
    lane = LaneModel(params)
    low, _ = received(lane, np.zeros(8 * 64), replace(QUIET, trim=(0, 16, 0, 16)), idle=True)
    high, _ = received(lane, np.zeros(8 * 64), replace(QUIET, trim=(31, 16, 31, 16)), idle=True)
    assert not low[32::2].any() and not high[32::2].any()
    assert low[33::2].all() and not high[33::2].any()


def test_noise_is_seeded():
    params = replace(Params.rectangular(), noise_rms=2e-3)
    runs = [received(LaneModel(params, seed=seed), np.zeros(8 * 256), QUIET, idle=True)[0]
            for seed in (1, 1, 2)]
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])
    # trim 16 trips at +1.7 mV, so 2 mV rms crosses it on 20% of samples
    assert 0.16 < runs[0][64:].mean() < 0.24


# INTERPOLATOR CODE

def test_one_turn_of_the_code_slips_the_stream_by_two_bits():
    params = Params.rectangular()
    lane = LaneModel(params)
    bits = prbs7(127 * 16)
    words = bits.reshape(-1, 8)
    dq = []
    for index, word in enumerate(words):
        code = min(index // 2, 64) % 64 if index >= 20 else 0
        data, _ = lane.clock(word.tolist(), False, replace(QUIET, code=code))
        dq += data
    dq = np.array(dq)
    assert np.array_equal(dq[29:29 + 120], bits[:120])
    end = 8 * 160
    assert np.array_equal(dq[end:], bits[end - 29 + 2:len(dq) - 29 + 2])


def test_sampling_phase_follows_the_code():
    params = Params.synthetic("tt")
    lane = LaneModel(params)
    levels = [lane.h0(replace(QUIET, dly=8, wt=6, code=code)) for code in range(64)]
    assert 14 <= int(np.argmax(levels)) <= 26


# SYNTHETIC SET

def test_synthetic_set_passes_prbs_without_errors_at_its_centre():
    params = Params.synthetic("tt")
    bits = prbs7(127 * 16)
    codes = Codes(dly=8, wt=6, code=20, thr=0, trim=trimmed(params))
    dq, _ = received(LaneModel(params, seed=3), bits, codes)
    assert np.array_equal(dq[params.latency:], bits[:-params.latency])


# FILES

def test_save_and_load_round_trip(tmp_path):
    params = Params.synthetic("tt")
    path = tmp_path / "params.json"
    params.save(path)
    again = Params.load(path)
    assert again.latency == params.latency
    assert np.allclose(again.pulses, params.pulses, atol=1e-6)
    assert np.allclose(again.delays, params.delays, atol=1e-15)
    assert again.offsets == params.offsets


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        Params.load(tmp_path / "none.json")


def test_garbled_files_fail(tmp_path):
    good = Params.rectangular().to_json()
    path = tmp_path / "params.json"
    cases = ["{not json", json.dumps([1, 2]),
             json.dumps({key: value for key, value in good.items() if key != "delays"}),
             json.dumps({**good, "pulses": good["pulses"][:15]}),
             json.dumps({**good, "latency": 2.5}),
             json.dumps({**good, "thr_levels": good["thr_levels"][:10]}),
             json.dumps({**good, "noise_rms": "two"})]
    bad = dict(good)
    bad["base"] = [[float("nan")] * 16] * 16
    cases.append(json.dumps(bad))
    for text in cases:
        path.write_text(text)
        with pytest.raises(ParamsError):
            Params.load(path)


def test_codes_out_of_range_fail():
    lane = LaneModel(Params.rectangular())
    with pytest.raises(ValueError):
        replace(QUIET, code=64).check()
    with pytest.raises(ValueError):
        replace(QUIET, trim=(0, 0, 32, 0)).check()
    with pytest.raises(ValueError):
        lane.clock([0] * 8, False, replace(QUIET, code=64))


# CHARACTERISED SET

def test_characterised_tt_set_loads_and_passes_prbs_at_its_eye_centre():
    from pathlib import Path

    from model import eye

    path = Path(__file__).resolve().parent / "cases" / "model_tt.json"
    params = Params.load(path)
    assert params.corner == "tt" and "generated by" in params.generator
    bits = prbs7(127)
    dly, wt = eye.best_codes(params, bits)
    shape = eye.eye(params, Codes(dly=dly, wt=wt), bits)
    assert shape["height"] > 0.03
    code = eye.phase_code(params, shape["centre_phase"])
    sent = prbs7(127 * 16)
    codes = Codes(dly=dly, wt=wt, code=code, thr=0, trim=trimmed(params))
    dq, _ = received(LaneModel(params, seed=5), sent, codes)
    assert np.array_equal(dq[params.latency:], sent[:-params.latency])
