import math
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from sim.deck import CLOCK_SOURCE_OHM  # noqa: E402
import fir  # noqa: E402
import fir_eye  # noqa: E402

START_CODES = (7, 8)     # the middle of the trim range
SLICER_TRIM = 16         # each slicer's trip near zero

# The configuration lists rx_fir alone, so signoff's netlist holds rx_fir and nothing else
# (the extracted rx_fir once the layout is set). The cells that drive and load it in the
# lane are read here from their own schematics.
AROUND = ("tx_sst", "pad_esd", "rx_term", "rx_ref", "rx_slicer")
SLICERS = (("de", "vref", "clk_even"), ("ee", "vthr", "clk_even"),
           ("do", "vref", "clk_odd"), ("eo", "vthr", "clk_odd"))


class BenchError(fir.BenchError):
    pass


def includes():
    return [f".include {ROOT / 'circuits' / f'{cell}.spice'}" for cell in AROUND]


def slicers(vdd):
    """The four slicers on vin, vref and vthr as in the lane, their clocks held.

    One pair is held evaluating and the other resetting, as clk_even and clk_odd
    leave them at any instant of the lane. Clocked slicers would kick vin by 40 to
    50 mV at every edge, which the pulse-peak shift must not see.
    Each transient starts every slicer from a zero, the decision around a lone one.
    A nodeset did not hold at ff, whose operating point needs gmin stepping, and
    the evaluating pair then sat at its balance point.
    """
    lines = ["vslicers vdd_slicers 0 {vdd}", *fir.code_sources("trim", SLICER_TRIM, 5),
             "vclk_even clk_even_src 0 {vdd}", "vclk_odd clk_odd_src 0 0",
             f"rclk_even clk_even_src clk_even {CLOCK_SOURCE_OHM}",
             f"rclk_odd clk_odd_src clk_odd {CLOCK_SOURCE_OHM}"]
    trims = " ".join(f"trim{bit}" for bit in (4, 3, 2, 1, 0))
    start = []
    for name, reference, clock in SLICERS:
        lines.append(f"xsl_{name} {reference} vin {clock} {trims} q_{name} qb_{name} "
                     "vdd_slicers 0 rx_slicer")
        start.append(f"v(q_{name})=0 v(qb_{name})={vdd:.4f}")
        if clock == "clk_even":
            start.append(f"v(xsl_{name}.outp)={vdd:.4f} v(xsl_{name}.outn)=0")
    return lines + [".ic " + " ".join(start)]


def outputs():
    return [f"v({net}_{name})" for name, _, _ in SLICERS for net in ("q", "qb")]


def check_decisions(waves, vdd):
    """Every slicer's q and qb at opposite rails through a run, or the load was not held."""
    for name, _, _ in SLICERS:
        if f"v(q_{name})" not in waves or f"v(qb_{name})" not in waves:
            raise BenchError(f"slicer {name}'s outputs were not saved")
        q, qb = (np.asarray(waves[f"v({net}_{name})"]) for net in ("q", "qb"))
        low, high = np.minimum(q, qb), np.maximum(q, qb)
        held = ((q < qb) == (q[0] < qb[0])).all()
        if not (held and low.max() < 0.1 * vdd and high.min() > 0.9 * vdd):
            raise BenchError(f"slicer {name} does not hold a decision: q {q.min():.3f} to "
                             f"{q.max():.3f} V, qb {qb.min():.3f} to {qb.max():.3f} V")


def pulse_deck(env, runs):
    """tx_sst's one-UI pulse through the channel into rx_fir, one transient a run."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = fir.common(env, load=[])
    lines[0] = f"* backtap-link rx_fir alone at {env['SIGNOFF_CORNER']}"
    lines += includes() + [f".include {fir.CHANNEL}"]
    lines += fir.receiver("", fir.transmitter(env), fir.MAIN_DLY, 0, load=slicers(vdd))
    lines += [".control", *fir.pulse_controls(runs, vdd, points=True, extra=outputs()),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# TRIM SEARCH

def check_rising(delays):
    """The search assumes a shift that rises with the delay code, so anything else fails."""
    codes = sorted(delays)
    for low, high in zip(codes, codes[1:]):
        if not delays[high] > delays[low]:
            raise BenchError(f"the shift does not rise with the delay code: {delays[low]:.1f} ps "
                             f"at code {low}, {delays[high]:.1f} ps at code {high}")


def nearest(delays):
    """The code whose shift lies nearest the target; a tie goes to the lower code."""
    if not delays:
        raise BenchError("no delay code was run")
    for code, value in delays.items():
        if code not in fir.CODES or not math.isfinite(value):
            raise BenchError(f"delay code {code} has no usable shift ({value})")
    return min(sorted(delays), key=lambda code: abs(delays[code] - fir.TARGET_PS))


def next_codes(delays):
    """Delay codes to run next, none once the nearest code and its neighbours are known.

    From the two middle codes, the slope between the nearest code and the run code
    next to it points to the code expected nearest, which is run with its neighbours.
    """
    if len(delays) < len(START_CODES):
        return [code for code in START_CODES if code not in delays]
    best = nearest(delays)
    check_rising(delays)
    around = [code for code in (best - 1, best + 1) if code in fir.CODES]
    missing = [code for code in around if code not in delays]
    if not missing:
        return []
    other = min((code for code in delays if code != best),
                key=lambda code: (abs(code - best), code))
    slope = (delays[best] - delays[other]) / (best - other)
    guess = best + round((fir.TARGET_PS - delays[best]) / slope)
    guess = min(max(guess, fir.CODES[0]), fir.CODES[-1])
    wanted = [code for code in (guess - 1, guess, guess + 1)
              if code in fir.CODES and code not in delays]
    return wanted if guess != best and wanted else missing


# MAIN

def main():
    env = fir.environment()
    work = Path(env["SIGNOFF_DIR"]) / "fir_cell"
    shutil.rmtree(work, ignore_errors=True)
    vdd = float(env["SIGNOFF_VDD"])

    delays, main_wave, cpu, rounds = {}, None, 0.0, 0
    while codes := next_codes(delays):
        rounds += 1
        if rounds > len(fir.CODES):
            raise BenchError(f"the search ran {rounds - 1} rounds without ending")
        runs = [fir.back_run(code) for code in codes]
        if main_wave is None:
            runs.insert(0, ("main", fir.MAIN_DLY, 0))
        _, spent = fir.ngspice(pulse_deck(env, runs), work, f"round{rounds}")
        cpu += spent
        for name, code, _ in runs:
            fir.check_rails(work / f"op_{name}.raw", vdd)
            waves = fir.read_waves(work / f"{name}.txt", fir.PULSE_STOP)
            check_decisions(waves, vdd)
            if name == "main":
                main_wave = waves
            else:
                delays[code] = fir.shift(main_wave, waves)
        print(f"round {rounds}: dly " + " ".join(str(code) for code in codes)
              + f", {spent:.0f} CPU s")

    trimmed = nearest(delays)
    pad_time, pad_height = fir.pad_pulse(main_wave)
    print(f"far-pad pulse: {pad_height:.1f} mV, peak {pad_time:.1f} ps after the launch")
    for code in sorted(delays):
        print(f"dly {code:2d}: pulse-peak shift {delays[code]:6.1f} ps")
    print(f"delay_trim_code = {trimmed}")
    print(f"delay_trimmed_ps = {delays[trimmed]:.4g}")
    print(f"delay_codes_run = {len(delays)}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (fir.BenchError, fir_eye.EyeError, OSError, ValueError, KeyError) as error:
        print(f"fir_cell bench failed: {error}", file=sys.stderr)
        sys.exit(1)
