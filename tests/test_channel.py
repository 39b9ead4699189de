import numpy as np
import pytest

from channel import ladder, measure


# LOSS

def test_loss_known_attenuation():
    gain = 10 ** (-7.2 / 20)
    v_load = 0.5 * gain * np.exp(-1j * 2.1)
    assert measure.loss_db(np.array([v_load]), np.array([1.0]))[0] == pytest.approx(7.2, abs=0.01)


def test_loss_scales_with_source():
    assert measure.loss_db(np.array([0.25]), np.array([0.5]))[0] == pytest.approx(0.0, abs=1e-9)
    assert measure.loss_db(np.array([0.25]), np.array([1.0]))[0] == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("v_load, v_source", [
    ([], []), ([0.3], [0.0]), ([np.nan], [1.0]), ([0.3, 0.2], [1.0]), ([0.0], [1.0])])
def test_loss_bad_input_fails(v_load, v_source):
    with pytest.raises(measure.MeasureError):
        measure.loss_db(np.array(v_load), np.array(v_source))


# PULSE COMPARISON

@pytest.mark.parametrize("first, last", [(0.03, 0.01), (0.01, 0.03)])
def test_pulse_error_finds_worst_in_either_order(first, last):
    reference = np.concatenate([np.linspace(0, 0.4, 50), np.linspace(0.4, 0, 50)])
    pulse = reference.copy()
    pulse[10] += first
    pulse[90] -= last
    assert measure.pulse_error_pct(pulse, reference) == pytest.approx(7.5, rel=1e-9)


def test_pulse_error_uses_reference_peak():
    reference = np.array([0.0, -0.5, 0.2])
    pulse = np.array([0.0, -0.5, 0.25])
    assert measure.pulse_error_pct(pulse, reference) == pytest.approx(10.0)


@pytest.mark.parametrize("pulse, reference", [
    ([], []), ([0.1, 0.2], [0.1]), ([0.1, np.inf], [0.1, 0.2]), ([0.1, 0.2], [0.0, 0.0])])
def test_pulse_error_bad_input_fails(pulse, reference):
    with pytest.raises(measure.MeasureError):
        measure.pulse_error_pct(np.array(pulse), np.array(reference))


# FFT PULSE

FREQ = np.arange(0, 200e9 + 1, 20e6)


def pulse_through(transfer):
    return measure.pulse_response(FREQ, transfer, 1.0, 1e-9, 500e-12, 30e-12, 1e-12)


def test_fft_pulse_through_is_the_trapezoid():
    time, pulse = pulse_through(np.ones_like(FREQ))
    at = lambda t: pulse[int(round(t / 1e-12))]
    assert at(0.9e-9) == pytest.approx(0.0, abs=0.01)
    assert at(1.015e-9) == pytest.approx(0.5, abs=0.01)
    assert at(1.265e-9) == pytest.approx(1.0, abs=0.01)
    assert at(1.515e-9) == pytest.approx(0.5, abs=0.01)
    assert at(1.6e-9) == pytest.approx(0.0, abs=0.01)
    assert time[1] == pytest.approx(1e-12)


def test_fft_pulse_delay_and_gain():
    delay = 260e-12
    time, pulse = pulse_through(0.4 * np.exp(-2j * np.pi * FREQ * delay))
    rising = np.argmax(pulse > 0.2) * 1e-12
    assert rising == pytest.approx(1.015e-9 + delay, abs=2e-12)
    assert pulse.max() == pytest.approx(0.4, abs=0.005)


@pytest.mark.parametrize("freq", [FREQ[1:], np.geomspace(1e6, 40e9, 100), FREQ[:2]])
def test_fft_pulse_bad_grid_fails(freq):
    with pytest.raises(measure.MeasureError):
        measure.pulse_response(freq, np.ones_like(freq), 1.0, 1e-9, 500e-12, 30e-12, 1e-12)


def test_fft_pulse_coarse_step_fails():
    with pytest.raises(measure.MeasureError):
        measure.pulse_response(FREQ, np.ones_like(FREQ), 1.0, 1e-9, 500e-12, 30e-12, 10e-12)


# WRDATA FILES

def test_read_wrdata_real_and_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(f2) v(f2) v(src) v(src)\n 1e9 0.2 -0.1 1.0 0.0\n")
    table = measure.read_wrdata(path, ["v(f2)", "v(src)"])
    assert table["v(f2)"][0] == pytest.approx(0.2 - 0.1j)
    assert table["frequency"][0] == pytest.approx(1e9)


@pytest.mark.parametrize("text", [
    "", " time v(f2)\n", " time v(f2)\n 0 0.1\n 1e-12 garbage\n", " time v(f2)\n 0 0.1 0.3\n",
    " time v(f2)\n 0 nan\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "tran.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(f2)"])


def test_read_wrdata_missing_fails(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time v(f2)\n 0 0.1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(n2)"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(f2)"])


# RUN CHECKS

CLEAN_LOG = "Initial Transient Solution\n\nNo. of Data Rows : 8001\n"


def test_run_that_reached_its_stop_passes():
    measure.check_run(CLEAN_LOG, np.arange(0, 8e-9 + 0.5e-12, 1e-12), 8e-9)


def test_truncated_run_fails():
    with pytest.raises(measure.MeasureError, match="2.0000e-09"):
        measure.check_run(CLEAN_LOG, np.arange(0, 2e-9 + 0.5e-12, 1e-12), 8e-9)
    with pytest.raises(measure.MeasureError):
        measure.check_run(CLEAN_LOG, np.array([]), 8e-9)


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 2e-09",
                                  "tran simulation(s) aborted", "Error on line 3",
                                  "Unable to open input file channel.sp"])
def test_failed_log_fails_even_with_a_whole_waveform(line):
    with pytest.raises(measure.MeasureError):
        measure.check_run(CLEAN_LOG + line + "\n", np.arange(0, 8e-9 + 0.5e-12, 1e-12), 8e-9)


# LADDER

def test_ladder_dc_is_the_series_resistance():
    s21 = ladder.victim_network(np.array([0.0])).s[0, 1, 0]
    resistance = ladder.R_DC * ladder.SECTIONS
    assert s21.real == pytest.approx(2 * 50 / (100 + resistance), rel=1e-6)
    assert abs(s21.imag) < 1e-9


def test_ladder_loss_in_range():
    assert 7.0 <= ladder.victim_loss_db(1e9)[0] <= 7.5


def test_committed_netlist_is_current():
    assert ladder.NETLIST.read_text() == ladder.netlist()
