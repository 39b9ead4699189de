"""Failures and the initial operating point from an ngspice batch log."""

import re

# ngspice exits 0 after most of these, a time step too small among them. Each
# is matched in any case except "Error", which is matched as ngspice writes it.
FAILURE_SIGNS = ("timestep too small", "simulation(s) aborted", "simulation interrupted",
                 "Error", "Undefined parameter", "is not a valid", "Unable to open input file",
                 "no such command")

RAIL_MARGIN = 0.3


class RunLogError(ValueError):
    pass


def failures(log):
    """Every failure sign in the log, each with the first line that holds it."""
    found = []
    lines = log.splitlines()
    for sign in FAILURE_SIGNS:
        for line in lines:
            if sign in line if sign == "Error" else sign.lower() in line.lower():
                found.append(f"{sign!r}: {line.strip()}")
                break
    return found


def operating_point(log):
    """Node voltages and branch currents of ngspice's initial transient solution.

    Batch mode prints the table once a transient; it is read to its first blank
    line, and a row that is not a name and a number fails.
    """
    starts = [match.end() for match in re.finditer(r"^Initial Transient Solution\s*$", log,
                                                   flags=re.MULTILINE)]
    if len(starts) != 1:
        raise RunLogError(f"the log holds {len(starts)} initial transient solutions, not one")
    lines = log[starts[0]:].splitlines()

    # title rule, blank, column heads and their rule
    index = 0
    while index < len(lines) and lines[index].split()[:2] != ["Node", "Voltage"]:
        if lines[index].strip() and not set(lines[index].strip()) <= {"-"}:
            raise RunLogError(f"unexpected line {lines[index]!r} before the operating point")
        index += 1
    index += 2
    if index > len(lines):
        raise RunLogError("the operating point has no column heads")

    values = {}
    for line in lines[index:]:
        if not line.strip():
            break
        fields = line.split()
        if len(fields) != 2:
            raise RunLogError(f"unparsed operating-point line {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise RunLogError(f"unparsed operating-point line {line!r}") from None
        if value != value or abs(value) == float("inf"):
            raise RunLogError(f"operating point not finite: {line!r}")
        values[fields[0]] = value
    if not any("#" not in name for name in values):
        raise RunLogError("the operating point holds no node voltage")
    return values


def off_rails(point, vdd, margin=RAIL_MARGIN):
    """Nodes outside -margin to vdd + margin, worst first; branch currents are skipped."""
    outside = []
    for name, value in point.items():
        if "#" in name:
            continue
        excess = max(-margin - value, value - vdd - margin)
        if excess > 0:
            outside.append((excess, name, value))
    return [(name, value) for _, name, value in sorted(outside, reverse=True)]


def check(log, vdd):
    """The log's failure signs, then its operating point against the rails."""
    found = failures(log)
    if found:
        raise RunLogError("ngspice failed: " + "; ".join(found))
    outside = off_rails(operating_point(log), vdd)
    if outside:
        listed = ", ".join(f"{name} at {value:.4g} V" for name, value in outside[:5])
        raise RunLogError(f"{len(outside)} nodes of the operating point lie outside "
                          f"{-RAIL_MARGIN} to {vdd + RAIL_MARGIN:.2f} V: {listed}")


# NEWTON STATISTICS

# Rows of ngspice's "rusage all" report, as they are printed
STATISTICS = {"iterations": "Transient iterations",
              "points": "Transient timepoints",
              "accepted": "Accepted timepoints",
              "rejected": "Rejected timepoints",
              "cpu_s": "Transient analysis time"}


def newton_statistics(log):
    """Transient iterations, time points and CPU seconds from one "rusage all" report.

    The counts cover every transient of the run, so a log with two reports is
    refused rather than read at one of them.
    """
    found = {}
    for key, label in STATISTICS.items():
        values = re.findall(rf"^{label}\s*=\s*(\S*)\s*$", log, flags=re.MULTILINE)
        if len(values) != 1:
            raise RunLogError(f"the log holds {len(values)} {label!r} rows, not one")
        try:
            found[key] = float(values[0])
        except ValueError:
            raise RunLogError(f"unparsed {label!r} value {values[0]!r}") from None
    counts = ("iterations", "points", "accepted", "rejected")
    if any(found[key] < 0 or found[key] != int(found[key]) for key in counts):
        raise RunLogError(f"the counts are not whole numbers: {found}")
    if found["points"] <= 0 or found["accepted"] + found["rejected"] != found["points"]:
        raise RunLogError(f"accepted and rejected points do not add up to the points: {found}")
    if found["iterations"] < found["points"]:
        raise RunLogError(f"fewer iterations than time points: {found}")
    statistics = {key: int(found[key]) for key in counts}
    statistics["cpu_s"] = found["cpu_s"]
    statistics["iterations_per_point"] = found["iterations"] / found["points"]
    return statistics
