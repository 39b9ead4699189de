import numpy as np
import pytest

from lane import measure
from lane.prbs import prbs7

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
    assert result["height"] == pytest.approx(0.130, abs=0.003)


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

def test_compare_bits_offset_and_errors():
    sent = prbs7(400)
    received = sent[37:37 + 150].copy()
    received[[3, 80, 149]] ^= 1
    result = measure.compare_bits(received, sent)
    assert result == {"bits": 150, "errors": 3, "offset": 37}


def test_compare_bits_dead_lane_fails():
    sent = prbs7(400)
    result = measure.compare_bits(np.zeros(150, dtype=np.int8), sent)
    assert result["errors"] > 40


def test_compare_bits_empty_fails():
    with pytest.raises(measure.MeasureError):
        measure.compare_bits([], prbs7(10))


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
