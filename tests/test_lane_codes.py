import numpy as np
import pytest

from lane import lane


def linear(code0_ps, codes=lane.PI_CODES):
    return [((code0_ps + 15.625 * code) % 1000) * 1e-12 for code in codes]


@pytest.mark.parametrize("target_ps, expected", [(697.0, 0), (712.6, 1), (197.0, 32), (447.0, 48)])
def test_pick_code_known_phases(target_ps, expected):
    code, phase, miss = lane.pick_code(linear(697.0), target_ps * 1e-12)
    assert code % 32 == expected % 32
    assert miss < 8e-12


def test_pick_code_wraps_past_the_period():
    code, phase, miss = lane.pick_code(linear(950.0), 0.0)
    assert miss < 8e-12
    assert abs(((950.0 + 15.625 * code) % 500) - 0.0) < 8 or abs(((950.0 + 15.625 * code) % 500) - 500) < 8


# WINDOWS

def test_windows_cover_successive_bits():
    first, second = lane.window_stream(0, 13), lane.window_stream(1, 13)
    full = lane.prbs7(300, 0x7F)
    assert len(first) == len(second) == 13 * 8
    assert (first == full[:104]).all()
    # the second window's compared bits start where the first's end
    compared = 8 * (13 - lane.SETTLE_WORDS)
    assert (second == full[compared:compared + 104]).all()


def result(bits, errors, height, width, rate, share, cost=20.0):
    return {"compared": {"bits": bits, "errors": errors}, "rate": rate,
            "eye": {"height": height, "width": width}, "shares": {"i(vdd_a)": share},
            "cpu_s_per_ns": cost}


@pytest.mark.parametrize("order", [1, -1])
def test_combine_adds_bits_and_keeps_the_smaller_eye(order):
    pair = [result(64, 0, 0.120, 450e-12, 2.0, 10e-12, 18.0),
            result(64, 2, 0.080, 470e-12, 2.0, 20e-12, 24.0)]
    total = lane.combine(pair[::order])
    assert total["bits"] == 128
    assert total["errors"] == 2
    assert total["height"] == pytest.approx(0.080)
    assert total["width"] == pytest.approx(450e-12)
    assert total["shares"]["i(vdd_a)"] == pytest.approx(15e-12)
    assert total["cpu_s_per_ns"] == pytest.approx(21.0)


def test_combine_without_windows_fails():
    with pytest.raises(lane.BenchError):
        lane.combine([])


# EYE OVER A WINDOW

def synthetic_run(sent, latency, last_time, swing=0.05):
    """vin a swing below vref for a one, above for a zero, with 100 ps linear edges."""
    first = lane.reference_time()
    time = np.arange(0.0, last_time, 5e-12)
    levels = np.where(np.asarray(sent) == 1, -swing, swing)
    index = np.clip(((time - first - latency + lane.deck.UI / 2) // lane.deck.UI).astype(int),
                    0, len(sent) - 1)
    shifted = np.clip(((time - first - latency + lane.deck.UI / 2 - 100e-12) // lane.deck.UI)
                      .astype(int), 0, len(sent) - 1)
    fraction = np.clip(((time - first - latency + lane.deck.UI / 2) % lane.deck.UI) / 100e-12, 0, 1)
    vin = 1.0 + levels[shifted] + (levels[index] - levels[shifted]) * fraction
    return {"time": time, "v(vin)": vin, "v(vref)": np.full_like(time, 1.0)}


def test_vin_eye_takes_every_sent_bit_inside_the_run():
    sent = lane.window_stream(0, 13)
    last_time = lane.reference_time() + 16 * lane.deck.WORD_PERIOD
    shape = lane.vin_eye(synthetic_run(sent, 3e-9, last_time), sent, 40, last_time)
    assert shape["bits"] == len(sent) - 40
    assert shape["latency"] == pytest.approx(3e-9, abs=60e-12)
    assert shape["height"] == pytest.approx(0.1, abs=0.005)
    # linear edges cross vref at one instant, so the eye is open all but one step
    assert shape["width"] == pytest.approx(lane.deck.UI, abs=10e-12)


def test_eye_of_a_run_that_stops_early_fails():
    sent = lane.window_stream(0, 13)
    last_time = lane.reference_time() + 13 * lane.deck.WORD_PERIOD + 4e-9
    shape = lane.vin_eye(synthetic_run(sent, 6e-9, last_time), sent, 40, last_time)
    assert shape["bits"] < len(sent) - 40
    with pytest.raises(lane.BenchError):
        lane.check_eye_bits(shape, len(sent) - 40)


def test_eye_of_a_run_with_its_tail_passes():
    sent = lane.window_stream(0, 13)
    last_time = lane.reference_time() + 13 * lane.deck.WORD_PERIOD + lane.TAIL
    shape = lane.vin_eye(synthetic_run(sent, 6e-9, last_time), sent, 40, last_time)
    lane.check_eye_bits(shape, len(sent) - 40)
    assert shape["bits"] == len(sent) - 40
