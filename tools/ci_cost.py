"""CI cost: peak memory in use on the machine, CPU seconds from the shell's `times`, and CPU by bench."""

import argparse
import re
import sys
import time
from pathlib import Path

TIMES_FIELD = re.compile(r"^(\d+)m(\d+(?:\.\d+)?)s$")
# A command bench prints its own total; a deck prints ngspice's rusage report.
BENCH_TOTAL = re.compile(r"^(?:bench_)?cpu_s = (\d+(?:\.\d+)?)\s*$", re.M)
NGSPICE_TOTAL = re.compile(r"^Total CPU time \(seconds\) = (\d+(?:\.\d+)?)\s*$", re.M)
FLOW_TOTAL = re.compile(r"^flow: wall time [\d:.]+, CPU (\d+) s\b", re.M)


class CostError(ValueError):
    pass


def memory_in_use(meminfo):
    """Bytes in use from /proc/meminfo's text: MemTotal less MemAvailable."""
    fields = {}
    for line in meminfo.splitlines():
        match = re.match(r"^(\w+):\s+(\d+) kB$", line.strip())
        if match:
            fields[match.group(1)] = int(match.group(2)) * 1024
    if "MemTotal" not in fields or "MemAvailable" not in fields:
        raise CostError("meminfo holds no MemTotal or no MemAvailable line")
    return fields["MemTotal"] - fields["MemAvailable"]


def seconds(field):
    match = TIMES_FIELD.match(field)
    if not match:
        raise CostError(f"'{field}' is not a times field such as 1m2.500s")
    return 60 * int(match.group(1)) + float(match.group(2))


def children_cpu(times_text):
    """User plus system CPU seconds of the shell's children, the second line of `times`."""
    lines = [line.split() for line in times_text.strip().splitlines()]
    if len(lines) != 2 or any(len(fields) != 2 for fields in lines):
        raise CostError("times printed other than two lines of user and system time")
    user, system = (seconds(field) for field in lines[1])
    return user + system


def run_cpu(folder):
    """CPU seconds of one bench run, from its own printed total or its ngspice logs, or None."""
    log = folder / "command.log"
    if log.exists():
        totals = BENCH_TOTAL.findall(log.read_text(errors="replace"))
        if totals:
            return float(totals[-1])
    found = [float(value) for path in sorted(folder.rglob("*.log"))
             for value in NGSPICE_TOTAL.findall(path.read_text(errors="replace"))]
    return sum(found) if found else None


def bench_cpu(spec):
    """{bench: {run: CPU seconds or None}} over a sign-off's spec folder."""
    if not spec.is_dir():
        raise CostError(f"no sign-off spec folder {spec}")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        table[bench.name] = {run.name: run_cpu(run)
                             for run in sorted(path for path in bench.iterdir() if path.is_dir())}
    if not table:
        raise CostError(f"{spec} holds no bench folders")
    return table


def flow_cpu(log_text):
    totals = FLOW_TOTAL.findall(log_text)
    if not totals:
        raise CostError("the flow log has no 'flow: wall time ..., CPU N s' line")
    return float(totals[-1])


def bench_lines(table, flow=None):
    lines = []
    for bench, runs in table.items():
        known = {run: cpu for run, cpu in runs.items() if cpu is not None}
        missing = len(runs) - len(known)
        parts = ", ".join(f"{run} {cpu:.0f}" for run, cpu in known.items())
        total = f"{sum(known.values()):.0f}" if known else "-"
        note = f"; not reported by {missing} of {len(runs)} runs" if missing else ""
        lines.append(f"{bench:<10} {total:>6}  {parts}{note}")
    if flow is not None:
        lines.append(f"{'flow run':<10} {flow:>6.0f}")
    return lines


def watch(peak_path, period, meminfo=Path("/proc/meminfo")):
    """Write the largest memory in use seen so far, in bytes, until killed."""
    peak = 0
    while True:
        used = memory_in_use(meminfo.read_text())
        if used > peak:
            peak = used
            peak_path.write_text(f"{peak}\n")
        time.sleep(period)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch", help="sample memory in use until killed")
    watching.add_argument("peak", type=Path)
    watching.add_argument("--period", type=float, default=2.0)
    commands.add_parser("now", help="print memory in use now, in bytes")
    report = commands.add_parser("report", help="print CPU seconds and peak memory")
    report.add_argument("times", type=Path, help="the output of the shell's times")
    report.add_argument("peak", type=Path)
    report.add_argument("--base", type=Path, help="memory in use before the run, in bytes")
    benches = commands.add_parser("benches", help="print CPU seconds by bench and run")
    benches.add_argument("spec", type=Path, help="a sign-off's spec folder")
    benches.add_argument("--flow-log", type=Path, help="flow/run.sh's log")
    args = parser.parse_args(argv)

    if args.command == "now":
        print(memory_in_use(Path("/proc/meminfo").read_text()))
        return 0
    if args.command == "watch":
        watch(args.peak, args.period)
        return 0
    if args.command == "benches":
        try:
            table = bench_cpu(args.spec)
            flow = flow_cpu(args.flow_log.read_text()) if args.flow_log else None
        except (OSError, CostError) as error:
            print(f"ci cost: {error}", file=sys.stderr)
            return 1
        print("\n".join(bench_lines(table, flow)))
        return 0
    try:
        cpu = children_cpu(args.times.read_text())
        peak = int(args.peak.read_text().strip())
        base = int(args.base.read_text().strip()) if args.base else 0
    except (OSError, ValueError) as error:
        print(f"ci cost: {error}", file=sys.stderr)
        return 1
    print(f"ci_cpu_s = {cpu:.0f}")
    print(f"ci_peak_memory_gb = {peak / 2**30:.2f}")
    if args.base:
        print(f"ci_memory_before_gb = {base / 2**30:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
