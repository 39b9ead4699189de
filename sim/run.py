import os
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from sim import measure
from spicedata import runlog


class SimError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


# ngspice reads this file from the run folder in place of the sign-off tool's, so
# it sets the tool's HSPICE compatibility mode itself. In ngspice's own mode an m
# on any res_high_po instance makes ngspice hand m={m} to every line inside that
# subcircuit, which overrides the kit's m = 0.5 on the two halves of the
# resistor's parasitic capacitance, so every poly resistor in the deck carried
# twice its capacitance. The mode also keeps only the bin each kit device uses,
# which saved 110 to 180 CPU s and 0.4 GB of netlist expansion a lane window.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


@dataclass
class Run:
    waves: Path
    cpu_s: float            # the whole ngspice process, netlist expansion included
    transient_cpu_s: float  # the transient analysis alone, as ngspice reports it


def ngspice(text, folder, vdd):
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
        raise SimError(f"ngspice failed in {folder} (exit {process.returncode}):\n{tail}")
    # Both logs for failures, then every node of the operating point against
    # the rails: a false operating point (a node at megavolts) still runs and
    # prints a closed or shifted eye.
    stdout = (folder / "ngspice.out").read_text(errors="replace")
    try:
        found = runlog.failures(stdout)
        if found:
            raise runlog.RunLogError("ngspice failed: " + "; ".join(found))
        runlog.check(log, vdd)
        transient = measure.transient_cpu_seconds(log)
    except (runlog.RunLogError, measure.MeasureError) as error:
        raise SimError(f"{folder}: {error}") from None
    run = Run(folder / "waves.txt", usage.ru_utime + usage.ru_stime, transient)
    with CPU_LOCK:
        CPU_SPENT.append(run.cpu_s)
    return run


# CPU seconds of every ngspice run made through this module in this process
CPU_SPENT = []
CPU_LOCK = threading.Lock()


def complete(table, stop):
    if table["time"][-1] < stop * 0.999:
        raise SimError(f"the waveform ends at {table['time'][-1]:.3e} s, before {stop:.3e} s")
    return table
