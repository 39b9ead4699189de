import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from sim.prbs import prbs7  # noqa: E402
import fir_eye  # noqa: E402

UI = 500e-12
EDGE = 50e-12
SOURCE_OHM = 50
SLICER_LOAD = "20f"      # the four slicers' inputs, as in the lane's stand-in
LEAD_BITS = 8
RUN_START = 2e-9
EQUAL_RUN = 1.05e-6       # ones after the PRBS7 period, for the drift
DRIFT_CODES = (0, 15)
CODES = range(16)
PRBS_SEED = 0x7F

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


def receiver(suffix, source, dly, wt):
    """Pad, termination, rx_fir and its slicer load behind one bench source."""
    pins = " ".join(f"dly{bit}{suffix}" for bit in (3, 2, 1, 0))
    pins += " " + " ".join(f"wt{bit}{suffix}" for bit in (3, 2, 1, 0))
    lines = [source, f"rtx{suffix} tx{suffix} pad{suffix} {SOURCE_OHM}"]
    lines += code_sources("dly", dly, 4, suffix) + code_sources("wt", wt, 4, suffix)
    lines += [f"xpad{suffix} pad{suffix} vdd_pad 0 pad_esd",
              f"xterm{suffix} pad{suffix} vdd_pad 0 rx_term",
              f"xfir{suffix} pad{suffix} {pins} line_dc vin{suffix} vdd_fir 0 rx_fir",
              f"cload{suffix} vin{suffix} 0 {SLICER_LOAD}"]
    return lines


def common(env):
    return [f"* backtap-link fir bench at {env['SIGNOFF_CORNER']}",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".param vdd={env['SIGNOFF_VDD']}",
            "",
            "vfir vdd_fir 0 {vdd}", "vref_sup vdd_ref 0 {vdd}", "vpad vdd_pad 0 {vdd}",
            *[f"vt{bit} thr{bit} 0 0" for bit in range(6)],
            "xref thr5 thr4 thr3 thr2 thr1 thr0 vref vthr line_dc vdd_ref 0 rx_ref",
            "cref vref 0 20f", "cthr vthr 0 20f", ""]


OPERATING_POINT = ["op", "set filetype=ascii", "write op.raw"]


def taps_deck(env):
    """Boost per weight code (AC) and pulse-peak shift per delay code (transients)."""
    pulse = (f"vtx tx 0 dc {{vdd/2}} ac 1 pulse({{vdd/2}} {{vdd}} 1n {EDGE} {EDGE} "
             f"{UI - EDGE} 100n)")
    lines = common(env) + receiver("", pulse, 8, 0)
    lines += [".control", *OPERATING_POINT,
              "let rail = v(vdd_fir)", 'set rail = "$&rail"']
    lines += ["foreach code " + " ".join(str(code) for code in CODES)]
    lines += setter("wt")
    lines += ["  ac lin 3 1k 1g",
              "  let h = v(vin) / v(pad)",
              "  let low = -real(h[0])",
              "  let boost = db(mag(h[2])) - db(mag(h[0]))",
              '  echo "taps wt $code low $&low boost $&boost"',
              "end"]
    lines += ["foreach code 0"] + setter("wt") + ["end",
              "tran 2p 3.6n 0 10p",
              "let tend = time[length(time) - 1]",
              'echo "taps dly main delay 0 stop $&tend"',
              "linearize v(vin)",
              "let main = v(vin)[0] - v(vin)",
              "let half = vecmax(main) / 2",
              "let above = main gt half",
              "let main_center = mean(time * above) / mean(above)",
              'set main_center = "$&main_center"',
              'set main_name = "$curplot"']
    lines += ["foreach code 15"] + setter("wt") + ["end"]
    lines += ["foreach code " + " ".join(str(code) for code in CODES)]
    lines += setter("dly")
    lines += ["  tran 2p 3.6n 0 10p",
              "  let tend = time[length(time) - 1]",
              '  set tend = "$&tend"',
              "  linearize v(vin)",
              "  let back = v(vin) - {$main_name}.v(vin)",
              "  let half = vecmax(back) / 2",
              "  let above = back gt half",
              "  let delay = (mean(time * above) / mean(above) - $main_center) * 1e12",
              '  echo "taps dly $code delay $&delay stop $tend"',
              "  destroy",
              "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def setter(name):
    lines = []
    for bit in (3, 2, 1, 0):
        lines.append(f"  let b{bit} = $rail * (floor($code / {2 ** bit}) - 2 * floor($code / {2 ** (bit + 1)}))")
        lines.append(f"  alter v{name}{bit} dc = $&b{bit}")
    return lines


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
        lines += receiver(f"_{code}", f"vtx_{code} tx_{code} 0 pwl({wave})", dly, code)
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


def parse_taps(log):
    boost, low, delay = {}, {}, {}
    for line in log.splitlines():
        match = re.match(r"taps wt (\d+) low (\S+) boost (\S+)", line)
        if match:
            low[int(match[1])] = float(match[2])
            boost[int(match[1])] = float(match[3])
        match = re.match(r"taps dly (\w+) delay (\S+) stop (\S+)", line)
        if match:
            if float(match[3]) < 3.6e-9 * 0.999:
                raise BenchError(f"delay run {match[1]} stopped at {match[3]} s")
            if match[1] != "main":
                delay[int(match[1])] = float(match[2])
    for name, table in (("boost", boost), ("low-frequency gain", low), ("delay", delay)):
        if sorted(table) != list(CODES):
            raise BenchError(f"{name} found for codes {sorted(table)}, not all 16")
    return boost, low, delay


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
    boost, low, delay = parse_taps(log)
    for code in CODES:
        print(f"wt {code:2d}: boost {boost[code]:7.2f} dB, low-frequency gain {low[code]:.4f}")
    for code in CODES:
        print(f"dly {code:2d}: pulse-peak shift {delay[code]:6.1f} ps")
    trimmed = min(CODES, key=lambda code: abs(delay[code] - 500))

    # PRBS7 AT EVERY WEIGHT, AND THE RUN OF ONES
    # The drift run holds 1 us of ones, so it gets a long largest step of its own;
    # the edges of its PRBS7 part are still placed by the source's breakpoints.
    # At 200 ps the ss run crawled for over ten CPU minutes without finishing.
    runs = {"data": (list(CODES), 3 * UI, "25p"), "drift": (list(DRIFT_CODES), EQUAL_RUN, "100p")}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {}
        for name, (codes, tail, step) in runs.items():
            text, stop = data_deck(env, trimmed, codes, tail, step)
            jobs[name] = (pool.submit(ngspice, text, work / name, name), stop)
        tables = {}
        for name, (job, stop) in jobs.items():
            _, cpu[name] = job.result()
            check_rails(work / name / "op.raw", vdd)
            tables[name] = read_waves(work / name / "waves.txt", stop)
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
