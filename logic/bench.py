import argparse
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import harness  # noqa: E402

ROOT = harness.ROOT
WORK = ROOT / "build" / "logic"
WORKERS = 4
SLICERS = ("de", "ee", "do", "eo")

# Shortest calibration that still sees its own trims: the slicer bytes reach the
# sequencer up to five word clocks after a trim changes (two in the harness's batch).
FAST_CALIBRATION = {"CAL_SETTLE": 6, "CAL_READ": 1}
# Word-offset cases release both sides together and shorten the sweep's dwell a
# point, the calibration time-out and the schedule's skew padding, and so every
# transmit phase with them, to keep sixteen trainings within the bench's time.
SHORT_SCHEDULE = {"SWEEP_SETTLE": 16, "THR_SETTLE": 1, "SEARCH_WORDS": 4,
                  "CAL_TIMEOUT": 2048, "SKEW": 1024}
# Cases that train past calibration at product calibration values, with the short
# sweep of the word-offset cases and its skew padding.
SHORT_SWEEP = {"SWEEP_SETTLE": 16, "THR_SETTLE": 1, "SEARCH_WORDS": 4, "SKEW": 1024}
# Trip points 2 mV (one sigma of the model's noise) from idle at an end code: ee and do
# just inside the trim's reach, de and eo just beyond it.
EDGE_INSIDE = {"ee": -0.0507, "do": 0.0507}
EDGE_BEYOND = {"de": 0.0547, "eo": -0.0547}
# The model's tt parameters (make model-case): the slicer trim reaches 94 mV from code
# 16, beyond the data's swing, so with data on the line both end codes read constant.
# The product schedule's sweep ends about 3,600 word clocks before the transmitter's
# second idle phase, and the second calibration must wait for it: on data its search
# settles anywhere in the eye (trims 24 and 25, then no data at the detection level).
MODEL_TT = ROOT / "tests" / "cases" / "model_tt.json"
# A sweep whose every search sees a whole PRBS7 period and the trims' latency.
PLATEAU_SWEEP = {"SWEEP_SETTLE": 16, "THR_SETTLE": 4, "SEARCH_WORDS": 8, "SKEW": 1024}
# Noise-free pulses with a plateau of 8 dly rows by 7 wt columns. Calibration trims
# every slicer to code 15, 1.7 mV below idle, and at the locked phase a lone one
# then sits 50.1 mV above the error slicers' trip on the plateau (thr codes 12 and
# 13 lie at 48 and 52 mV) and 38.0 mV outside it (codes 9 and 10). Two codes of
# phase either way lower both by 0.9 mV at most.
PLATEAU = {"dly": (3, 10), "wt": (4, 10), "swing": 0.1429, "outside": 0.75}
FIRST_LATENCY = 29
# The final code's unit interval moves the stream by a bit either way, so the
# boundary follows the latency to within one. A boundary left untrained after the
# sixteen cases is aimed at again from the latencies seen, up to this many more cases.
EXTRA_OFFSET_CASES = 8


def cases():
    listed = []
    for name, late in (("tx_before_rx", -4096), ("tx_with_rx", 0), ("tx_after_rx", 4096)):
        listed.append({"name": name, "tx_late": late, "module": dict(FAST_CALIBRATION),
                       "expect": "pass"})
    listed.append({"name": "idle_line_noise", "tx_held": True, "noise_rms": 6e-3,
                   "expect": "fail:no_data", "max_word_clocks": 40_000, "loops_quiet": True})
    listed.append({"name": "offset_beyond_trim", "offsets": {"ee": 0.08},
                   "expect": "fail:offset", "max_word_clocks": 40_000})
    listed.append({"name": "offset_edge_inside", "offsets": EDGE_INSIDE,
                   "module": dict(SHORT_SWEEP), "expect": "pass",
                   "trims": {"ee": (29, 31), "do": (0, 2)}})
    listed.append({"name": "offset_edge_beyond", "offsets": EDGE_BEYOND,
                   "expect": "fail:offset", "max_word_clocks": 40_000})
    listed.append({"name": "second_cal_model_tt", "params": str(MODEL_TT), "expect": "pass",
                   "trims": {name: (14, 18) for name in SLICERS}})
    listed.append({"name": "sweep_plateau", "plateau": PLATEAU, "noise_rms": 0.0,
                   "jitter_rms": 0.0, "module": dict(PLATEAU_SWEEP), "expect": "pass"})
    listed.append({"name": "zero_seed", "module": {"SEED": 0}, "expect": "fail:no_data",
                   "max_word_clocks": 60_000, "dead_checker": True})
    listed.append({"name": "stuck_low", "stuck_low": True, "expect": "fail",
                   "max_word_clocks": 40_000, "dead_checker": True})
    listed.extend(offset_case(index) for index in range(16))
    return listed


def offset_case(index, latency=None):
    return {"name": f"word_offset_{index:02d}",
            "latency": FIRST_LATENCY + index if latency is None else latency,
            "module": dict(SHORT_SCHEDULE), "expect": "pass", "unslip_after_sweep": True}


def aimed_cases(trained, missing, first_index, count):
    """Cases whose latency should set each missing boundary, from the pairs seen so far."""
    if not trained:
        return []
    shifts = sorted((boundary - latency) % 16 for latency, boundary in trained)
    shift = shifts[len(shifts) // 2]
    used = {latency for latency, _ in trained}
    aimed = []
    for step in (0, 1, -1):
        for boundary in missing:
            latency = FIRST_LATENCY + 16 + (boundary - shift - FIRST_LATENCY + step) % 16
            if latency not in used and len(aimed) < count:
                used.add(latency)
                aimed.append(offset_case(first_index + len(aimed), latency))
    return aimed


# CHECKS

def plateau_middle(points):
    """Middle of the sweep points at the best margin, as (dly, wt).

    The row is the dly row that holds the middle point in sweep order (wt fastest),
    and the point is the middle of that row's own points; each middle is the lower
    one of an even count.
    """
    ordered = sorted(points)
    if not ordered:
        raise ValueError("no sweep point on the plateau")
    row = ordered[(len(ordered) - 1) // 2] // 16
    in_row = [point for point in ordered if point // 16 == row]
    return divmod(in_row[(len(in_row) - 1) // 2], 16)


def plateau_misses(case, result):
    margins = result["sweep_margins"]
    if margins is None or len(margins) != 256 or None in margins:
        return ["sweep margins not recorded at every point"]
    best = max(margins)
    points = [point for point, margin in enumerate(margins) if margin == best]
    (dly_low, dly_high), (wt_low, wt_high) = case["plateau"]["dly"], case["plateau"]["wt"]
    designed = [16 * dly + wt for dly in range(dly_low, dly_high + 1)
                for wt in range(wt_low, wt_high + 1)]
    misses = []
    if points != designed:
        misses.append(f"{len(points)} points at the best margin {best}, against the "
                      f"{len(designed)} of the plateau")
    middle = plateau_middle(points)
    chosen = (result["codes"]["dly"], result["codes"]["wt"])
    if chosen != middle:
        misses.append(f"chose dly {chosen[0]} wt {chosen[1]}, middle of the plateau "
                      f"dly {middle[0]} wt {middle[1]}")
    return misses


def thr_target(result):
    levels = result["thr_levels"]
    level = result["h0_volts"] - result["trip_ee"]
    return min(range(len(levels)), key=lambda code: abs(levels[code] - level))


def judge(case, result):
    """Every failed check of one case, as short reasons."""
    misses = []
    if result.get("error"):
        return [result["error"]]
    expect = case["expect"]
    if not result["done"]:
        misses.append(f"training did not end (state {result['state']})")
    elif expect == "pass":
        if not result["pass"]:
            misses.append(f"ended with fail status, cause {result['cause']}")
    elif not result["fail"]:
        misses.append("ended with pass status where fail was expected")
    elif ":" in expect and result["cause"] != expect.split(":")[1]:
        misses.append(f"fail cause {result['cause']}, expected {expect.split(':')[1]}")

    if result["calibration_reads"] == 0:
        misses.append("no calibration read seen")
    if result["calibration_thr_misses"]:
        misses.append(f"thr not 0 at {result['calibration_thr_misses']} calibration read periods")
    if result["code_jumps"]:
        misses.append(f"code moved more than one step {result['code_jumps']} times")

    if expect == "pass" and result["pass"]:
        if result["train_word_clocks"] > harness.BUDGET:
            misses.append(f"{result['train_word_clocks']} word clocks over {harness.BUDGET}")
        target = thr_target(result)
        if abs(result["codes"]["thr"] - target) > 2:
            misses.append(f"thr {result['codes']['thr']} against {target} from the model's h0")
        if not result["checker_valid"] or result["checker_errors"]:
            misses.append(f"checker valid {result['checker_valid']} with "
                          f"{result['checker_errors']} errors after pass")
        tx_words, rx_words = result["tx_words"], result["rx_words"][8:]
        found = any(tx_words[start:start + len(rx_words)] == rx_words
                    for start in range(len(tx_words) - len(rx_words) + 1))
        if len(rx_words) < 32 or not found:
            misses.append(f"received words do not match the words sent "
                          f"({len(rx_words)} compared, boundary {result['offset']})")
        for slicer, (low, high) in case.get("trims", {}).items():
            trim = result["codes"]["trim"][SLICERS.index(slicer)]
            if not low <= trim <= high:
                misses.append(f"trim_{slicer} {trim} outside {low} to {high}")
    if case.get("plateau"):
        misses.extend(plateau_misses(case, result))
    if case.get("loops_quiet") and (result["code_steps"] or result["codes"]["thr"] != 8):
        misses.append(f"loops ran on an idle line: {result['code_steps']} code steps, "
                      f"thr {result['codes']['thr']}")
    if case.get("dead_checker") and result["checker_valid"]:
        misses.append("checker valid on a dead stream")
    return misses


def run_case(case):
    work = WORK / case["name"]
    shutil.rmtree(work, ignore_errors=True)
    try:
        result = harness.run(case, work)
    except Exception as error:
        return case, None, f"{type(error).__name__}: {error}"
    return case, result, None


# RESET TEST

def reset_test(sources=harness.SOURCES, build=WORK / "reset"):
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is missing")
    image = build / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_reset",
                    *map(str, sources), str(ROOT / "logic" / "tb_reset.sv")],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                            text=True).stdout
    for line in output.splitlines():
        if line.startswith("reset_unknown_outputs = "):
            return int(line.split("=")[1])
    raise RuntimeError("the reset test printed no count")


def run_all(chosen, tally):
    """Run cases four at a time and add their misses to the tally."""
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        for case, result, error in pool.map(run_case, chosen):
            if error:
                tally["crashed"] += 1
                tally["failures"] += 1
                print(f"case {case['name']}: miss: simulation failed: {error}")
                continue
            try:
                misses = judge(case, result)
            except (KeyError, TypeError, ValueError) as error:
                tally["crashed"] += 1
                misses = [f"garbled result: {type(error).__name__} {error}"]
            tally["failures"] += len(misses)
            summary = (f"{result.get('state')} cause={result.get('cause')} "
                       f"clocks={result.get('train_word_clocks')} "
                       f"codes={result.get('codes')} margin={result.get('best_margin')} "
                       f"boundary={result.get('offset')} cpu_s={result.get('cpu_s_python', 0):.0f}")
            if misses:
                for miss in misses:
                    print(f"case {case['name']}: miss: {miss} [{summary}]")
            else:
                print(f"case {case['name']}: passed [{summary}]")
            if case["name"] == "offset_beyond_trim" and not misses:
                tally["calfail_flagged"] = 1
            if case["name"].startswith("word_offset_") and not misses:
                tally["boundaries"].add(result["offset"])
                tally["trained"].append((case["latency"], result["offset"]))


def main():
    parser = argparse.ArgumentParser(description="Self-checking bench of lane_logic around the model.")
    parser.add_argument("--only", nargs="*", help="case names to run")
    args = parser.parse_args()

    chosen = [case for case in cases() if not args.only or case["name"] in args.only]
    if not chosen:
        print("no case selected", file=sys.stderr)
        return 2
    WORK.mkdir(parents=True, exist_ok=True)

    tally = {"failures": 0, "crashed": 0, "calfail_flagged": 0, "boundaries": set(),
             "trained": []}
    run_all(chosen, tally)

    offset_cases = [case for case in chosen if case["name"].startswith("word_offset_")]
    if len(offset_cases) == 16:
        extra = EXTRA_OFFSET_CASES
        while extra and len(tally["boundaries"]) < 16:
            missing = sorted(set(range(16)) - tally["boundaries"])
            index = sum(case["name"].startswith("word_offset_") for case in chosen)
            batch = aimed_cases(tally["trained"], missing, index, min(WORKERS, extra))
            if not batch:
                break
            extra -= len(batch)
            run_all(batch, tally)
            chosen.extend(batch)
        if len(tally["boundaries"]) != 16:
            tally["failures"] += 1
            missing = sorted(set(range(16)) - tally["boundaries"])
            print(f"word offsets: miss: boundaries {missing} were never trained")
        else:
            print("word offsets: all sixteen boundaries trained")
    failures, crashed = tally["failures"], tally["crashed"]
    calfail_flagged = tally["calfail_flagged"]

    try:
        unknown = reset_test()
    except (RuntimeError, subprocess.CalledProcessError) as error:
        print(f"reset test failed to run: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cases = {len(chosen)}")
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"failures = {failures}")
    print(f"calfail_flagged = {calfail_flagged}")
    print(f"reset_unknown_outputs = {unknown}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
