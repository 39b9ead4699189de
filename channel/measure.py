import numpy as np

from spicedata import runlog, wrdata


class MeasureError(Exception):
    pass


# NGSPICE OUTPUT

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file; a vector named twice is complex."""
    try:
        return wrdata.read_wrdata(path, names)
    except wrdata.WrdataError as error:
        raise MeasureError(str(error)) from None


def check_run(log, time, stop):
    """A transient counts only if its log holds no failure and it reached its stop time.

    ngspice exits 0 after a time step too small, with the waveform cut short.
    """
    found = runlog.failures(log)
    if found:
        raise MeasureError("ngspice failed: " + "; ".join(found))
    time = np.asarray(time, dtype=float)
    if time.size == 0 or not time[-1] >= stop * (1 - 1e-9):
        end = time[-1] if time.size else float("nan")
        raise MeasureError(f"the transient ends at {end:.4e} s, before its stop at {stop:.4e} s")


# LOSS

def loss_db(v_load, v_source):
    """Insertion loss in positive dB between matched ends, where S21 = 2 v_load / v_source."""
    v_load = np.asarray(v_load)
    v_source = np.asarray(v_source)
    if v_load.size == 0 or v_load.shape != v_source.shape:
        raise MeasureError("load and source voltages must be non-empty and of one shape")
    if not (np.all(np.isfinite(v_load)) and np.all(np.isfinite(v_source))):
        raise MeasureError("voltage not finite")
    if np.any(v_source == 0) or np.any(v_load == 0):
        raise MeasureError("zero voltage has no loss in dB")
    return -20 * np.log10(np.abs(2 * v_load / v_source))


# PULSES

def trapezoid_spectrum(freq, amplitude, start, width, edge):
    """Fourier transform of a pulse with linear edges that starts rising at start.

    width is taken between the half-amplitude points, so the pulse is a
    rectangle of that width convolved with a unit-area rectangle of the edge.
    """
    freq = np.asarray(freq, dtype=float)
    centre = start + (width + edge) / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def pulse_response(freq, transfer, amplitude, start, width, edge, step):
    """Time response of transfer(freq) to a trapezoid pulse, by inverse FFT.

    freq must be a uniform grid starting at DC. The spectrum is zero-padded up
    to 1 / (2 step), so the result is sampled every step over 1 / df.
    """
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or freq.shape != transfer.shape:
        raise MeasureError("frequency grid and transfer function must be one-dimensional and equal")
    df = freq[1] - freq[0]
    if freq[0] != 0 or df <= 0 or not np.allclose(np.diff(freq), df, rtol=1e-6):
        raise MeasureError("frequency grid must be uniform and start at DC")
    if not np.all(np.isfinite(transfer)):
        raise MeasureError("transfer function not finite")

    count = int(round(1 / (df * step)))
    if count // 2 + 1 < freq.size:
        raise MeasureError("time step too coarse for the frequency grid")
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[:freq.size] = transfer * trapezoid_spectrum(freq, amplitude, start, width, edge)
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real
    time = np.arange(count) * step
    return time, np.fft.irfft(spectrum, count) / step


def pulse_error_pct(pulse, reference):
    """Largest absolute difference, in percent of the reference's peak magnitude."""
    pulse = np.asarray(pulse, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if pulse.size == 0 or pulse.shape != reference.shape:
        raise MeasureError("pulses must be non-empty and of one length")
    if not (np.all(np.isfinite(pulse)) and np.all(np.isfinite(reference))):
        raise MeasureError("pulse not finite")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise MeasureError("reference pulse is zero")
    return 100 * np.max(np.abs(pulse - reference)) / peak
