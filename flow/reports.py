"""Figures of the routed lane_logic, read from the stock flow's own reports."""

import argparse
import hashlib
import math
import re
import sys
from pathlib import Path

RUN = Path("sky130hd") / "lane_logic" / "base"
CHECKS = ("setup", "hold")
# The flow's corners and their Liberty files. The slow rows take the worse of the two ss
# libraries, because the cells are slower cold than hot at 1.60 V.
LIBRARIES = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
             "cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
             "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
CORNERS = tuple(LIBRARIES)
ROWS = {"slow": ("slow", "cold"), "fast": ("fast",)}
# The flow's own summary prints slack to 2 decimals
SUMMARY_ROUNDING_NS = 0.0051
# OpenSTA reports an unconstrained design's worst slack as about 1e30 s
LARGEST_SLACK_NS = 1000.0

# The flow runs ahead of the sign-off, so the bench must know the routed design is of these files
SOURCES = ("rtl/*.sv", "flow/config.mk", "flow/constraint.sdc", "flow/corner_slack.tcl", "flow/run.sh",
           "flow/tick_check.py")
STAMP = "sources.sha256"
DIGEST = re.compile(r"[0-9a-f]{64}")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace").splitlines()


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {text!r} is not finite")
    return value


# ROUTE VIOLATIONS

VIOLATION = re.compile(r"^\s*violation type:\s*\S.*$")
VIOLATION_DETAIL = re.compile(r"^\s*(srcs:.*|comment:.*|bbox\s*=\s*\(.*\)\s*on Layer\s+\S+)\s*$")


def route_violations(path):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    count = 0
    for line in read_lines(path):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
        elif not VIOLATION_DETAIL.match(line) or count == 0:
            raise ReportError(f"{path}: unexpected line {line.strip()!r}")
    return count


ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


def router_violations(path):
    """The detailed router's last count in its log, after any antenna repair."""
    counts = [int(match.group(1)) for match in map(ROUTER_COUNT.search, read_lines(path)) if match]
    if not counts:
        raise ReportError(f"{path}: no violation count from the detailed router")
    return counts[-1]


# SLACK

SLACK_LINE = re.compile(rf"^(\w+)\s+(setup|hold)\s+({NUMBER})$")
LIBRARY_LINE = re.compile(r"^(\w+)\s+library\s+(\S.*)$")


def library_tag(corner):
    """The Liberty file's own corner name, in lower case, for the figures of one library."""
    return LIBRARIES[corner].removeprefix("sky130_fd_sc_hd__").removesuffix(".lib").lower()


def corner_slack(path):
    """Worst setup and hold slack (ns) at each corner, from the flow's final-report hook."""
    lines = [line.strip() for line in read_lines(path) if line.strip()]
    if not lines or lines[0] != "parasitics extracted":
        raise ReportError(f"{path}: slack not taken on extracted parasitics")
    slack = {}
    libraries = {}
    for line in lines[1:]:
        library = LIBRARY_LINE.match(line)
        if library:
            corner, names = library.groups()
            if corner not in CORNERS:
                raise ReportError(f"{path}: unknown corner {corner!r}")
            if corner in libraries:
                raise ReportError(f"{path}: {corner} library given twice")
            if names != LIBRARIES[corner]:
                raise ReportError(f"{path}: {corner} corner timed with {names}, not {LIBRARIES[corner]}")
            libraries[corner] = names
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"{path}: unexpected line {line!r}")
        corner, check, text = match.groups()
        if corner not in CORNERS:
            raise ReportError(f"{path}: unknown corner {corner!r}")
        if (corner, check) in slack:
            raise ReportError(f"{path}: {corner} {check} given twice")
        value = number(text, path)
        if abs(value) > LARGEST_SLACK_NS:
            raise ReportError(f"{path}: {corner} {check} slack {text} ns, no constrained path")
        slack[corner, check] = value
    missing = [f"{corner} library" for corner in CORNERS if corner not in libraries]
    missing += [f"{corner} {check}" for corner in CORNERS for check in CHECKS
                if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{path}: no figure for {', '.join(missing)}")
    return slack


SUMMARY_LINE = re.compile(rf"^worst slack (max|min) ({NUMBER})$")


def summary_slack(path):
    """Worst slack over every corner from the flow's own finish report, by max and min."""
    found = {}
    for line in read_lines(path):
        match = SUMMARY_LINE.match(line.strip())
        if match:
            kind, text = match.groups()
            if kind in found:
                raise ReportError(f"{path}: worst slack {kind} given twice")
            found[kind] = number(text, path)
    if "max" not in found:
        raise ReportError(f"{path}: no worst slack max")
    return found


def worst(slack, check, corners=CORNERS):
    return min(slack[corner, check] for corner in corners)


def check_summary(slack, summary, path):
    """The corners' worst must be the flow's own across-corner worst."""
    for kind, check in (("max", "setup"), ("min", "hold")):
        if kind in summary and abs(worst(slack, check) - summary[kind]) > SUMMARY_ROUNDING_NS:
            raise ReportError(f"{path}: worst {check} slack {summary[kind]} ns where the "
                              f"corners give {worst(slack, check)} ns")


# SOURCES

def source_digest(root):
    root = Path(root)
    files = []
    for pattern in SOURCES:
        found = sorted(root.glob(pattern))
        if not found:
            raise ReportError(f"{root}: no {pattern}")
        files += found
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.relative_to(root).as_posix().encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


def check_sources(work, root):
    path = Path(work) / STAMP
    if not path.is_file():
        raise ReportError(f"{path}: no record of the sources, so no flow run finished there")
    text = path.read_text().strip()
    if not DIGEST.fullmatch(text):
        raise ReportError(f"{path}: {text!r} is not a digest")
    if text != source_digest(root):
        raise ReportError(f"{work}: routed from other sources than those in {root}; "
                          "run flow/run.sh again")


# FIGURES

def figures(work):
    reports = Path(work) / "reports" / RUN
    logs = Path(work) / "logs" / RUN
    slack = corner_slack(reports / "6_corner_slack.rpt")
    check_summary(slack, summary_slack(reports / "6_finish.rpt"), reports / "6_finish.rpt")

    # The router leaves its report empty when the route is clean, so its log must agree
    violations = route_violations(reports / "5_route_drc.rpt")
    logged = router_violations(logs / "5_2_route.log")
    if logged != violations:
        raise ReportError(f"{reports / '5_route_drc.rpt'}: {violations} violations where the "
                          f"router's log counts {logged}")
    result = {"route_violations": violations}
    for row, corners in ROWS.items():
        for check in CHECKS:
            result[f"{check}_slack_{row}_ns"] = worst(slack, check, corners)
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{library_tag(corner)}_ns"] = slack[corner, check]
    return result


def main(argv):
    parser = argparse.ArgumentParser(prog=Path(argv[0]).name)
    parser.add_argument("work", nargs="?", help="the flow's work folder")
    parser.add_argument("--sources", help="project root whose files the routed design must be of")
    parser.add_argument("--digest", help="print the digest of this project root's flow sources")
    args = parser.parse_args(argv[1:])
    if (args.work is None) == (args.digest is None):
        parser.print_usage(sys.stderr)
        return 2
    try:
        if args.digest:
            print(source_digest(args.digest))
            return 0
        if args.sources:
            check_sources(args.work, args.sources)
        found = figures(args.work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
