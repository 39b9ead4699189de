import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from channel import ladder, measure  # noqa: E402

# PULSE AND GRIDS
AMPLITUDE = 1.0              # V, source EMF
START = 100e-12
WIDTH = 500e-12              # 1 UI at 2 Gb/s, between half-amplitude points
EDGE = 30e-12
STOP = 8e-9
STEP = 1e-12
FFT_STEP = 5e6
FFT_TOP = 40e9

DECK = """channel 40 mm victim pulse and loss
.include {netlist}

vsrc src 0 dc 0 ac {amplitude} pulse(0 {amplitude} {start} {edge} {edge} {flat} 1)
rsrc src n2 50
rload f2 0 50
rn1 n1 0 50
rn3 n3 0 50
rf1 f1 0 50
rf3 f3 0 50
xch n1 n2 n3 f1 f2 f3 0 channel_40mm

.options reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 1 1e9 1e9
wrdata ac.txt v(f2) v(src)
tran {step} {stop} 0 {step}
wrdata tran.txt v(f2)
.endc
.end
"""


def run_ngspice(folder):
    deck = DECK.format(netlist=ladder.NETLIST, amplitude=AMPLITUDE, start=START, edge=EDGE,
                       flat=WIDTH - EDGE, step=STEP, stop=STOP)
    (folder / "channel.sp").write_text(deck)
    for name in ("ac.txt", "tran.txt"):
        (folder / name).unlink(missing_ok=True)
    with open(folder / "channel.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {result.returncode}, see {folder / 'channel.log'}")
    ac = measure.read_wrdata(folder / "ac.txt", ["v(f2)", "v(src)"])
    tran = measure.read_wrdata(folder / "tran.txt", ["v(f2)"])
    measure.check_run((folder / "channel.log").read_text(errors="replace"), tran["time"], STOP)
    return ac, tran


def fft_pulse(time):
    freq = np.arange(0, FFT_TOP + FFT_STEP / 2, FFT_STEP)
    s21 = ladder.victim_network(freq).s[:, 1, 0]
    # The load sees half the EMF of a matched source
    grid, pulse = measure.pulse_response(freq, s21, AMPLITUDE / 2, START, WIDTH, EDGE, STEP)
    return np.interp(time, grid, pulse)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="channel_"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        ac, tran = run_ngspice(folder)
        loss = float(measure.loss_db(ac["v(f2)"], ac["v(src)"])[0])

        # Both pulses on one uniform grid, in absolute time
        time = np.arange(0, STOP + STEP / 2, STEP)
        spice = np.interp(time, tran["time"], tran["v(f2)"])
        error = float(measure.pulse_error_pct(spice, fft_pulse(time)))
    except (measure.MeasureError, subprocess.TimeoutExpired, OSError) as failure:
        print(f"channel bench failed: {failure}", file=sys.stderr)
        return 1

    figures = {"loss_1ghz_db": loss, "pulse_fft_err_pct": error}
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"channel bench failed: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
