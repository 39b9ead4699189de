"""Lane bench: picks the codes from short block runs, then runs the whole transistor lane."""

import argparse
import json
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane import deck, measure  # noqa: E402
from lane.prbs import prbs7  # noqa: E402

THR_STEP = 0.004
STEP = 10e-12
# Each ngspice run of the lane's blocks holds about 1.3 GB, and sign-off runs
# the three corners side by side, so three workers a corner keep the machine
# inside its memory.
WORKERS = 3


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


# ngspice reads this file from the run folder before the sign-off tool's, so the
# lane runs in ngspice's own mode, not the tool's HSPICE compatibility mode: in
# that mode a 20 ns ss lane with driven neighbours stopped at 11 ps with a time
# step too small (listed in signoff/pending as lane_spice_mode).
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"


@dataclass
class Run:
    waves: Path
    cpu_s: float            # the whole ngspice process, netlist expansion included
    transient_cpu_s: float  # the transient analysis alone, as ngspice reports it


def ngspice(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "lane.sp").write_text(text)
    with open(folder / "ngspice.out", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "lane.sp", "-o", "run.log"], cwd=folder,
                                   stdin=subprocess.DEVNULL, stdout=output,
                                   stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, which stays exact with the
        # other runs of the bench going on in parallel threads
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    if process.returncode != 0 or not (folder / "waves.txt").exists():
        tail = "\n".join(log.splitlines()[-15:])
        raise BenchError(f"ngspice failed in {folder} (exit {process.returncode}):\n{tail}")
    for sign in ("timestep too small", "simulation(s) aborted", "simulation interrupted"):
        if sign in log.lower():
            raise BenchError(f"ngspice stopped early in {folder}: {sign}")
    try:
        transient = measure.transient_cpu_seconds(log)
    except measure.MeasureError as error:
        raise BenchError(f"{folder}: {error}") from None
    run = Run(folder / "waves.txt", usage.ru_utime + usage.ru_stime, transient)
    with CPU_LOCK:
        CPU_SPENT.append(run.cpu_s)
    return run


# CPU seconds of every ngspice run of this bench, search included
CPU_SPENT = []
CPU_LOCK = threading.Lock()


def complete(table, stop):
    if table["time"][-1] < stop * 0.999:
        raise BenchError(f"the waveform ends at {table['time'][-1]:.3e} s, before {stop:.3e} s")
    return table


def parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: job(), jobs))


# DATA PATH

def reference_time():
    """Launch time of word 0 as the deck places it (it is held from t = 0)."""
    return deck.CLOCK_START + deck.TX_SER_FIRST_RISE + deck.LAUNCH_AFTER_RISE


def vin_eye(table, sent, skip, last_time):
    time = table["time"]
    vin, vref = table["v(vin)"], table["v(vref)"]
    first = reference_time()
    count = int((last_time - first) / deck.UI) - 40
    bits = sent[:count]
    latency = measure.find_latency(time, vin, vref, bits, first, deck.UI, 24e-9, 10e-12)
    # then every sent bit whose sample lies inside the run
    count = min(len(sent), int((last_time - first - latency) / deck.UI) - 1)
    bits = sent[:count]
    start = first + latency - deck.UI / 2
    kept = bits[skip:]
    shape = measure.eye(time, vin, vref, kept, start + skip * deck.UI, deck.UI, 5e-12)
    centre = start + skip * deck.UI + shape["centre"]
    samples = centre + np.arange(len(kept)) * deck.UI
    level = np.interp(samples, time, vref) - np.interp(samples, time, vin)
    ones = level[np.asarray(kept) == 1]
    return {**shape, "latency": latency, "centre_time": centre, "bits": len(kept),
            "one_level": float(np.mean(ones))}


def check_eye_bits(shape, expected):
    """Every bit sent after the settling words must lie inside the eye."""
    if shape["bits"] < expected:
        raise BenchError(f"the eye at vin covers {shape['bits']} of {expected} bits, "
                         "because the run ends before the last bit reaches vin")


def data_path_run(env, codes, folder, words):
    """Transmitter, channel and equaliser alone, quiet neighbours terminated.

    The search runs without the neighbours' drivers, which made a tt data-path
    run about three times slower (14 against 4 CPU seconds a nanosecond).
    """
    lane = lane_of(env, codes, words, receiver_clocking=False, aggressors=False)
    sent = prbs7(words * 8, lane.data_seed)
    stop = reference_time() + (words + 3) * deck.WORD_PERIOD
    text, saves, _ = deck.build(lane, sent, stop, STEP)
    table = complete(measure.read_wrdata(ngspice(text, folder).waves, saves), stop)
    check_launch(table, lane.vdd)
    return vin_eye(table, sent, 16, stop)


# The neighbours are driven by their own tx_sst on their own supply in every
# whole-lane window; the search's data-path runs leave them terminated quietly.
NEIGHBOURS_DRIVEN = True


def lane_of(env, codes, words, receiver_clocking=True, aggressors=NEIGHBOURS_DRIVEN):
    return deck.Lane(corner=env["SIGNOFF_CORNER"], vdd=float(env["SIGNOFF_VDD"]),
                     header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                     channel=str(ROOT / "channel" / "channel_40mm.spice"),
                     words=words, codes=codes, receiver_clocking=receiver_clocking,
                     aggressors=aggressors)


# INTERPOLATOR

def pi_phase(env, code, folder):
    """Rising time of clk_even modulo the clock period, ck_i's source as the origin."""
    vdd = float(env["SIGNOFF_VDD"])
    # rx_pi's clock runs from about 6.7 ns at ss and its phase settles to 2 ps by 10.7 ns.
    stop = 12e-9
    text, saves = deck.build_pi(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, code,
                                stop, STEP)
    table = complete(measure.read_wrdata(ngspice(text, folder).waves, saves), stop)
    edges = measure.crossings(table["time"], table["v(clk_even)"], vdd / 2, rising=True)
    edges = edges[edges > stop - 3e-9]
    if len(edges) < 2:
        raise BenchError(f"clk_even does not toggle at code {code}")
    origin = deck.CLOCK_START + deck.FORWARD_SKEW
    return float(np.mod(edges[-1] - origin, deck.CLOCK_PERIOD))


PI_CODES = (0, 16, 32, 48)


def pick_code(phases, target):
    """Nearest of 64 codes to target modulo one UI, interpolating between the measured codes."""
    phases = np.unwrap(np.asarray(phases) * 2 * np.pi / deck.CLOCK_PERIOD)
    phases = phases * deck.CLOCK_PERIOD / (2 * np.pi)
    points = np.append(phases, phases[0] + deck.CLOCK_PERIOD * np.sign(phases[-1] - phases[0]))
    spacing = 64 // len(phases)
    every = np.interp(np.arange(64) / spacing, np.arange(len(points)), points)
    distance = np.abs(np.mod(every - target + deck.UI / 2, deck.UI) - deck.UI / 2)
    code = int(np.argmin(distance))
    return code, float(np.mod(every[code], deck.CLOCK_PERIOD)), float(distance[code])


# CODE SEARCH

def search(env, work):
    weights = [3, 6]
    jobs = [lambda wt=wt: data_path_run(env, deck.Codes(**{**NOMINAL, "wt": wt}),
                                        work / f"path_wt{wt}", 8)
            for wt in weights]
    jobs += [lambda code=code: pi_phase(env, code, work / f"pi_{code}") for code in PI_CODES]
    results = parallel(jobs)
    runs, phases = results[:len(weights)], results[len(weights):]
    for wt, run in zip(weights, runs):
        print(f"search: wt {wt} eye {run['height'] * 1e3:.1f} mV {run['width'] / deck.UI:.3f} UI",
              flush=True)
    best = max(range(len(weights)), key=lambda index: (runs[index]["height"],
                                                       runs[index]["width"]))
    chosen = runs[best]
    target = np.mod(chosen["centre_time"] - deck.CLOCK_START - deck.FORWARD_SKEW
                    - SLICER_APERTURE, deck.CLOCK_PERIOD)
    code, phase, miss = pick_code(phases, target)
    thr = int(np.clip(round(chosen["one_level"] / THR_STEP), 0, 63))
    codes = deck.Codes(**{**NOMINAL, "wt": weights[best], "code": code, "thr": thr})
    print(f"search: eye centre {target * 1e12:.0f} ps, clk_even at {phase * 1e12:.0f} ps "
          f"(off by {miss * 1e12:.0f} ps), codes 0, 16, 32, 48 at "
          + " ".join(f"{p * 1e12:.0f}" for p in phases), flush=True)
    return codes


NOMINAL = {"dly": 8, "wt": 8, "thr": 20, "trim": (16, 16, 16, 16), "code": 0, "seg": 255}
SLICER_APERTURE = 0.0
SETTLE_WORDS = 5
# The compared bits are split over two whole-lane runs side by side, each from
# reset with its own settling words: 13 words a window leave 64 compared bits
# each, and the second window's compared bits follow on from the first's, so
# together they cover 128 successive bits, more than one PRBS7 period.
WINDOWS = 2
WINDOW_WORDS = 13
# A window stops this long after its last word is launched. The compared words
# are loaded before that launch, and 8 ns cover the launch-to-vin latency of the
# last bit (6.0, 6.1 and 6.4 ns at ff, tt and ss), so the eye still sees every
# bit sent after the settling words.
TAIL = 8e-9


# WHOLE LANE

def window_stream(window, words):
    """PRBS7 bits a window sends: each starts where the last one's compared bits end."""
    offset = window * 8 * (words - SETTLE_WORDS)
    return prbs7(offset + words * 8, deck.Lane.data_seed)[offset:]


def lane_run(env, codes, folder, words, sent):
    lane = lane_of(env, codes, words)
    stop = reference_time() + words * deck.WORD_PERIOD + TAIL
    text, saves, currents = deck.build(lane, sent, stop, STEP)
    run = ngspice(text, folder)
    table = complete(measure.read_wrdata(run.waves, saves + currents), stop)
    vdd = lane.vdd
    time = table["time"]

    check_launch(table, vdd)

    clocks = measure.crossings(time, table["v(clk1g)"], vdd / 2, rising=True)
    rate = 2.0 / np.mean(np.diff(clocks)) / 1e9

    edges = measure.crossings(time, table["v(rclk250)"], vdd / 2, rising=True)
    # Words after the last one sent repeat it, so only words received before the
    # last launch are compared, all of whose bits were sent.
    edges = edges[(edges > reference_time() + SETTLE_WORDS * deck.WORD_PERIOD)
                  & (edges < reference_time() + words * deck.WORD_PERIOD)]
    words_received = np.array([measure.sample_bits(time, table[f"v(dq{bit})"], edges, vdd / 2)
                               for bit in range(8)]).T
    received = words_received.reshape(-1)
    compared = measure.compare_bits(received, sent)

    shape = vin_eye(table, sent, 8 * SETTLE_WORDS, stop)
    check_eye_bits(shape, 8 * (words - SETTLE_WORDS))

    start = reference_time() + SETTLE_WORDS * deck.WORD_PERIOD
    finish = start + (words - SETTLE_WORDS - 1) * deck.WORD_PERIOD
    shares = measure.energy_per_bit(time, {name: table[name] for name in currents}, vdd,
                                    start, finish, deck.UI)
    return {"rate": rate, "compared": compared, "eye": shape, "shares": shares,
            "cpu_s_per_ns": run.transient_cpu_s / (stop * 1e9)}


def combine(results):
    """Bits and errors add up; the eye is the smallest; rate, energy and cost are the windows' mean."""
    if not results:
        raise BenchError("no lane window ran")
    names = list(results[0]["shares"])
    return {
        "bits": sum(result["compared"]["bits"] for result in results),
        "errors": sum(result["compared"]["errors"] for result in results),
        "rate": float(np.mean([result["rate"] for result in results])),
        "height": min(result["eye"]["height"] for result in results),
        "width": min(result["eye"]["width"] for result in results),
        "shares": {name: float(np.mean([result["shares"][name] for result in results]))
                   for name in names},
        "cpu_s_per_ns": float(np.mean([result["cpu_s_per_ns"] for result in results])),
    }


def check_launch(table, vdd):
    """d[7:0] must change well away from the clk250 falling edge that captures it."""
    time = table["time"]
    falling = measure.crossings(time, table["v(clk250)"], vdd / 2, rising=False)
    if len(falling) < 4:
        raise BenchError("tx_ser's clk250 does not toggle")
    changes = np.concatenate([measure.crossings(time, table[f"v(d{bit})"], vdd / 2, rising)
                              for bit in range(8) for rising in (True, False)])
    if len(changes) == 0:
        raise BenchError("no data input changed")
    gap = np.min(np.abs(changes[:, None] - falling[None, :]))
    if gap < 1e-9:
        raise BenchError(f"d[7:0] changes {gap * 1e12:.0f} ps from a capturing clk250 edge")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--words", type=int, default=WINDOW_WORDS, help="words a window")
    parser.add_argument("--windows", type=int, default=WINDOWS)
    parser.add_argument("--codes", help="skip the search: dly,wt,thr,code")
    args = parser.parse_args(argv)
    env = environment()
    work = Path(env["SIGNOFF_DIR"])

    if args.codes:
        dly, wt, thr, code = (int(field) for field in args.codes.split(","))
        codes = deck.Codes(**{**NOMINAL, "dly": dly, "wt": wt, "thr": thr, "code": code})
    else:
        codes = search(env, work)
    print(f"codes: {codes.describe()}", flush=True)

    with ThreadPoolExecutor(max_workers=args.windows) as pool:
        results = list(pool.map(
            lambda window: lane_run(env, codes, work / f"lane{window}", args.words,
                                    window_stream(window, args.words)),
            range(args.windows)))
    for window, result in enumerate(results):
        print(f"window {window}: {result['compared']['bits']} bits, "
              f"{result['compared']['errors']} errors, eye {result['eye']['height'] * 1e3:.2f} mV "
              f"{result['eye']['width'] / deck.UI:.4f} UI over {result['eye']['bits']} bits, "
              f"latency {result['eye']['latency'] * 1e12:.0f} ps, "
              f"{result['cpu_s_per_ns']:.2f} CPU s/ns", flush=True)
    total = combine(results)
    shape = results[0]["eye"]
    (work / "lane0" / "eye.json").write_text(json.dumps({
        "label": f"vin at {env['SIGNOFF_CORNER']}, schematic lane", "ui": deck.UI,
        "start": shape["centre_time"] - deck.UI / 2, "bits": shape["bits"],
        "height_mv": shape["height"] * 1e3, "width_ui": shape["width"] / deck.UI}))
    print(f"bits = {total['bits']}")
    print(f"errors = {total['errors']}")
    print(f"rate_gbps = {total['rate']:.4f}")
    print(f"eye_height_mv = {total['height'] * 1e3:.2f}")
    print(f"eye_width_ui = {total['width'] / deck.UI:.4f}")
    print(f"energy_pj_per_bit = {sum(total['shares'].values()) * 1e12:.3f}")
    print(f"cpu_s_per_ns = {total['cpu_s_per_ns']:.2f}")
    print(f"cpu_s = {sum(CPU_SPENT):.0f}")
    for name, share in total["shares"].items():
        print(f"share {name.removeprefix('i(vdd_').rstrip(')')} {share * 1e12:.3f} pJ/bit")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
