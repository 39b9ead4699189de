import argparse
import csv
import datetime
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CONFIGS = ("lane", "rx_fir")
PLOT_LIMIT_BYTES = 150_000

# Benches with no cell netlist, by what they simulate instead
BENCH_SOURCES = {"channel": "channel model", "logic": "logic", "model": "model",
                 "flow": "logic, routed, Liberty timing"}

# Lane figures that compare the model's eye with the transistor lane's
AGAINST_LANE = {"eye_height_err_pct", "eye_width_err_pct"}

DESIGN = (
    "backtap-link is die-to-die transmit and receive IP on SKY130. One single-ended lane "
    "carries 2 Gb/s, half rate, beside a forwarded 1 GHz clock over a 40 mm organic-package "
    "route, at 1.8 V ±5% from -40 °C to 125 °C. The receiver equalises with a two-tap "
    "transversal FIR whose second tap sits at the end of a five-stage active delay line, and "
    "the training logic sets the equaliser, the slicer trims, the error threshold and the "
    "interpolator's phase from reset.")

# Plots drawn elsewhere, with what they show and the command that draws them
OTHER_PLOTS = [
    ("channel_loss.png", "the channel's loss and crosstalk", "`python3 channel/plot.py`"),
    ("bathtub_tt.png", "the model's bathtub at tt",
     "`python3 model/plot_bathtub.py` from `tests/cases/model_tt.json`"),
    ("training_trace.png", "the training trace at tt (code, thr and sweep margin against "
     "word clocks)", "`logic/plot_trace.py` from `logic/train.py --trace`"),
    ("rx_fir_layout.png", "rx_fir's layout", "`$PYTHON_EXE layout/plot.py` from the GDS "
     "that `make layout-gds` writes"),
]


class DatasheetError(RuntimeError):
    pass


# READING

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_limits(path):
    """Corner names and [[spec]] rows of a locked limits file."""
    try:
        limits = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    specs = limits.get("spec", [])
    if not corners or not specs:
        raise DatasheetError(f"{path} holds no corners or no rows")
    for spec in specs:
        if "name" not in spec or "figure" not in spec or not ("min" in spec or "max" in spec):
            raise DatasheetError(f"{path}: a row lacks its name, figure or limit")
    return corners, specs


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_values(path):
    """Rows of spec/values.csv as {row: [(where, value, unit, netlist)]}."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: unexpected header {header}")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5 or not all(fields[:3]) or not fields[4]:
            raise DatasheetError(f"{path} line {number}: garbled {','.join(fields)!r}")
        row, where, value, unit, netlist = fields
        split_where(where)
        entry = (where, parse_number(value, f"{path} line {number}"), unit, netlist)
        values.setdefault(row, []).append(entry)
    return values


def split_where(where):
    """'tt' or 'tt sample 3' as (corner, sample), the sample None for a corner."""
    match = re.fullmatch(r"(\w+)(?: sample (\d+))?", where)
    if not match:
        raise DatasheetError(f"unreadable corner {where!r}")
    return match[1], int(match[2]) if match[2] else None


def read_pending(path):
    """signoff/pending as {name: text}."""
    pending = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\S+)\s+(\S.*)", line.strip())
        if not match:
            raise DatasheetError(f"{path} line {number}: no text after {line.strip()!r}")
        if match[1] in pending:
            raise DatasheetError(f"{path} line {number}: {match[1]} is listed twice")
        pending[match[1]] = match[2]
    return pending


def printed_figures(text):
    """Every 'name = number' line a bench printed; a name printed twice is an error."""
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, flags=re.MULTILINE):
        if name in figures:
            raise DatasheetError(f"{name} is printed twice")
        figures[name] = parse_number(value, name)
    return figures


def run_cells(text):
    """Cells of a run folder's cells.spice and those of them that were extracted."""
    if not re.match(r"\* The cells of bench \w+", text):
        raise DatasheetError("cells.spice does not start with its bench's title")
    extracted = re.findall(r"^\* (\w+), extracted by the project$", text, flags=re.MULTILINE)
    cells = re.findall(r"^\* (\w+)$", text, flags=re.MULTILINE)
    if not set(extracted) <= set(cells):
        raise DatasheetError("cells.spice lists an extracted cell that it does not hold")
    return cells, extracted


def read_codes(text):
    """The lane bench's 'codes:' line as {dly, wt, thr, code, trim, seg}."""
    found = re.findall(r"^codes: (.*)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"the log holds {len(found)} codes lines, not one")
    fields = dict(re.findall(r"(\w+)=(\S+)", found[0]))
    if set(fields) != {"dly", "wt", "thr", "code", "trim", "seg"}:
        raise DatasheetError(f"unreadable codes line {found[0]!r}")
    try:
        codes = {name: int(fields[name]) for name in ("dly", "wt", "thr", "code")}
        codes["trim"] = [int(trim) for trim in fields["trim"].split(",")]
        codes["seg"] = int(fields["seg"], 16)
    except ValueError:
        raise DatasheetError(f"unreadable codes line {found[0]!r}") from None
    if len(codes["trim"]) != 4:
        raise DatasheetError(f"codes line {found[0]!r} does not hold four trims")
    return codes


def read_shares(text):
    """The lane bench's 'share BLOCK N pJ/bit' lines, in printed order."""
    shares = {}
    for line in re.findall(r"^share .*$", text, flags=re.MULTILINE):
        match = re.fullmatch(r"share (\w+) (\S+) pJ/bit", line)
        if not match or match[1] in shares:
            raise DatasheetError(f"unreadable energy line {line!r}")
        shares[match[1]] = parse_number(match[2], line) + 0.0
    if not shares:
        raise DatasheetError("the log holds no energy share")
    return shares


# JUDGING

def margin(value, spec):
    """Distance inside the row's nearer limit, negative when the value misses."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    return min(sides)


def worst_by_corner(entries, spec):
    """{corner: (value, sample)} with the value of least margin at each corner."""
    worst = {}
    for where, value, _, _ in entries:
        corner, sample = split_where(where)
        if corner not in worst or margin(value, spec) < margin(worst[corner][0], spec):
            worst[corner] = (value, sample)
    return worst


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])} {unit}".strip()
    if "min" in spec:
        return f"at least {number(spec['min'])} {unit}".strip()
    return f"at most {number(spec['max'])} {unit}".strip()


def number(value):
    return f"{value:.6g}"


def run_statuses(report):
    """The run's own judgement of every row: {row: (passed, pending text or None)}."""
    spec = report.get("checks", {}).get("spec")
    if not spec:
        raise DatasheetError("report.json holds no spec check")
    statuses = {}
    for item in spec.get("items", []):
        if item.get("status") not in ("pass", "fail"):
            raise DatasheetError(f"report.json: row {item.get('name')} has status "
                                 f"{item.get('status')!r}")
        statuses[item["name"]] = (item["status"] == "pass", item.get("pending"))
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed)\b", note)
        if match:
            statuses[match[1]] = (match[2] == "met", None)
    return statuses


def row_status(spec, worst, corners, run_status, pending):
    """Status words of a row, after checking its figures and the run's verdict agree."""
    name = spec["name"]
    if run_status is None:
        raise DatasheetError(f"the run did not judge row {name}")
    passed, pending_text = run_status
    if not worst:
        if passed or pending is None:
            raise DatasheetError(f"row {name} has no figure")
        return "not measured, pending"
    missing = [corner for corner in corners if corner not in worst]
    if missing:
        raise DatasheetError(f"row {name} has no figure at {', '.join(missing)}")
    met = all(margin(value, spec) >= 0 for value, _ in worst.values())
    if met != passed:
        raise DatasheetError(f"row {name}: its figures are {'met' if met else 'missed'} "
                             f"but the run judged it {'met' if passed else 'missed'}")
    words = "met" if met else "missed"
    if spec.get("stretch"):
        words += " (stretch)"
    elif not met and pending is not None:
        words += ", pending"
    return words


# ONE CONFIGURATION

class Run:
    """One configuration's sign-off run folder."""

    def __init__(self, build, name):
        self.name = name
        self.folder = Path(build) / name
        self.report_path = self.folder / "report.json"
        self.report = read_json(self.report_path)
        if self.report.get("name") != name:
            raise DatasheetError(f"{self.report_path} is the report of {self.report.get('name')}")
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.statuses = run_statuses(self.report)

    def run_folder(self, bench, where):
        corner, sample = split_where(where)
        label = corner if sample is None else f"{corner}_sample_{sample}"
        return self.folder / "spec" / bench / label

    def source(self, bench, figure, entries):
        """What the row's figures were simulated on, from each run folder's cell list."""
        sources = set()
        for where, _, _, netlist in entries:
            cells, extracted = run_cells(read_text(self.run_folder(bench, where) / "cells.spice"))
            if netlist == "configured" or bench in BENCH_SOURCES:
                if bench not in BENCH_SOURCES:
                    raise DatasheetError(f"bench {bench} simulates no cell and has no source")
                sources.add(BENCH_SOURCES[bench])
            elif netlist in ("schematic", "layout"):
                if netlist == "layout" and not extracted:
                    raise DatasheetError(f"bench {bench} at {where} holds no extracted cell")
                if not cells:
                    raise DatasheetError(f"bench {bench} at {where} lists no cell")
                sources.add(", ".join(f"extracted {cell}" for cell in extracted)
                            if extracted else "schematic")
            else:
                raise DatasheetError(f"unknown netlist {netlist!r} of bench {bench} at {where}")
        text = " and ".join(sorted(sources))
        if figure in AGAINST_LANE:
            text = f"model against {text}"
        return text

    def printed(self, bench, corner, figure):
        """A figure the bench printed at a corner its row does not judge, or None."""
        log = self.folder / "spec" / bench / corner / "command.log"
        if not log.parent.is_dir():
            return None
        figures = printed_figures(read_text(log))
        if figure not in figures:
            raise DatasheetError(f"{log} does not print {figure}")
        return figures[figure]


def spec_rows(run, corners, specs, pending):
    rows = []
    for spec in specs:
        bench, figure = spec["figure"].split(".", 1)
        entries = run.values.get(spec["name"], [])
        judged = spec.get("corners", corners)
        worst = worst_by_corner(entries, spec)
        extra = set(worst) - set(judged)
        if extra:
            raise DatasheetError(f"row {spec['name']} has figures at {', '.join(sorted(extra))}, "
                                 "which it does not judge")
        status = row_status(spec, worst, judged, run.statuses.get(spec["name"]),
                            pending.get(f"{run.name}:spec:{spec['name']}"))
        cells = []
        for corner in corners:
            if corner in worst:
                value, sample = worst[corner]
                cells.append(number(value) if sample is None
                             else f"{number(value)} (sample {sample})")
            elif not worst:
                cells.append("not measured" if corner in judged else "n/a")
            else:
                printed = run.printed(bench, corner, figure)
                cells.append("n/a" if printed is None else f"({number(printed)})")
        rows.append({"name": spec["name"], "about": spec.get("about", ""),
                     "limit": limit_text(spec), "cells": cells,
                     "source": run.source(bench, figure, entries) if entries else "no bench",
                     "status": status})
    return rows


# LANE LOGS

def lane_logs(run, corners):
    logs = {}
    for corner in corners:
        text = read_text(run.folder / "spec" / "lane" / corner / "command.log")
        figures = printed_figures(text)
        shares = read_shares(text)
        total = figures.get("energy_pj_per_bit")
        if total is None:
            raise DatasheetError(f"the lane bench at {corner} prints no energy_pj_per_bit")
        # each share is printed to 0.001 pJ/bit
        if abs(sum(shares.values()) - total) > 0.0006 * len(shares):
            raise DatasheetError(f"the energy shares at {corner} add to "
                                 f"{sum(shares.values()):.3f}, not {total:.3f} pJ/bit")
        logs[corner] = {"text": text, "figures": figures, "codes": read_codes(text),
                        "shares": shares}
    blocks = list(logs[corners[0]]["shares"])
    for corner in corners:
        if list(logs[corner]["shares"]) != blocks:
            raise DatasheetError(f"the lane bench at {corner} lists other blocks' energy")
    return logs


def eye_timing(text):
    """Eye centre and best height after launch, and the lane's sampling from the best (s)."""
    eye = re.search(r"^eye: centre (-?\d+) ps and best height at (-?\d+) ps after launch",
                    text, flags=re.MULTILINE)
    phase = re.search(r"^sampling phase from the best: model [+-]?\d+ ps, lane ([+-]?\d+) ps",
                      text, flags=re.MULTILINE)
    if not eye or not phase:
        raise DatasheetError("the lane bench's log lacks its eye centre or sampling phase")
    return int(eye[1]) * 1e-12, int(eye[2]) * 1e-12, int(phase[1]) * 1e-12


# PLOTS

def margin_scan(folder, log):
    """Eye height against sampling phase from a lane window's waves, checked against the log."""
    import numpy as np

    from lane import lane as lane_bench
    from sim import measure

    window = read_json(folder / "eye.json")
    figures = log["figures"]
    for name in ("bits", "bit_offset", "eye_height_mv"):
        if name not in figures:
            raise DatasheetError(f"the lane bench's log lacks {name}")
    if figures["bits"] != window["bits"]:
        raise DatasheetError(f"{folder}: the scan reads one window of {window['bits']} bits, "
                             f"the bench compared {figures['bits']:.0f}")
    try:
        table = measure.read_wrdata(folder / "waves.txt", ["v(vin)", "v(vref)"])
    except measure.MeasureError as error:
        raise DatasheetError(f"{folder / 'waves.txt'}: {error}") from None

    ui, step = window["ui"], lane_bench.EYE_STEP
    offset = int(figures["bit_offset"])
    sent = lane_bench.window_stream(0, lane_bench.WINDOW_WORDS)
    bits = sent[offset:offset + window["bits"]]
    if len(bits) != window["bits"]:
        raise DatasheetError(f"{folder}: the stream holds too few bits for offset {offset}")
    centre = window["start"] + ui / 2 - lane_bench.reference_time() - offset * ui
    printed_centre, printed_best, from_best = eye_timing(log["text"])
    if abs(centre - printed_centre) > 1e-12:
        raise DatasheetError(f"{folder}: eye.json puts the centre at {centre * 1e12:.1f} ps, "
                             f"the log at {printed_centre * 1e12:.0f} ps")

    phases = np.arange(-ui, ui + step / 2, step)
    margins = measure.margin_table(table["time"], table["v(vin)"], table["v(vref)"], bits,
                                   window["start"] + ui / 2, ui, phases)
    ones = np.asarray(bits) == 1
    heights = 2 * np.minimum(margins[:, ones].min(axis=1), margins[:, ~ones].min(axis=1))
    if abs(heights.max() * 1e3 - figures["eye_height_mv"]) > 0.006:
        raise DatasheetError(f"{folder}: the scan's tallest eye is {heights.max() * 1e3:.3f} mV, "
                             f"the bench printed {figures['eye_height_mv']:.2f} mV")
    return {"phases": phases, "heights": heights, "bits": window["bits"],
            "sampling": printed_best - printed_centre + from_best}


def draw_eye(folder, png, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from lane import plot_eye

    if plot_eye.main([str(folder), str(png)]) != 0:
        raise DatasheetError(f"lane/plot_eye.py failed on {folder}")
    # The lane bench's label names no netlist, so the title is redrawn with the netlists that
    # the run folder lists.
    figure = plt.gcf()
    axes = figure.axes[0]
    old = read_json(folder / "eye.json")["label"]
    axes.set_title(axes.get_title().replace(old, label), fontsize=10)
    figure.savefig(png)
    plt.close(figure)


def draw_margins(scans, png, run_label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    top = 0.0
    for corner, scan in scans.items():
        phases, heights = scan["phases"] * 1e12, scan["heights"] * 1e3
        line, = axes.plot(phases, heights, linewidth=1.2, label=corner)
        sampling = scan["sampling"] * 1e12
        axes.plot([sampling], [np.interp(sampling, phases, heights)], "o",
                  color=line.get_color(), markersize=5)
        top = max(top, heights.max())
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_ylim(-0.5 * top, 1.15 * top)
    axes.set_xlabel("sampling phase from the eye centre (ps)")
    axes.set_ylabel("eye height at vin about vref (mV)")
    axes.set_title(f"{run_label}: all compared bits, dots at the lane's mean sampling phase",
                   fontsize=9)
    axes.legend()
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def check_size(png):
    size = png.stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{png.name} is {size} bytes, over {PLOT_LIMIT_BYTES}")


# WRITING

def other_checks(run):
    """The run's checks other than its rows, as (check, status, result), n/a ones left out."""
    checks = []
    for name, check in run.report["checks"].items():
        if name == "spec" or check.get("status") == "n/a":
            continue
        if "status" not in check or not check.get("items"):
            raise DatasheetError(f"{run.report_path}: check {name} has no status or items")
        # a fault's text goes on to the whole netlist comparison; its first clause is kept
        results = [f"{item['name']} {item['text'].split(': ')[0]}" if name == "faults"
                   else item["text"] for item in check["items"]]
        checks.append((name, check["status"], "; ".join(results)))
    return checks


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def report_date(path):
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def git_commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git rev-parse failed: {error}") from None
    return result.stdout.strip()


def plot_commit(path):
    result = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"{path} is not committed, so no commit drew it")
    return result.stdout.strip()


def write(args):
    build, out = Path(args.build).resolve(), Path(args.out)
    pending = read_pending(ROOT / "signoff" / "pending")
    runs, rows = {}, {}
    for name in CONFIGS:
        corners, specs = read_limits(ROOT / "signoff" / f"{name}.limits.toml")
        runs[name] = Run(build, name)
        rows[name] = spec_rows(runs[name], corners, specs, pending)
    lane, fir = runs["lane"], runs["rx_fir"]
    corners, _ = read_limits(ROOT / "signoff" / "lane.limits.toml")
    logs = lane_logs(lane, corners)
    fir_figures = fir.report.get("figures", {})
    for name in ("rx_fir.area_um2", "rx_fir.wiring_fF"):
        if not isinstance(fir_figures.get(name), (int, float)):
            raise DatasheetError(f"{fir.report_path} holds no {name}")
    for name, _, _ in OTHER_PLOTS:
        if not (ROOT / "doc" / name).is_file():
            raise DatasheetError(f"doc/{name} is missing")
    commit = git_commit()
    shown = build.relative_to(ROOT) if build.is_relative_to(ROOT) else build
    run_label = args.run or f"the sign-off runs in {shown}"

    # PLOTS
    scratch = ROOT / "build" / "datasheet"
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir(parents=True)
    scans, eye_sources = {}, {}
    for corner in corners:
        folder = lane.folder / "spec" / "lane" / corner / "lane0"
        _, extracted = run_cells(read_text(folder.parent / "cells.spice"))
        eye_sources[corner] = (", ".join(f"extracted {cell}" for cell in extracted)
                               if extracted else "schematic")
        draw_eye(folder, scratch / f"datasheet_eye_{corner}.png",
                 f"vin at {corner}, {eye_sources[corner]}")
        scans[corner] = margin_scan(folder, logs[corner])
    draw_margins(scans, scratch / "datasheet_eye_margin.png", "vin")
    pngs = sorted(scratch.glob("*.png"))
    for png in pngs:
        check_size(png)

    # DOCUMENT
    versions = {run.report.get("version") for run in runs.values()}
    if None in versions:
        raise DatasheetError("a report.json does not give its signoff version")
    versions = (f"both with signoff {versions.pop()}" if len(versions) == 1 else
                f"with signoff {lane.report['version']} and {fir.report['version']}")
    text = ["# backtap-link datasheet", "", DESIGN, ""]
    text += [
        f"The figures, tables and eye plots below come from {run_label}. The lane's sign-off "
        f"(`signoff run signoff/lane.toml`) ended `SIGNOFF {lane.report['verdict']}` and wrote "
        f"its report at {report_date(lane.report_path)}, and rx_fir's "
        f"(`signoff run signoff/rx_fir.toml`) ended `SIGNOFF {fir.report['verdict']}` at "
        f"{report_date(fir.report_path)}, {versions}. "
        f"The datasheet was written by `make datasheet` on commit {commit}.", ""]

    text += ["## Specification rows", ""]
    text += [
        "Each row is the specification's, locked in the sign-off configuration. A corner "
        "the row does not judge shows in parentheses what the bench printed there, and n/a "
        "where the bench did not run. A row with mismatch samples gives the worst sample of "
        "each corner. The source names the netlists that the row's bench simulated, read "
        "from the cell list of each run folder. Cells not named as extracted are "
        "schematic netlists.", ""]
    for name, title in (("lane", "Lane"), ("rx_fir", "Drawn rx_fir alone")):
        text += [f"### {title}", ""]
        text.append(table(["row", "figure", "limit", *corners, "source", "status"],
                          [[f"`{row['name']}`", row["about"], row["limit"], *row["cells"],
                            row["source"], row["status"]] for row in rows[name]]))
        text.append("")
    text += [
        f"The drawn rx_fir covers {fir_figures['rx_fir.area_um2']:,.0f} um² and carries "
        f"{fir_figures['rx_fir.wiring_fF']:.1f} fF of extracted wiring capacitance "
        "(capacitance only). The runs' other checks:", ""]
    text += [table(["run", "check", "status", "result"],
                   [[name, *check] for name in CONFIGS for check in other_checks(runs[name])]),
             ""]

    text += ["## Trained codes", ""]
    text += ["The codes that the training logic chose on the model at each corner and that "
             "the lane bench applied to the transistor lane, with the driver's segment "
             "mask beside them:", ""]
    text.append(table(["corner", "dly", "wt", "thr", "code", "slicer trims", "seg"],
                      [[corner, codes["dly"], codes["wt"], codes["thr"], codes["code"],
                        "/".join(str(trim) for trim in codes["trim"]), f"0x{codes['seg']:x}"]
                       for corner, codes in ((c, logs[c]["codes"]) for c in corners)]))
    text.append("")
    segments = ", ".join(f"{bin(logs[corner]['codes']['seg']).count('1')} at {corner}"
                         for corner in corners)
    text += [
        "The segment mask (seg) is a transmit register that the host sets, and nothing in "
        "the IP chooses it because no impedance calibration is built. The lane bench takes "
        "it from a table by corner, chosen with the driver's output-resistance deck "
        f"(`tx_sst_rout`) at that corner, which gives segment counts of {segments}.", ""]

    text += ["## Energy by block", ""]
    text += ["Supply energy per bit of each block in the whole-lane window (pJ/bit):", ""]
    blocks = list(logs[corners[0]]["shares"])
    energy = [[block, *(f"{logs[corner]['shares'][block]:.3f}" for corner in corners)]
              for block in blocks]
    energy.append(["total", *(f"{logs[corner]['figures']['energy_pj_per_bit']:.3f}"
                              for corner in corners)])
    text += [table(["block", *corners], energy), ""]

    text += ["## Eye at vin", ""]
    drawn = " and ".join(sorted({str(scan["bits"]) for scan in scans.values()}))
    text += [
        "The eyes below were drawn by `make datasheet` (`tools/datasheet.py` with the code "
        f"of `lane/plot_eye.py`) from the `lane0` folder of each corner's lane bench in "
        f"{run_label}. Each shows the {drawn} bits of the corner's whole-lane window. The "
        "margin scan, drawn by the same command from the same waveforms and bits, gives at "
        "each sampling phase twice the smaller of the ones' and zeros' margins against vref. "
        "Its peak is the eye height of the table, which the command checks, and the dot on "
        "each curve marks the lane's mean sampling phase with the trained code.", ""]
    for corner in corners:
        text.append(f"![eye at vin, {corner}, {eye_sources[corner]}]"
                    f"(datasheet_eye_{corner}.png)")
        text.append("")
    text += ["![eye height against sampling phase](datasheet_eye_margin.png)", ""]

    text += ["## Other plots", ""]
    text += ["These plots are not redrawn by `make datasheet`. Each was drawn by the command "
             "named, and the commit given is the last one that changed it.", ""]
    for name, what, command in OTHER_PLOTS:
        text += [f"- `{name}`, {what}, drawn by {command} (commit "
                 f"{plot_commit(Path('doc') / name)}).", "", f"  ![{what}]({name})", ""]

    text += ["## Open items", ""]
    text += ["Listed in `signoff/pending` when the datasheet was written:", ""]
    text += [f"- `{name}`: {words}" for name, words in pending.items()]
    text.append("")

    out.mkdir(parents=True, exist_ok=True)
    for png in pngs:
        shutil.copyfile(png, out / png.name)
    (out / "datasheet.md").write_text("\n".join(text))
    print(f"{out / 'datasheet.md'}: {len(rows['lane'])} lane rows, {len(rows['rx_fir'])} "
          f"rx_fir rows, {len(pngs)} plots")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write doc/datasheet.md from the last sign-off runs.")
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"),
                        help="the folder holding the lane's and rx_fir's run folders")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--run", help="the run named as the figures' source, "
                        "for example a CI run and its commit")
    args = parser.parse_args(argv)
    try:
        return write(args)
    except DatasheetError as error:
        print(f"datasheet: {error}; nothing written", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
