from pathlib import Path

import numpy as np
import pytest

from model import characterise, spice
from model.lane_model import CLOCK_PERIOD, UI, Params, ParamsError


# FIR RESPONSE TO VIN

def far_pad():
    """One UI of 0.4 V with 30 ps rms Gaussian edges, well inside the AC band."""
    values = np.zeros(characterise.FFT_POINTS)
    width = int(UI / characterise.FFT_STEP)
    values[40:40 + width] = 0.4
    taps = np.arange(-30, 31) * characterise.FFT_STEP
    kernel = np.exp(-0.5 * (taps / 30e-12) ** 2)
    return np.convolve(values, kernel / kernel.sum(), mode="same")


def flat_response(gain, delay=0.0):
    spacing, count = characterise.ac_frequencies()
    frequency = spacing * np.arange(1, count + 1)
    return gain * np.exp(-2j * np.pi * frequency * delay)


def test_inverting_unit_gain_returns_the_far_pad_pulse():
    pulse = characterise.vin_pulse(far_pad(), flat_response(-1.0))
    assert np.max(pulse) == pytest.approx(0.4, rel=0.01)
    assert np.sum(pulse) == pytest.approx(np.sum(far_pad()), rel=1e-3)


def test_gain_of_two_doubles_the_pulse():
    single = characterise.vin_pulse(far_pad(), flat_response(-1.0))
    double = characterise.vin_pulse(far_pad(), flat_response(-2.0))
    assert np.sum(double) == pytest.approx(2 * np.sum(single), rel=1e-6)


def test_pure_delay_moves_the_pulse():
    delay = 200e-12
    plain = characterise.vin_pulse(far_pad(), flat_response(-1.0))
    later = characterise.vin_pulse(far_pad(), flat_response(-1.0, delay))
    centre = lambda pulse: np.sum(pulse * np.arange(len(pulse))) / np.sum(pulse)  # noqa: E731
    shift = (centre(later) - centre(plain)) * characterise.FFT_STEP
    assert shift == pytest.approx(delay, abs=3e-12)


# FAR-PAD PULSE

def pulse_table(settled=True, decays=True):
    time = np.arange(0, characterise.PULSE_STOP, 5e-12)
    launch = characterise.launch_reference() + characterise.PULSE_BIT * UI
    arrival = launch + 5e-9
    pad = np.full(len(time), 0.59)
    if not settled:
        pad += 0.05 * np.exp(-(time - launch) / 3e-9)
    shape = np.where((time > arrival) & (time < arrival + UI), 0.5, 0.0)
    if not decays:
        shape = np.where(time > arrival, 0.5, 0.0)
    pad = pad + shape
    return {"time": time, "v(pad_rx)": pad, "v(vin)": 1.15 - 0.2 * shape,
            "v(vref)": np.full(len(time), 1.10)}, arrival - launch


def test_far_pad_pulse_starts_before_its_arrival():
    table, arrival = pulse_table()
    result = characterise.far_pad_pulse(table)
    assert result["start"] == pytest.approx(arrival - characterise.PULSE_BEFORE, abs=10e-12)
    assert result["zero"] == pytest.approx(0.59)
    assert np.max(result["values"]) == pytest.approx(0.5)


def test_unsettled_or_lasting_pulses_fail():
    for table, _ in (pulse_table(settled=False), pulse_table(decays=False)):
        with pytest.raises(characterise.CharacteriseError):
            characterise.far_pad_pulse(table)


# TRIP POINTS

def test_trip_point_in_both_ramp_directions():
    level = np.linspace(-0.05, 0.05, 26)
    decided = level > 0.012
    assert characterise.trip_point(level, decided) == pytest.approx(0.012, abs=2.1e-3)
    assert characterise.trip_point(level[::-1], decided[::-1]) == pytest.approx(0.012, abs=2.1e-3)


def test_trip_point_fails_outside_the_ramp_or_out_of_order():
    level = np.linspace(-0.05, 0.05, 26)
    with pytest.raises(characterise.CharacteriseError):
        characterise.trip_point(level, level > 0.049)
    scrambled = level > 0.0
    scrambled[[2, 5, 20, 23]] = ~scrambled[[2, 5, 20, 23]]
    with pytest.raises(characterise.CharacteriseError):
        characterise.trip_point(level, scrambled)


def test_trim_law_through_the_measured_codes():
    trips = {name: {0: -0.050 + shift, 16: 0.0034 + shift, 31: 0.054 + shift}
             for name, shift in zip(("de", "ee", "do", "eo"), (0.0, -0.02, 0.01, 0.03))}
    offsets, laws = characterise.trim_laws(trips)
    assert offsets["ee"] == pytest.approx(0.0034 - 0.02)
    assert laws["de"][16] == pytest.approx(0.0)
    assert laws["de"][0] == pytest.approx(-0.0534)
    assert laws["do"][8] == pytest.approx((-0.0534) / 2)


# INTERPOLATOR

def test_delays_unwrap_through_the_clock_period():
    raw = np.mod(0.9e-9 + np.arange(64) * CLOCK_PERIOD / 64, CLOCK_PERIOD)
    table = np.stack([raw, raw + UI], axis=1)
    delays = characterise.unwrap_delays(table)
    assert np.allclose(np.diff(delays[:, 0]), CLOCK_PERIOD / 64)
    assert delays[0, 0] == pytest.approx(0.9e-9)
    assert np.allclose(delays[:, 1] - delays[:, 0], UI)


def test_a_jump_in_the_delay_table_fails():
    raw = np.arange(64) * CLOCK_PERIOD / 64
    raw[30:] += 200e-12
    with pytest.raises(characterise.CharacteriseError):
        characterise.unwrap_delays(np.stack([raw, raw + UI], axis=1))


# RUN CHECKS

RAW = """Title: test
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vin)\tvoltage
\t1\tv(xrx_fir.copy)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t1.10
\t{copy}
\t-0.004
"""


def test_operating_point_against_the_rails(tmp_path):
    good = tmp_path / "good.raw"
    good.write_text(RAW.format(copy="1.2"))
    assert spice.check_operating_point(good, 1.8)["vin"] == pytest.approx(1.1)
    false = tmp_path / "false.raw"
    false.write_text(RAW.format(copy="6.88e6"))
    with pytest.raises(spice.SpiceError, match="xrx_fir.copy"):
        spice.check_operating_point(false, 1.8)
    low = tmp_path / "low.raw"
    low.write_text(RAW.format(copy="-0.4"))
    with pytest.raises(spice.SpiceError):
        spice.check_operating_point(low, 1.8)


def test_garbled_or_missing_operating_point_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_raw_ascii(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(RAW.format(copy="one"))
    with pytest.raises(spice.SpiceError):
        spice.read_raw_ascii(garbled)
    short = tmp_path / "short.raw"
    short.write_text(RAW.format(copy="1.2").replace("\t-0.004\n", ""))
    with pytest.raises(spice.SpiceError):
        spice.read_raw_ascii(short)


def test_log_failures_are_found():
    log = ("Warning: xpad.xup:pdiode: IKR too small - model effect disabled!\n"
           "doAnalyses: TRAN:  Timestep too small; time = 4.77e-11\n"
           "tran simulation(s) aborted\n")
    found = spice.failures(log)
    assert len(found) == 2
    assert spice.failures("Warning: IKR too small\nNo. of Data Rows : 10\n") == []
    assert spice.failures("Error: unknown subckt") != []
    assert spice.failures("error bars drawn\n") == []


def test_waveform_ending_early_fails():
    with pytest.raises(spice.SpiceError):
        spice.complete({"time": np.array([0.0, 1e-9])}, 2e-9)


# DECKS

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "/nonexistent/cells.spice",
       "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": "/tmp", "SIGNOFF_SEED": "1"}


def test_trip_ramp_beyond_the_rails_fails(monkeypatch):
    monkeypatch.setattr(characterise, "fir_nodesets", lambda env: [])
    text, _, _ = characterise.trip_deck(ENV, 6.0, 0.0)
    assert "vsweep" in text and "rx_slicer" in text
    with pytest.raises(characterise.CharacteriseError, match="rails"):
        characterise.trip_deck(ENV, 20.0, 0.0)


def test_slicer_decisions_are_read_before_the_next_edge():
    time = np.arange(0, 10e-9, 5e-12)
    clock = np.where(np.mod(time - 1e-9, 1e-9) < 0.5e-9, 1.8, 0.0) * (time >= 1e-9)
    level = 0.01 * (time - 5e-9) / 1e-9                # vref - vin rises 10 mV a period
    q = np.zeros(len(time))
    for edge in np.arange(1e-9, 10e-9, 1e-9):
        after = (time >= edge + 0.3e-9) & (time < edge + 1.3e-9)
        q[after] = 1.8 if np.interp(edge, time, level) > 0.012 else 0.0
    table = {"time": time, "v(clk_even)": clock, "v(vref)": level, "v(vin)": np.zeros(len(time)),
             "v(q_de)": q}
    edges, sampled, decided = characterise.sample_decisions(table, "v(clk_even)", "v(q_de)", 1.8)
    assert np.allclose(edges[:3], [1e-9, 2e-9, 3e-9], atol=6e-12)
    assert np.array_equal(decided, sampled > 0.012)


# SHARED PARAMETERS

def shared_env(tmp_path, cells="* rx_fir\n.subckt rx_fir a b\n.ends\n", bench="lane"):
    header = tmp_path / f"header_{bench}.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / f"cells_{bench}.spice"
    netlist.write_text(f"* The cells of bench {bench}\n{cells}")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path)}


def counting_characterise(monkeypatch, corner="tt"):
    calls = []

    def fake(env, work, log=print):
        calls.append(env["SIGNOFF_NETLIST"])
        return Params.synthetic(corner)

    monkeypatch.setattr(characterise, "characterise", fake)
    return calls


def test_second_bench_of_the_same_inputs_reads_the_first_ones_parameters(tmp_path, monkeypatch):
    calls = counting_characterise(monkeypatch)
    shared = tmp_path / "shared"
    lines = []
    first = characterise.shared_characterise(shared_env(tmp_path, bench="lane"), tmp_path, lines.append, shared)
    second = characterise.shared_characterise(shared_env(tmp_path, bench="model"), tmp_path, lines.append, shared)
    assert len(calls) == 1
    assert second.to_json() == first.to_json()
    assert len(lines) == 1 and "shared" in lines[0]


def test_other_cells_or_corner_characterise_again(tmp_path, monkeypatch):
    calls = counting_characterise(monkeypatch)
    shared = tmp_path / "shared"
    characterise.shared_characterise(shared_env(tmp_path), tmp_path, print, shared)
    patched = shared_env(tmp_path, cells="* rx_fir\n.subckt rx_fir a c\n.ends\n", bench="model")
    characterise.shared_characterise(patched, tmp_path, print, shared)
    slow = {**shared_env(tmp_path), "SIGNOFF_CORNER": "ss"}
    characterise.shared_characterise(slow, tmp_path, print, shared)
    cold = shared_env(tmp_path, bench="cold")
    Path(cold["SIGNOFF_HEADER"]).write_text("* tt\n.temp -40\n.param vdd=1.8\n")
    characterise.shared_characterise(cold, tmp_path, print, shared)
    assert len(calls) == 4


def test_failed_owner_leaves_no_parameters(tmp_path, monkeypatch):
    def failing(env, work, log=print):
        raise characterise.CharacteriseError("block run failed")

    monkeypatch.setattr(characterise, "characterise", failing)
    shared = tmp_path / "shared"
    with pytest.raises(characterise.CharacteriseError):
        characterise.shared_characterise(shared_env(tmp_path), tmp_path, print, shared)
    assert not list(shared.glob("*.json"))
    calls = counting_characterise(monkeypatch)
    characterise.shared_characterise(shared_env(tmp_path), tmp_path, print, shared)
    assert len(calls) == 1


def test_garbled_shared_parameters_fail(tmp_path, monkeypatch):
    calls = counting_characterise(monkeypatch)
    shared = tmp_path / "shared"
    characterise.shared_characterise(shared_env(tmp_path), tmp_path, print, shared)
    (saved,) = shared.glob("*.json")
    saved.write_text('{"corner": "tt"')
    with pytest.raises(ParamsError):
        characterise.shared_characterise(shared_env(tmp_path, bench="model"), tmp_path, print, shared)
    assert len(calls) == 1


def test_missing_netlist_fails(tmp_path, monkeypatch):
    counting_characterise(monkeypatch)
    env = shared_env(tmp_path)
    Path(env["SIGNOFF_NETLIST"]).unlink()
    with pytest.raises(characterise.CharacteriseError):
        characterise.shared_characterise(env, tmp_path, print, tmp_path / "shared")
