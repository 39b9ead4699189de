import json

import numpy as np
import pytest

from lane import lane


# WINDOWS

def test_windows_cover_successive_bits():
    first, second = lane.window_stream(0, 13), lane.window_stream(1, 13)
    full = lane.prbs7(300, 0x7F)
    assert len(first) == len(second) == 13 * 8
    assert (first == full[:104]).all()
    # the second window's compared bits start where the first's end
    compared = 8 * (13 - lane.SETTLE_WORDS)
    assert (second == full[compared:compared + 104]).all()


def levels_of(sent, shift):
    """vin about vref = 1.0 with a post-cursor: a one after a one sits 95 mV below."""
    symbols = np.where(np.asarray(sent) == 1, 1.0, -1.0)
    previous = np.concatenate(([-1.0], symbols[:-1]))
    return shift - 0.050 * symbols - 0.045 * previous


def synthetic_window(sent, offset, latency=6e-9, shift=0.0, slip=0, thr=0.050):
    """A whole-lane window as reduce_window gives it, with 20 ps linear edges at vin."""
    first, ui = lane.reference_time(), lane.deck.UI
    levels = levels_of(sent, shift)
    bounds = first + latency + (np.arange(len(sent)) - 0.5) * ui
    times = np.ravel(np.column_stack((bounds - 10e-12, bounds + 10e-12)))
    values = np.ravel(np.column_stack((np.concatenate(([levels[0]], levels[:-1])), levels)))
    stop = first + len(sent) * ui + latency + 2e-9
    time = np.arange(0.0, stop, 5e-12)
    vin = 1.0 + np.interp(time, times, values)
    centres = first + latency + np.arange(len(sent)) * ui
    count = 64
    compared = np.arange(count) + offset + slip
    return {"rate": 2.0, "received": np.asarray(sent)[compared],
            "error_decisions": (levels[compared] < -thr).astype(int),
            "sent": np.asarray(sent), "latest": offset + 8, "sampling": centres + 30e-12,
            "shares": {"i(vdd_a)": 10e-12}, "cpu_s_per_ns": 20.0,
            "waves": {"time": time, "v(vin)": vin, "v(vref)": np.full_like(time, 1.0),
                      "v(vthr)": np.full_like(time, 1.0 - thr)}}


def two_windows(**changes):
    windows = [synthetic_window(lane.window_stream(window, 13), 19) for window in range(2)]
    for window, keywords in changes.items():
        windows[window] = synthetic_window(lane.window_stream(window, 13), 19, **keywords)
    return windows


def test_combine_known_answer():
    total = lane.combine(two_windows())
    assert (total["bits"], total["errors"], total["offset"]) == (128, 0, 19)
    assert total["eye"]["height"] == pytest.approx(0.010, abs=2e-4)
    assert total["eye"]["offset"] == pytest.approx(0.0, abs=2e-4)
    assert total["eye"]["width"] == pytest.approx(lane.deck.UI, abs=25e-12)
    slicer = total["error_slicer"]
    assert slicer["mismatches"] == 0
    assert slicer["inside"] == 0 and slicer["below"] > 0 and slicer["above"] > 0
    assert total["shares"]["i(vdd_a)"] == pytest.approx(10e-12)


@pytest.mark.parametrize("window", [0, 1])
def test_combine_eye_off_vref_in_one_window(window):
    windows = [synthetic_window(lane.window_stream(index, 13), 19,
                                shift=0.002 if index == window else 0.0) for index in range(2)]
    total = lane.combine(windows)
    # the shifted window's ones keep 3 mV and the other's zeros 5 mV
    assert total["eye"]["height"] == pytest.approx(0.006, abs=2e-4)
    assert total["eye"]["opening"] == pytest.approx(0.008, abs=2e-4)
    assert total["eye"]["offset"] == pytest.approx(0.001, abs=2e-4)


@pytest.mark.parametrize("late", [0, 1])
def test_combine_eye_of_a_late_window_on_one_grid(late):
    windows = [synthetic_window(lane.window_stream(index, 13), 19,
                                latency=6e-9 + (150e-12 if index == late else 0.0))
               for index in range(2)]
    total = lane.combine(windows)
    assert total["eye"]["width"] == pytest.approx(lane.deck.UI - 150e-12, abs=25e-12)


@pytest.mark.parametrize("slipped", [0, 1])
def test_combine_one_bit_slip_in_one_window(slipped):
    windows = [synthetic_window(lane.window_stream(index, 13), 19,
                                slip=1 if index == slipped else 0) for index in range(2)]
    total = lane.combine(windows)
    assert total["errors"] > 20


@pytest.mark.parametrize("window", [0, 1])
def test_combine_swapped_error_pair(window):
    windows = two_windows()
    decisions = windows[window]["error_decisions"]
    windows[window]["error_decisions"] = decisions.reshape(-1, 2)[:, ::-1].reshape(-1)
    assert lane.combine(windows)["error_slicer"]["mismatches"] > 5


def test_combine_without_windows_fails():
    with pytest.raises(lane.BenchError):
        lane.combine([])


def test_combine_vthr_beyond_the_zeros_fails():
    windows = [synthetic_window(lane.window_stream(index, 13), 19, thr=-0.2) for index in range(2)]
    counts = lane.combine(windows)["error_slicer"]
    assert counts["above"] == 0
    with pytest.raises(lane.measure.MeasureError, match="above vthr"):
        lane.measure.require_error_slicer(counts, lane.ERROR_GUARD)


def test_combine_run_cut_short_fails():
    windows = two_windows()
    waves = windows[1]["waves"]
    kept = waves["time"] < lane.reference_time() + 30e-9
    windows[1]["waves"] = {name: values[kept] for name, values in waves.items()}
    with pytest.raises(lane.measure.MeasureError):
        lane.combine(windows)


def test_latest_offset_known_answer():
    first, period = lane.reference_time(), lane.deck.WORD_PERIOD
    # words 0 to 3 captured 2.5 words after their own launch
    captures = first + (np.arange(4) + 2.5) * period
    assert lane.latest_offset(captures, first, period) == 16
    assert lane.latest_offset(captures[::-1][::-1] + period, first, period) == 24
    with pytest.raises(lane.BenchError):
        lane.latest_offset([], first, period)


# CODES FILE

GOOD_CODES = {"dly": 8, "wt": 6, "thr": 15, "code": 36, "trim": [16, 14, 17, 16], "seg": 255}


def test_codes_file_known_answer(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text(json.dumps(GOOD_CODES))
    codes = lane.read_codes(path)
    assert (codes.dly, codes.wt, codes.thr, codes.code, codes.seg) == (8, 6, 15, 36, 255)
    assert codes.trim == (16, 14, 17, 16)


@pytest.mark.parametrize("change", [
    {"wt": 16}, {"thr": -1}, {"code": 64}, {"code": 3.0}, {"trim": [16, 16, 16]},
    {"trim": [16, 16, 16, 32]}, {"seg": 1024}, {"extra": 1}])
def test_codes_file_out_of_range_fails(tmp_path, change):
    path = tmp_path / "codes.json"
    path.write_text(json.dumps({**GOOD_CODES, **change}))
    with pytest.raises(lane.BenchError):
        lane.read_codes(path)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", json.dumps({"dly": 8})])
def test_codes_file_garbled_or_missing_fails(tmp_path, text):
    path = tmp_path / "codes.json"
    path.write_text(text)
    with pytest.raises(lane.BenchError):
        lane.read_codes(path)
    with pytest.raises(lane.BenchError):
        lane.read_codes(tmp_path / "absent.json")
