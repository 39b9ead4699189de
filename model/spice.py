"""ngspice runs of the characterisation, each in its own folder and checked before any figure is read."""

import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

# The run folder's own init file sets one thread and the sign-off tool's HSPICE
# compatibility mode, as the lane's runs do (sim/run.py gives the reason).
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# Matched in any case, except "Error", which ngspice writes capitalised.
FAILURE_SIGNS = ("timestep too small", "simulation(s) aborted", "simulation interrupted",
                 "Error", "Undefined parameter", "is not a valid", "Unable to open input file",
                 "no such command")
RAIL_MARGIN = 0.3


class SpiceError(RuntimeError):
    pass


class CpuLedger:
    """CPU seconds of every ngspice process, from wait4, safe across threads."""

    def __init__(self):
        self.lock = threading.Lock()
        self.runs = {}

    def add(self, name, seconds):
        with self.lock:
            self.runs[name] = self.runs.get(name, 0.0) + seconds

    def total(self):
        with self.lock:
            return sum(self.runs.values())


LEDGER = CpuLedger()


# LOGS

def failures(text):
    found = []
    lines = text.splitlines()
    for sign in FAILURE_SIGNS:
        for line in lines:
            if (sign in line) if sign == "Error" else (sign.lower() in line.lower()):
                found.append(f"{sign!r}: {line.strip()}")
                break
    return found


def read_raw_ascii(path):
    """Real vectors of an ASCII rawfile with one point (an operating point).

    Node voltages are keyed by the node's name (v(vin) as vin), currents keep
    their i(...) names.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no operating point written")
    text = path.read_text(errors="replace")
    match_count = re.search(r"^No\. Variables:\s*(\d+)\s*$", text, flags=re.MULTILINE)
    variables = re.search(r"^Variables:\s*$", text, flags=re.MULTILINE)
    values = re.search(r"^Values:\s*$", text, flags=re.MULTILINE)
    if not (match_count and variables and values):
        raise SpiceError(f"{path}: not an ASCII rawfile")
    count = int(match_count.group(1))
    names = []
    for line in text[variables.end():values.start()].splitlines():
        fields = line.split()
        if fields:
            if len(fields) < 3:
                raise SpiceError(f"{path}: unparsed variable line {line!r}")
            name = fields[1]
            if fields[2] == "voltage" and name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            names.append(name)
    numbers = text[values.end():].split()
    if len(names) != count or len(numbers) < count + 1:
        raise SpiceError(f"{path}: {len(names)} names and {len(numbers)} numbers for {count} vectors")
    try:
        data = [float(word.split(",")[0]) for word in numbers[1:count + 1]]
    except ValueError as error:
        raise SpiceError(f"{path}: garbled value ({error})") from None
    return dict(zip(names, data))


def off_rails(point, vdd, margin=RAIL_MARGIN):
    """Node voltages outside -margin to vdd + margin, worst first; currents are skipped."""
    outside = []
    for name, value in point.items():
        lower = name.lower()
        if "#branch" in lower or lower.startswith("i(") or "@" in lower:  # currents
            continue
        if not np.isfinite(value):
            outside.append((np.inf, name, value))
            continue
        excess = max(-margin - value, value - vdd - margin)
        if excess > 0:
            outside.append((excess, name, value))
    return [(name, value) for _, name, value in sorted(outside, reverse=True)]


def check_operating_point(path, vdd):
    point = read_raw_ascii(path)
    if not any(not name.lower().startswith("i(") for name in point):
        raise SpiceError(f"{path}: the operating point holds no node voltage")
    outside = off_rails(point, vdd)
    if outside:
        listed = ", ".join(f"{name} at {value:.4g} V" for name, value in outside[:5])
        raise SpiceError(f"{path}: {len(outside)} nodes lie outside {-RAIL_MARGIN} to "
                         f"{vdd + RAIL_MARGIN:.2f} V: {listed}")
    return point


# RUNS

def run(text, folder, vdd, expect_points=1, name=None):
    """Run one deck; every op*.raw it writes is checked against the rails.

    The deck writes each operating point as an ASCII rawfile named op*.raw
    (op_write gives the lines), expect_points of them.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("op*.raw"):
        old.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    with open(folder / "ngspice.out", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=folder,
                                   stdin=subprocess.DEVNULL, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    LEDGER.add(name or folder.name, usage.ru_utime + usage.ru_stime)
    code = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    stdout = (folder / "ngspice.out").read_text(errors="replace")
    if code != 0:
        tail = "\n".join(log.splitlines()[-12:])
        raise SpiceError(f"ngspice failed in {folder} (exit {code}):\n{tail}")
    found = failures(log) + failures(stdout)
    if found:
        raise SpiceError(f"ngspice failed in {folder}: " + "; ".join(found[:4]))
    points = sorted(folder.glob("op*.raw"))
    if len(points) != expect_points:
        raise SpiceError(f"{folder}: {len(points)} operating points written, "
                         f"{expect_points} expected")
    for path in points:
        check_operating_point(path, vdd)
    return log


def op_write(name):
    """Control lines that solve and keep one operating point for the rail check."""
    return ["op", "set filetype=ascii", f"write {name}.raw all"]


def complete(table, stop):
    if table["time"][-1] < stop * 0.999:
        raise SpiceError(f"the waveform ends at {table['time'][-1]:.4e} s, before {stop:.4e} s")
    return table
