import argparse
import json
import os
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

# Shortest calibration that still sees its own trims: the slicer bytes reach the
# sequencer up to five word clocks after a trim changes (two in the harness's batch).
FAST_CALIBRATION = {"CAL_SETTLE": 6, "CAL_READ": 1}
# Word-offset cases shorten the sweep's dwell a point, and the transmit schedule's
# first PRBS phase with it, to keep sixteen trainings within the bench's time.
SHORT_SWEEP = {"SWEEP_SETTLE": 16, "THR_SETTLE": 1, "SEARCH_WORDS": 4}


def cases():
    listed = []
    for name, late in (("tx_before_rx", -4096), ("tx_with_rx", 0), ("tx_after_rx", 4096)):
        listed.append({"name": name, "tx_late": late, "module": dict(FAST_CALIBRATION),
                       "expect": "pass"})
    listed.append({"name": "idle_line_noise", "tx_held": True, "noise_rms": 6e-3,
                   "expect": "fail:no_data", "max_word_clocks": 40_000, "loops_quiet": True})
    listed.append({"name": "offset_beyond_trim", "offsets": {"ee": 0.08},
                   "expect": "fail:offset", "max_word_clocks": 40_000})
    listed.append({"name": "zero_seed", "module": {"SEED": 0}, "expect": "fail:no_data",
                   "max_word_clocks": 60_000, "dead_checker": True})
    listed.append({"name": "stuck_low", "stuck_low": True, "expect": "fail",
                   "max_word_clocks": 40_000, "dead_checker": True})
    for offset in range(16):
        listed.append({"name": f"word_offset_{offset:02d}", "latency": 29 + offset,
                       "module": dict(SHORT_SWEEP), "expect": "pass"})
    return listed


# CHECKS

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


def main():
    parser = argparse.ArgumentParser(description="Self-checking bench of lane_logic around the model.")
    parser.add_argument("--only", nargs="*", help="case names to run")
    args = parser.parse_args()

    chosen = [case for case in cases() if not args.only or case["name"] in args.only]
    if not chosen:
        print("no case selected", file=sys.stderr)
        return 2
    WORK.mkdir(parents=True, exist_ok=True)

    failures = 0
    crashed = 0
    calfail_flagged = 0
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        for case, result, error in pool.map(run_case, chosen):
            if error:
                crashed += 1
                failures += 1
                print(f"case {case['name']}: miss: simulation failed: {error}")
                continue
            try:
                misses = judge(case, result)
            except (KeyError, TypeError, ValueError) as error:
                crashed += 1
                misses = [f"garbled result: {type(error).__name__} {error}"]
            failures += len(misses)
            summary = (f"{result['state']} cause={result['cause']} "
                       f"clocks={result['train_word_clocks']} thr={result['codes']['thr']} "
                       f"code={result['codes']['code']} dly={result['codes']['dly']} "
                       f"wt={result['codes']['wt']} margin={result['best_margin']} "
                       f"cpu_s={result['cpu_s_python']:.0f}")
            if misses:
                for miss in misses:
                    print(f"case {case['name']}: miss: {miss} [{summary}]")
            else:
                print(f"case {case['name']}: passed [{summary}]")
            if case["name"] == "offset_beyond_trim" and not misses:
                calfail_flagged = 1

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
