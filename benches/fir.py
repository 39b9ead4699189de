import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from sim.deck import SEG_BITS, SEG_CODE  # noqa: E402
from sim.prbs import prbs7  # noqa: E402
import fir_eye  # noqa: E402

UI = 500e-12
EDGE = 50e-12
SOURCE_OHM = 50          # the SST driver trimmed to the line
CHANNEL = ROOT / "channel" / "channel_40mm.spice"
SLICER_LOAD = "20f"      # the four slicers' inputs, as in the lane's stand-in
LEAD_BITS = 8
RUN_START = 2e-9
EQUAL_RUN = 1.05e-6       # ones after the PRBS7 period, for the drift
DRIFT_CODES = (0, 15)
CODES = range(16)
PRBS_SEED = 0x7F

# Pulse runs
# din stands in for tx_ser's last inverter. The shift moved by under 0.5 ps
# between 40 and 120 ps edges, because tx_sst's predriver sets the pad's edges.
DIN_EDGE = 80e-12
DIN_OHM = 1000
PULSE_LAUNCH = 1e-9
PULSE_STOP = 4e-9
PULSE_MAX_STEP = "10p"
MAIN_DLY = 8             # the main tap alone moved by under 1 ps from dly 0 to 15 (tt)
TARGET_PS = 500

# The sign-off tool's own mismatch samples 1 to 4 run with .option seed=1 to 4
MISMATCH_SEEDS = (1, 2, 3, 4)
OFFSET_BUDGET_MV = 3.4   # one slicer trim step

# ngspice's HSPICE compatibility mode, as the sign-off tool runs the block decks
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FAILURES = ("timestep too small", "simulation(s) aborted", "simulation interrupted",
            "error", "undefined parameter", "is not a valid", "unable to open input file",
            "no such command")


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def code_sources(prefix, code, bits, suffix=""):
    return [f"v{prefix}{bit}{suffix} {prefix}{bit}{suffix} 0 {{vdd*{(code >> bit) & 1}}}"
            for bit in reversed(range(bits))]


def bench_source(suffix, source):
    """A bench source behind the driver's own 50 ohm, straight at the receive pad."""
    return [source, f"rtx{suffix} tx{suffix} pad{suffix} {SOURCE_OHM}"]


def transmitter(env):
    """tx_sst at the corner's seg code sending one UI of a one after zeros, then the channel.

    The neighbours lie quiet in 50 ohm at both ends, as in the model's characterisation.
    """
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    if corner not in SEG_CODE:
        raise BenchError(f"no seg code for corner {corner}")
    seg = SEG_CODE[corner]
    rise, fall = PULSE_LAUNCH, PULSE_LAUNCH + UI
    wave = [(0.0, 0.0), (rise, 0.0), (rise + DIN_EDGE, vdd), (fall, vdd), (fall + DIN_EDGE, 0.0)]
    pins = " ".join(f"seg{bit}" for bit in reversed(range(SEG_BITS)))
    return ["vtx_sup vdd_tx 0 {vdd}",
            *[f"vseg{bit} seg{bit} 0 {vdd * ((seg >> bit) & 1):.4f}" for bit in range(SEG_BITS)],
            "vidle idle 0 0",
            "vdin din_src 0 pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in wave) + ")",
            f"rdin din_src din {DIN_OHM}",
            f"xtx din {pins} idle pad_tx vdd_tx 0 tx_sst",
            "xpad_tx pad_tx vdd_pad 0 pad_esd",
            *[f"r{name} {name} 0 50" for name in ("agg1_near", "agg2_near", "agg1_far", "agg2_far")],
            "xchannel agg1_near pad_tx agg2_near agg1_far pad agg2_far 0 channel_40mm"]


def receiver(suffix, drive, dly, wt, load=None):
    """Pad, termination, rx_fir and its slicer load behind the lines that drive the pad."""
    pins = " ".join(f"dly{bit}{suffix}" for bit in (3, 2, 1, 0))
    pins += " " + " ".join(f"wt{bit}{suffix}" for bit in (3, 2, 1, 0))
    lines = list(drive)
    lines += code_sources("dly", dly, 4, suffix) + code_sources("wt", wt, 4, suffix)
    lines += [f"xpad{suffix} pad{suffix} vdd_pad 0 pad_esd",
              f"xterm{suffix} pad{suffix} vdd_pad 0 rx_term",
              f"xfir{suffix} pad{suffix} {pins} line_dc vin{suffix} vdd_fir 0 rx_fir"]
    if load is None:
        load = [f"cload{suffix} vin{suffix} 0 {SLICER_LOAD}"]
    return lines + list(load)


def common(env, header=None, load=None):
    if load is None:
        load = ["cref vref 0 20f", "cthr vthr 0 20f"]
    return [f"* backtap-link fir bench at {env['SIGNOFF_CORNER']}",
            f".include {header or env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".param vdd={env['SIGNOFF_VDD']}",
            "",
            "vfir vdd_fir 0 {vdd}", "vref_sup vdd_ref 0 {vdd}", "vpad vdd_pad 0 {vdd}",
            *[f"vt{bit} thr{bit} 0 0" for bit in range(6)],
            "xref thr5 thr4 thr3 thr2 thr1 thr0 vref vthr line_dc vdd_ref 0 rx_ref",
            *load, ""]


OPERATING_POINT = ["op", "set filetype=ascii", "write op.raw"]


def taps_deck(env):
    """Boost per weight code (AC), then the far-pad pulse through each tap (transients).

    The operating point and the AC runs hold the driver idle, so the pad sits
    at mid-rail, and a current source probes the pad. The transients start
    from the zeros' level, as the model's far-pad pulse does. Every transient
    follows a reset, which drops the alters, so its codes are set again.
    Without it the operating point after a transient is wrong while the
    channel's mutual inductors are in the circuit (4 mV off at the pad at tt),
    and the next run settles through its first nanosecond.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = common(env) + [f".include {CHANNEL}"]
    lines += receiver("", transmitter(env), MAIN_DLY, 0) + ["iprobe 0 pad dc 0 ac 1"]
    lines += [".control", f"alter vidle dc = {vdd:.4f}", *OPERATING_POINT]
    for code in CODES:
        lines += alters("wt", code, vdd)
        lines += ["ac lin 3 1k 1g",
                  "let h = v(vin) / v(pad)",
                  "let low = -real(h[0])",
                  "let boost = db(mag(h[2])) - db(mag(h[0]))",
                  f'echo "taps wt {code} low $&low boost $&boost"',
                  "destroy"]
    lines += pulse_controls(pulse_runs(), vdd)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_controls(runs, vdd, points=False, extra=()):
    """One transient a (name, dly, wt), each after a reset; with points, its operating point too."""
    saves = " ".join(["v(vin)", "v(pad)", *extra])
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for name, dly, wt in runs:
        lines += ["reset", *alters("dly", dly, vdd), *alters("wt", wt, vdd)]
        if points:
            lines += ["op", "set filetype=ascii", f"write op_{name}.raw", "destroy"]
        lines += [f"save {saves}",
                  f"tran 2p {PULSE_STOP:.4e} 0 {PULSE_MAX_STEP}",
                  f"wrdata {name}.txt {saves}",
                  "destroy"]
    return lines


def back_run(code):
    return (f"back_{code:02d}", code, 15)


def pulse_runs():
    """(name, dly, wt) of the main tap alone and of weight 15 at every delay code."""
    return [("main", MAIN_DLY, 0)] + [back_run(code) for code in CODES]


def alters(name, code, vdd):
    return [f"alter v{name}{bit} dc = {vdd * ((code >> bit) & 1):.4f}" for bit in (3, 2, 1, 0)]


def shifts(folder):
    """Pulse-peak shift in ps per delay code, and the far-pad pulse's peak (ps, mV)."""
    main = read_waves(folder / "main.txt", PULSE_STOP)
    delay = {}
    for name, code, _ in pulse_runs()[1:]:
        delay[code] = shift(main, read_waves(folder / f"{name}.txt", PULSE_STOP))
    return delay, pad_pulse(main)


def shift(main, back):
    """Pulse-peak shift in ps from the main tap's run to one back tap's run."""
    return 1e12 * fir_eye.tap_shift((main["time"], main["v(vin)"]),
                                    (back["time"], back["v(vin)"]),
                                    PULSE_LAUNCH, PULSE_STOP)


def pad_pulse(main):
    """Peak of the far-pad pulse: ps after the launch and mV above the zeros' level."""
    pad = main["v(pad)"] - fir_eye.level(main["time"], main["v(pad)"], PULSE_LAUNCH)
    pad_time, pad_height = fir_eye.peak(main["time"], pad, PULSE_LAUNCH, PULSE_STOP)
    return (pad_time - PULSE_LAUNCH) * 1e12, pad_height * 1e3


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch on and the sample's seed."""
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=[01][ \t]*$", ".param MC_MM_SWITCH=1", text,
                             flags=re.M)
    text, seeded = re.subn(r"^\.option seed=\d+[ \t]*$", f".option seed={seed}", text, flags=re.M)
    if switched != 1 or seeded != 1:
        raise BenchError(f"header: {switched} mismatch switches and {seeded} seeds found, "
                         "not one of each")
    return text


def offset_deck(env, header, dly):
    """vin - vref at every weight code, pad idle, one operating point a code.

    Weight 0 is taken again at the end, to show that the sample held.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = common(env, header) + receiver("", bench_source("", "vtx tx 0 {vdd/2}"), dly, 0)
    lines += [".control", *OPERATING_POINT]
    for index, code in enumerate([*CODES, 0]):
        lines += alters("wt", code, vdd)
        lines += ["op", "let offset = (v(vin) - v(vref)) * 1000",
                  f'echo "offset {index} wt {code} mv $&offset"', "destroy"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_offsets(log):
    """vin - vref in mV per weight code; fails when a code is missing or the sample moved."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"offset (\d+) wt (\d+) mv (\S+)", line)
        if match:
            found[int(match[1])] = (int(match[2]), float(match[3]))
    order = [*CODES, 0]
    if sorted(found) != list(range(len(order))) or any(
            found[index][0] != code for index, code in enumerate(order)):
        raise BenchError(f"offsets found at steps {sorted(found)}, not all {len(order)}")
    offset = {found[index][0]: found[index][1] for index in range(len(CODES))}
    again = found[len(CODES)][1]
    if abs(again - offset[0]) > 1e-3:
        raise BenchError(f"vin - vref at weight 0 moved from {offset[0]:.4f} to {again:.4f} mV "
                         "within one sample")
    return offset


def spreads(offsets):
    """Largest less smallest vin - vref over the weight codes per sample, and the worst sample."""
    spread = {seed: max(values.values()) - min(values.values()) for seed, values in offsets.items()}
    if not spread or any(len(values) != len(CODES) for values in offsets.values()):
        raise BenchError("every sample needs vin - vref at all 16 weight codes")
    worst = max(spread, key=spread.get)
    return spread, (worst, spread[worst])


def data_bits():
    period = prbs7(127, PRBS_SEED)
    return np.concatenate([period[-LEAD_BITS:], period, np.ones(1, dtype=np.int8)])


def pwl(bits, vdd):
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            t = RUN_START + index * UI
            points += [(t, bits[index - 1]), (t + EDGE, bits[index])]
    # the last bit is the first one of the equal run and is held to the end
    return " ".join(f"{t:.5e} {vdd * level:.4f}" for t, level in points)


def data_deck(env, dly, codes, equal_run, max_step):
    """One receiver a weight code, fed PRBS7 and then, for the drift, a run of ones."""
    vdd = float(env["SIGNOFF_VDD"])
    wave = pwl(data_bits(), vdd)
    lines = common(env)
    for code in codes:
        lines += receiver(f"_{code}", bench_source(f"_{code}", f"vtx_{code} tx_{code} 0 pwl({wave})"),
                          dly, code)
    stop = run_start_time() + equal_run
    saves = " ".join(["v(vref)"] + [f"v(vin_{code})" for code in codes])
    lines += [".control", *OPERATING_POINT,
              f"save {saves}",
              f"tran 5p {stop:.4e} 0 {max_step}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata waves.txt {saves}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def run_start_time():
    """Launch of the first bit of the run of ones."""
    return RUN_START + (LEAD_BITS + 127) * UI


def ngspice(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    with open(folder / f"{name}.out", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", log_path.name],
                                   cwd=folder, stdin=subprocess.DEVNULL, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if code != 0:
        tail = "\n".join(log.splitlines()[-15:])
        raise BenchError(f"ngspice failed in {folder} (exit {code}):\n{tail}")
    for sign in FAILURES:
        for line in log.lower().splitlines():
            if sign in line and "reference value" not in line:
                raise BenchError(f"{folder / log_path.name}: {line.strip()}")
    return log, usage.ru_utime + usage.ru_stime


def operating_point(raw_path):
    """Every vector of an ASCII operating point, as name: (kind, value)."""
    text = Path(raw_path).read_text()
    names, values, section = [], [], None
    for line in text.splitlines():
        if line.startswith("Variables:"):
            section = "names"
            continue
        if line.startswith("Values:"):
            section = "values"
            continue
        fields = line.split()
        if section == "names" and len(fields) >= 3:
            names.append((fields[1], fields[2]))
        elif section == "values" and fields:
            values.append(float(fields[-1]))
    if not names or len(names) != len(values):
        raise BenchError(f"{raw_path}: operating point not readable")
    return {name: (kind, value) for (name, kind), value in zip(names, values)}


def check_rails(raw_path, vdd):
    """Every node voltage of the operating point within the rails, or the run fails."""
    point = operating_point(raw_path)
    bad = [(name, value) for name, (kind, value) in point.items()
           if kind == "voltage" and not -0.3 <= value <= vdd + 0.3]
    if bad:
        listed = ", ".join(f"{name} {value:.4g} V" for name, value in bad[:5])
        raise BenchError(f"false operating point: {listed}")
    return len(point)


def parse_boost(log):
    boost, low = {}, {}
    for line in log.splitlines():
        match = re.match(r"taps wt (\d+) low (\S+) boost (\S+)", line)
        if match:
            low[int(match[1])] = float(match[2])
            boost[int(match[1])] = float(match[3])
    for name, table in (("boost", boost), ("low-frequency gain", low)):
        if sorted(table) != list(CODES):
            raise BenchError(f"{name} found for codes {sorted(table)}, not all 16")
    return boost, low


def read_waves(path, stop):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"{path}: unreadable waveform table")
    table = {name: data[:, index] for index, name in enumerate(names)}
    if table["time"][-1] < stop * 0.999:
        raise BenchError(f"the waveform ends at {table['time'][-1]:.3e} s, before {stop:.3e} s")
    return table


def eyes(table, codes, drift_too):
    period = prbs7(127, PRBS_SEED)
    first = RUN_START + LEAD_BITS * UI
    centre, drift = {}, {}
    for code in codes:
        vin = table[f"v(vin_{code})"]
        middle, opening, _ = fir_eye.eye(table["time"], vin, table["v(vref)"], period, first, UI)
        centre[code] = (middle * 1e3, opening * 1e3)
        if drift_too:
            drift[code] = fir_eye.drift(table["time"], vin, run_start_time(), opening) * 100
    return centre, drift


def main():
    env = environment()
    work = Path(env["SIGNOFF_DIR"]) / "fir"
    vdd = float(env["SIGNOFF_VDD"])

    # TAPS
    cpu = {}
    log, cpu["taps"] = ngspice(taps_deck(env), work / "taps", "taps")
    check_rails(work / "taps" / "op.raw", vdd)
    point = operating_point(work / "taps" / "op.raw")
    power = {name: -point[f"i({source})"][1] * vdd * 1e3
             for name, source in (("fir", "vfir"), ("ref", "vref_sup"))}
    boost, low = parse_boost(log)
    delay, (pad_time, pad_height) = shifts(work / "taps")
    for code in CODES:
        print(f"wt {code:2d}: boost {boost[code]:7.2f} dB, low-frequency gain {low[code]:.4f}")
    print(f"far-pad pulse: {pad_height:.1f} mV, peak {pad_time:.1f} ps after the launch")
    for code in CODES:
        print(f"dly {code:2d}: pulse-peak shift {delay[code]:6.1f} ps")
    trimmed = min(CODES, key=lambda code: abs(delay[code] - TARGET_PS))

    # PRBS7, RUN OF ONES, MISMATCH SAMPLES
    # The drift run holds 1 us of ones, so it gets a long largest step of its own;
    # the edges of its PRBS7 part are still placed by the source's breakpoints.
    # At 200 ps the ss run crawled for over ten CPU minutes without finishing.
    runs = {"data": (list(CODES), 3 * UI, "25p"), "drift": (list(DRIFT_CODES), EQUAL_RUN, "100p")}
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    for seed in MISMATCH_SEEDS:
        folder = work / f"mismatch_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(mismatch_header(header, seed))
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs, samples = {}, {}
        for name, (codes, tail, step) in runs.items():
            text, stop = data_deck(env, trimmed, codes, tail, step)
            jobs[name] = (pool.submit(ngspice, text, work / name, name), stop)
        for seed in MISMATCH_SEEDS:
            folder = work / f"mismatch_{seed}"
            text = offset_deck(env, folder / "header.spice", trimmed)
            samples[seed] = pool.submit(ngspice, text, folder, "offset")
        tables = {}
        for name, (job, stop) in jobs.items():
            _, cpu[name] = job.result()
            check_rails(work / name / "op.raw", vdd)
            tables[name] = read_waves(work / name / "waves.txt", stop)
        offsets, cpu["mismatch"] = {}, 0.0
        for seed, job in samples.items():
            log, spent = job.result()
            cpu["mismatch"] += spent
            check_rails(work / f"mismatch_{seed}" / "op.raw", vdd)
            offsets[seed] = parse_offsets(log)
    centre, _ = eyes(tables["data"], CODES, False)
    held, drift = eyes(tables["drift"], DRIFT_CODES, True)
    for code in CODES:
        print(f"wt {code:2d}: eye {centre[code][1]:6.1f} mV, centre against vref "
              f"{centre[code][0]:+6.2f} mV")
    for code in DRIFT_CODES:
        print(f"wt {code:2d}: drift over the run of ones {drift[code]:5.2f}% of a "
              f"{held[code][1]:.1f} mV eye")
    centre_code, centre_worst = fir_eye.worst({code: value[0] for code, value in centre.items()})
    _, drift_worst = fir_eye.worst(drift)
    spread, (spread_seed, spread_worst) = spreads(offsets)
    for code in CODES:
        print(f"wt {code:2d}: vin - vref with mismatch at dly {trimmed} "
              + ", ".join(f"{offsets[seed][code]:+7.2f}" for seed in MISMATCH_SEEDS)
              + " mV (seeds " + " ".join(str(seed) for seed in MISMATCH_SEEDS) + ")")
    for seed in MISMATCH_SEEDS:
        print(f"seed {seed}: vin - vref spread over the weight codes {spread[seed]:.2f} mV "
              f"(budget {OFFSET_BUDGET_MV} mV)")

    print(f"boost_min_db = {min(boost.values()):.4g}")
    print(f"boost_max_db = {max(boost.values()):.4g}")
    print(f"dc_gain_min = {min(low.values()):.4g}")
    print(f"delay_trim_code = {trimmed}")
    print(f"delay_code0_ps = {delay[0]:.4g}")
    print(f"delay_code15_ps = {delay[15]:.4g}")
    print(f"delay_trimmed_ps = {delay[trimmed]:.4g}")
    print(f"eye_centre_worst_mv = {abs(centre_worst):.4g}")
    print(f"eye_centre_worst_code = {centre_code}")
    print(f"drift_worst_pct = {abs(drift_worst):.4g}")
    print(f"wt_offset_spread_mv = {spread_worst:.4g}")
    print(f"wt_offset_spread_seed = {spread_seed}")
    print(f"power_fir_mw = {power['fir']:.4g}")
    print(f"power_ref_mw = {power['ref']:.4g}")
    for name, spent in cpu.items():
        print(f"cpu_{name}_s = {spent:.4g}")
    print(f"cpu_s = {sum(cpu.values()):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fir_eye.EyeError, OSError, ValueError, KeyError) as error:
        print(f"fir bench failed: {error}", file=sys.stderr)
        sys.exit(1)
