import numpy as np
import pytest

from sim import measure
from sim.prbs import prbs7

UI = 500e-12
VREF = 1.1


def nrz(bits, amplitude, post=0.0, edge=50e-12, late=None, start=1e-9, step=1e-12):
    """Inverted NRZ at vin: a one sits below vref. late maps a transition index to extra delay."""
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    levels = amplitude * symbols
    levels[1:] += post * symbols[:-1]
    times, values = [0.0], [VREF]
    for n, level in enumerate(levels):
        shift = (late or {}).get(n, 0.0)
        times += [start + n * UI + shift - edge / 2, start + n * UI + shift + edge / 2]
        values += [values[-1], VREF - level]
    times.append(start + len(bits) * UI + 1e-9)
    values.append(values[-1])
    grid = np.arange(0.0, times[-1], step)
    return grid, np.interp(grid, times, values)


# EYE

def test_eye_height_known_isi():
    bits = prbs7(127)
    time, vin = nrz(bits, 0.100, post=0.020)
    vref = np.full_like(time, VREF)
    result = measure.eye(time, vin, vref, bits[1:], 1e-9 + UI, UI, 2e-12)
    assert result["height"] == pytest.approx(0.160, abs=0.002)
    assert result["width"] > 0.3 * UI


def test_eye_polarity_is_inverted():
    bits = prbs7(64)
    time, vin = nrz(bits, 0.100)
    upright = 2 * VREF - vin
    vref = np.full_like(time, VREF)
    result = measure.eye(time, upright, vref, bits, 1e-9, UI, 2e-12)
    assert result["width"] == 0
    assert result["height"] < 0


def test_eye_width_known_jitter():
    bits = prbs7(127)
    late = {n: 100e-12 for n in range(0, 127, 3)}
    time, vin = nrz(bits, 0.100, edge=20e-12, late=late)
    vref = np.full_like(time, VREF)
    result = measure.eye(time, vin, vref, bits, 1e-9, UI, 1e-12)
    assert result["width"] == pytest.approx(400e-12, abs=25e-12)


@pytest.mark.parametrize("weak", [5, 120])
def test_eye_height_finds_worst_bit_early_or_late(weak):
    bits = np.array(prbs7(127))
    time, vin = nrz(bits, 0.100, edge=20e-12)
    centre = 1e-9 + weak * UI + UI / 2
    window = np.abs(time - centre) < UI / 2
    vin[window] = VREF + 0.3 * (vin[window] - VREF)
    vref = np.full_like(time, VREF)
    result = measure.eye(time, vin, vref, bits, 1e-9, UI, 2e-12)
    # the weak bit keeps 30 mV on its own side, so the slicer sees twice that
    assert result["height"] == pytest.approx(0.060, abs=0.003)
    assert result["opening"] == pytest.approx(0.130, abs=0.003)


@pytest.mark.parametrize("ones_mv, zeros_mv", [(20.3, 58.3), (58.3, 20.3)])
def test_eye_height_of_an_eye_off_vref(ones_mv, zeros_mv):
    bits = prbs7(127)
    swing = (ones_mv + zeros_mv) / 2e3
    time, vin = nrz(bits, swing, edge=20e-12)
    vin = vin + (zeros_mv - ones_mv) / 2e3
    vref = np.full_like(time, VREF)
    result = measure.eye(time, vin, vref, bits, 1e-9, UI, 2e-12)
    assert result["height"] == pytest.approx(0.0406, abs=1e-4)
    assert result["opening"] == pytest.approx(0.0786, abs=1e-4)
    assert result["offset"] == pytest.approx((zeros_mv - ones_mv) / 2e3, abs=1e-4)
    assert result["one_margin"] == pytest.approx(ones_mv / 1e3, abs=1e-4)


def jittered(start, late_ps):
    """Transitions alternately on time and late_ps late, crossing vref at one instant."""
    bits = prbs7(127)
    late = {n: late_ps * 1e-12 for n in range(1, 127, 2)}
    return bits, nrz(bits, 0.1, edge=20e-12, late=late, start=start)


def test_eye_of_two_windows_on_one_grid():
    bits, (time_a, vin_a) = jittered(1e-9, 100)
    _, (time_b, vin_b) = jittered(1.1e-9, 100)
    vref_a, vref_b = np.full_like(time_a, VREF), np.full_like(time_b, VREF)
    delays = np.arange(-UI / 2, 1.5 * UI, 1e-12)
    alone = [measure.eye_of_windows([(time, vin, vref, bits[1:], 1e-9 + UI)], UI, delays)
             for time, vin, vref in ((time_a, vin_a, vref_a), (time_b, vin_b, vref_b))]
    assert [shape["width"] / UI for shape in alone] == pytest.approx([0.798, 0.798], abs=0.003)
    for order in (1, -1):
        pair = [(time_a, vin_a, vref_a, bits[1:], 1e-9 + UI),
                (time_b, vin_b, vref_b, bits[1:], 1e-9 + UI)]
        together = measure.eye_of_windows(pair[::order], UI, delays)
        assert together["width"] / UI == pytest.approx(0.598, abs=0.003)
        assert together["bits"] == 2 * (len(bits) - 1)


def test_eye_of_no_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.eye_of_windows([], UI, np.arange(-UI, UI, 1e-12))


def test_eye_needs_both_symbols():
    time, vin = nrz(np.ones(20, dtype=int), 0.1)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, vin, np.full_like(time, VREF), np.ones(20, dtype=int), 1e-9, UI, 2e-12)


def test_latency_found():
    bits = prbs7(100)
    delay = 1.23e-9
    time, vin = nrz(bits, 0.1, start=1e-9 + delay, edge=20e-12)
    vref = np.full_like(time, VREF)
    found = measure.find_latency(time, vin, vref, bits, 1e-9, UI, 3e-9, 5e-12)
    assert abs(found - (delay + UI / 2)) < 0.25 * UI


# BITS

def test_compare_windows_dead_lane_fails():
    sent = [prbs7(104), prbs7(168)[64:]]
    result = measure.compare_windows([np.zeros(64, dtype=np.int8)] * 2, sent, [40, 40])
    assert sum(result["errors"]) > 40


@pytest.mark.parametrize("slipped", [0, 1])
def test_one_offset_shared_by_both_windows(slipped):
    sent = [prbs7(104), prbs7(168)[64:]]
    received = [sent[0][19:83].copy(), sent[1][19:83].copy()]
    received[slipped] = sent[slipped][20:84].copy()
    result = measure.compare_windows(received, sent, [40, 40])
    assert result["bits"] == [64, 64]
    assert result["offset"] in (19, 20)
    assert sum(result["errors"]) > 20
    assert result["errors"][slipped if result["offset"] == 19 else 1 - slipped] > 20


def test_shared_offset_known_answer():
    sent = [prbs7(104), prbs7(168)[64:]]
    received = [sent[0][19:83].copy(), sent[1][19:83].copy()]
    received[1][[5, 60]] ^= 1
    assert measure.compare_windows(received, sent, [40, 40]) == {
        "offset": 19, "bits": [64, 64], "errors": [0, 2]}


def test_shared_offset_is_never_acausal():
    sent = [prbs7(104), prbs7(168)[64:]]
    received = [sent[0][30:94].copy(), sent[1][30:94].copy()]
    result = measure.compare_windows(received, sent, [24, 40])
    assert result["offset"] <= 24
    assert sum(result["errors"]) > 40


@pytest.mark.parametrize("received, sent, latest", [
    ([], [], []), ([np.zeros(0)], [prbs7(10)], [5]), ([prbs7(20)], [prbs7(10)], [5]),
    ([prbs7(8)], [prbs7(16)], [-1]), ([prbs7(8)], [prbs7(16), prbs7(16)], [4])])
def test_compare_windows_bad_input_fails(received, sent, latest):
    with pytest.raises(measure.MeasureError):
        measure.compare_windows(received, sent, latest)


# ERROR SLICERS

GUARD = 0.038


def error_samples():
    """vin about vthr = 1.05 V: two beyond the guard below, one above, three inside."""
    vin = np.array([0.99, 1.06, 1.10, 1.03, 1.07, 1.00])
    vthr = np.full(6, 1.05)
    expected = np.array([1, 0, 0, 1, 0, 1])
    return vin, vthr, expected


def test_error_slicer_counts_inside_and_beyond_the_guard():
    vin, vthr, decisions = error_samples()
    decisions[[1, 3]] ^= 1           # both inside the guard, so not compared
    result = measure.check_error_slicer(vin, vthr, decisions, GUARD)
    assert result == {"inside": 3, "below": 2, "above": 1, "mismatches": 0}


def test_error_slicer_mismatch_beyond_the_guard_counts():
    vin, vthr, decisions = error_samples()
    decisions[[0, 2]] ^= 1
    assert measure.check_error_slicer(vin, vthr, decisions, GUARD)["mismatches"] == 2


def test_error_slicer_swapped_even_and_odd_caught():
    levels = np.array([0.99, 1.10, 1.00, 1.11, 1.12, 0.98, 1.09, 1.12])
    vthr = np.full(len(levels), 1.05)
    decisions = (levels < vthr).astype(int)
    assert measure.check_error_slicer(levels, vthr, decisions, GUARD)["mismatches"] == 0
    swapped = decisions.reshape(-1, 2)[:, ::-1].reshape(-1)
    assert measure.check_error_slicer(levels, vthr, swapped, GUARD)["mismatches"] == 6


def test_error_slicer_without_zeros_beyond_the_guard_fails():
    vin = np.array([0.99, 1.00, 1.04])
    counts = measure.check_error_slicer(vin, np.full(3, 1.05), (vin < 1.05).astype(int), GUARD)
    with pytest.raises(measure.MeasureError, match="above vthr"):
        measure.require_error_slicer(counts, GUARD)


def test_error_slicer_ones_inside_the_guard_are_reported_unchecked():
    vin = np.array([1.06, 1.10, 1.12])
    counts = measure.check_error_slicer(vin, np.full(3, 1.05), (vin < 1.05).astype(int), GUARD)
    assert counts["below"] == 0
    assert measure.require_error_slicer(counts, GUARD) is False


def test_error_slicer_mismatch_fails():
    vin, vthr, decisions = error_samples()
    swapped = np.asarray(decisions).reshape(-1, 2)[:, ::-1].reshape(-1)
    with pytest.raises(measure.MeasureError, match="disagree"):
        measure.require_error_slicer(measure.check_error_slicer(vin, vthr, swapped, GUARD), GUARD)


def test_error_slicer_both_sides_pass():
    vin, vthr, decisions = error_samples()
    assert measure.require_error_slicer(measure.check_error_slicer(vin, vthr, decisions, GUARD),
                                        GUARD) is True


@pytest.mark.parametrize("vin, vthr, decisions", [
    ([0.9, 1.2], [1.05, 1.05], [1]), ([0.9, 1.2], [1.05, 1.05], [1, 2]), ([], [], [])])
def test_error_slicer_garbled_input_fails(vin, vthr, decisions):
    with pytest.raises(measure.MeasureError):
        measure.check_error_slicer(np.array(vin), np.array(vthr), np.array(decisions), GUARD)


def test_sampling_instants_one_edge_a_bit():
    edges = 3e-9 + np.arange(10) * UI + 40e-12
    centres = 3e-9 + np.arange(2, 8) * UI
    assert measure.sampling_instants(edges[::-1], centres, UI) == pytest.approx(
        centres + 40e-12)
    with pytest.raises(measure.MeasureError):
        measure.sampling_instants(np.delete(edges, 4), centres, UI)
    with pytest.raises(measure.MeasureError):
        measure.sampling_instants(np.append(edges, 4e-9), centres, UI)


# EDGES

def test_crossings_rising_and_falling():
    time = np.linspace(0.1e-9, 2e-9, 19001)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    rising = measure.crossings(time, clock, 0.9, rising=True)
    falling = measure.crossings(time, clock, 0.9, rising=False)
    assert rising[0] == pytest.approx(1e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.5e-9, abs=1e-13)


# ENERGY

@pytest.mark.parametrize("order", [("tx", "rx"), ("rx", "tx")])
def test_energy_known_answer(order):
    time = np.linspace(0, 100e-9, 1001)
    drawn = {"tx": 10e-3, "rx": 2e-3}
    currents = {name: np.full_like(time, -drawn[name]) for name in order}
    shares = measure.energy_per_bit(time, currents, 1.8, 10e-9, 90e-9, UI)
    assert shares["tx"] == pytest.approx(9e-12, rel=1e-6)
    assert shares["rx"] == pytest.approx(1.8e-12, rel=1e-6)


def test_energy_window_outside_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, {"tx": np.zeros(11)}, 1.8, 0, 20e-9, UI)


# FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vin) v(vref)\n 0 1.0 1.1\n 1e-12 1.05 1.1\n")
    table = measure.read_wrdata(path, ["v(vin)", "v(vref)"])
    assert table["v(vin)"][1] == pytest.approx(1.05)


@pytest.mark.parametrize("text", ["", " time v(vin)\n 0 1.0\n 1e-12 nan\n",
                                  " time v(vin)\n 0 1.0\n 1e-12 x\n", " time v(vin)\n 0 1.0 2.0\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(vin)"])


def test_read_wrdata_missing_vector_or_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vin)\n 0 1.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(vref)"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(vin)"])


# RUN COST

RUSAGE_LOG = """No. of Data Rows : 10125
Transient analysis time = 812.5

Total analysis time (seconds) = 815.25
"""


def test_transient_cpu_seconds_known_answer():
    assert measure.transient_cpu_seconds(RUSAGE_LOG) == pytest.approx(812.5)


@pytest.mark.parametrize("log", ["", "Total analysis time (seconds) = 815.25\n",
                                 "Transient analysis time = fast\n",
                                 "Transient analysis time = 0\n",
                                 RUSAGE_LOG + RUSAGE_LOG])
def test_transient_cpu_seconds_missing_or_garbled_fails(log):
    with pytest.raises(measure.MeasureError):
        measure.transient_cpu_seconds(log)
