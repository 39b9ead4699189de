"""Figures of the slicer bench from the raw lines that benches/slicer.sp prints into its run log."""

import math
import sys
from pathlib import Path

SLICERS = ("de", "ee", "do", "eo")
ERROR_SLICERS = ("ee", "eo")
SLICER_KEYS = ("ones0", "ones31", "reads", "code", "idle_mv",
               "trip0", "trip16", "trip31", "trip48", "trip99")
THR_KEYS = ("toggle", "trial", "last_mv")
BENCH_KEYS = ("vin_vref_idle_mv", "line_dc_error_mv", "wt_move_mv", "kick_vin_mv", "kick_vref_mv",
              "kick_vthr_mv", "vthr_offset_mv", "thr_lsb_mv", "vref_thr_move_mv", "power_mw",
              "rx_ref_ma", "rx_fir_ma")
THR_CODES = 64
FIGURES = ("vin_vref_idle_mv", "line_dc_error_mv", "wt_move_mv", "offset_untrimmed_mv", "offset_vref_mv",
           "trim_step_mv", "trim_reach_mv", "kickback_mv", "kick_vin_mv", "kick_vref_mv", "kick_vthr_mv",
           "vthr_offset_mv", "vthr_offset_steps", "thr_lsb_mv", "vref_thr_move_mv", "thr_toggle_even",
           "thr_toggle_odd", "thr_expected_even", "thr_expected_odd", "thr_known_error_codes", "power_mw",
           "rx_ref_ma", "rx_fir_ma", "offset_trimmed_mv")


class SlicerError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SlicerError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SlicerError(f"{where}: {text!r} is not finite")
    return value


def fields(words, keys, where):
    if len(words) != 2 * len(keys) or tuple(words[0::2]) != keys:
        raise SlicerError(f"{where}: fields {words[0::2]} where {list(keys)} were expected")
    return {key: number(text, f"{where} {key}") for key, text in zip(words[0::2], words[1::2])}


def parse(text):
    """Slicer, threshold and bench records, and the deck's own failed checks."""
    slicers, thresholds, bench, failed = {}, {}, None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "raw":
            continue
        kind = words[1] if len(words) > 1 else ""
        if kind == "failed":
            failed.append(" ".join(words[2:]) or "a check in the deck")
        elif kind == "slicer" and len(words) > 2 and words[2] in SLICERS:
            if words[2] in slicers:
                raise SlicerError(f"slicer {words[2]} given twice")
            slicers[words[2]] = fields(words[3:], SLICER_KEYS, f"slicer {words[2]}")
        elif kind == "thr" and len(words) > 2 and words[2] in ERROR_SLICERS:
            if words[2] in thresholds:
                raise SlicerError(f"threshold of {words[2]} given twice")
            thresholds[words[2]] = fields(words[3:], THR_KEYS, f"threshold of {words[2]}")
        elif kind == "bench":
            if bench is not None:
                raise SlicerError("bench record given twice")
            bench = fields(words[2:], BENCH_KEYS, "bench")
        else:
            raise SlicerError(f"unknown raw line: {line.strip()}")
    missing = [f"slicer {name}" for name in SLICERS if name not in slicers]
    missing += [f"threshold of {name}" for name in ERROR_SLICERS if name not in thresholds]
    if bench is None:
        missing.append("bench record")
    if missing:
        raise SlicerError("no " + ", ".join(missing))
    return slicers, thresholds, bench, failed


def end_codes(name, record):
    """Rule T3 on the reads at codes 0 and 31: notes and failures."""
    reads = int(record["reads"])
    ones = {code: int(record[f"ones{code}"]) for code in (0, 31)}
    if reads < 1 or any(not 0 <= count <= reads for count in ones.values()):
        raise SlicerError(f"slicer {name}: {ones} ones in {reads} reads")
    toggles = {code: 0 < count < reads for code, count in ones.items()}
    majority = {code: 2 * count > reads for code, count in ones.items()}
    notes, failures = [], []
    if toggles[0] and toggles[31]:
        failures.append(f"slicer {name}: toggles at codes 0 and 31 with a quiet input")
    elif toggles[0] or toggles[31]:
        code = 0 if toggles[0] else 31
        notes.append(f"slicer {name}: toggles at code {code} with a quiet input, majority read")
    if majority[0] == majority[31]:
        failures.append(f"slicer {name}: equal outputs at codes 0 and 31, offset beyond the trim range")
    return notes, failures


def figures(text):
    """Printed figures in the deck's order, the notes, and the failures that withhold the trimmed offset."""
    slicers, thresholds, bench, failed = parse(text)
    notes, failures = [], [f"slicer: {reason}" for reason in failed]
    for name in SLICERS:
        more_notes, more_failures = end_codes(name, slicers[name])
        notes += more_notes
        failures += more_failures

    trimmed = untrimmed = vref = step = kick = 0.0
    reach = math.inf
    for name in SLICERS:
        record = slicers[name]
        trimmed = max(trimmed, abs(record["trip99"] - record["idle_mv"]))
        vref = max(vref, abs(record["trip99"]))
        untrimmed = max(untrimmed, abs(record["trip16"] - record["idle_mv"]))
        step = max(step, (record["trip31"] - record["trip0"]) / 31)
        reach = min(reach, record["trip16"] - record["trip0"], record["trip31"] - record["trip16"])
        shift = record["trip16"] - record["trip48"]
        if abs(shift) > abs(kick):
            kick = shift
    if step <= 0:
        raise SlicerError("no slicer's trip rises from code 0 to code 31")

    lsb = bench["thr_lsb_mv"]
    if lsb <= 0:
        raise SlicerError(f"threshold step of {lsb} mV")
    toggle, expected = {}, {}
    for name in ERROR_SLICERS:
        record = thresholds[name]
        toggle[name] = int(record["toggle"])
        expected[name] = math.floor(record["trial"]
                                    + (record["last_mv"] - slicers[name]["trip99"]) / lsb) + 1
        if toggle[name] >= THR_CODES:
            failures.append(f"slicer {name}: error output never changes over the thr range")

    found = {
        "vin_vref_idle_mv": bench["vin_vref_idle_mv"],
        "line_dc_error_mv": bench["line_dc_error_mv"],
        "wt_move_mv": bench["wt_move_mv"],
        "offset_untrimmed_mv": untrimmed,
        "offset_vref_mv": vref,
        "trim_step_mv": step,
        "trim_reach_mv": reach,
        "kickback_mv": kick,
        "kick_vin_mv": bench["kick_vin_mv"],
        "kick_vref_mv": bench["kick_vref_mv"],
        "kick_vthr_mv": bench["kick_vthr_mv"],
        "vthr_offset_mv": bench["vthr_offset_mv"],
        "vthr_offset_steps": abs(bench["vthr_offset_mv"]) / step,
        "thr_lsb_mv": lsb,
        "vref_thr_move_mv": bench["vref_thr_move_mv"],
        "thr_toggle_even": toggle["ee"],
        "thr_toggle_odd": toggle["eo"],
        "thr_expected_even": expected["ee"],
        "thr_expected_odd": expected["eo"],
        "thr_known_error_codes": max(abs(toggle[name] - expected[name]) for name in ERROR_SLICERS),
        "power_mw": bench["power_mw"],
        "rx_ref_ma": bench["rx_ref_ma"],
        "rx_fir_ma": bench["rx_fir_ma"],
    }
    if not failures:
        found["offset_trimmed_mv"] = trimmed
    return found, notes, failures


def main(argv):
    if len(argv) != 2:
        print("usage: slicer_post.py RUN_FOLDER", file=sys.stderr)
        return 2
    log = Path(argv[1]) / "run.log"
    try:
        found, notes, failures = figures(log.read_text(errors="replace"))
    except (OSError, SlicerError) as error:
        print(f"slicer: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    for line in failures:
        print(line, file=sys.stderr)
    if failures:
        print("slicer: a check failed, so no trimmed offset is given", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
