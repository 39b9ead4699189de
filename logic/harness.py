import csv
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in
           ("prbs7_checker.sv", "tx_core.sv", "rx_core.sv", "lane_logic.sv")]
TESTBENCH = ROOT / "logic" / "tb_lane.sv"

STATES = ("cal", "detect", "lock", "settle", "search", "move", "align", "pass", "fail", "pick", "quiet")
CAUSES = ("none", "offset", "cal_timeout", "no_data", "thr_range", "lock", "align")
BUDGET = 200_000


class HarnessError(RuntimeError):
    pass


def gray_to_binary(gray):
    value = 0
    while gray:
        value ^= gray
        gray >>= 1
    return value


def model_path():
    """The model package sits beside logic/ once merged, or in PYTHONPATH while apart."""
    if (ROOT / "model" / "lane_model.py").exists():
        sys.path.insert(0, str(ROOT))


def load_params(case):
    model_path()
    from model.lane_model import Params
    source = case.get("params", "synthetic:tt")
    if source.startswith("synthetic:"):
        params = Params.synthetic(source.split(":", 1)[1], latency=case.get("latency", 29))
    else:
        params = Params.load(source)
        if "latency" in case:
            params.latency = int(case["latency"])
    for slicer, offset in case.get("offsets", {}).items():
        params.offsets[slicer] = float(offset)
    if "noise_rms" in case:
        params.noise_rms = float(case["noise_rms"])
    if "jitter_rms" in case:
        params.jitter_rms = float(case["jitter_rms"])
    if "plateau" in case:
        plateau_pulses(params, case["plateau"])
    return params


def plateau_pulses(params, plateau):
    """One UI of swing through a Gaussian edge at every dly and wt, full swing on the plateau.

    An edge of sigma UI/2.8 makes the first pre- and post-cursor a tenth of the
    peak, so the phase detector locks on the peak, and the cursors of any phase
    sum to the swing, so idle sits at vref whatever the code. Outside the
    plateau's rectangle the swing is scaled by plateau["outside"].
    """
    import numpy as np
    from scipy.special import ndtr

    times = params.times()
    centre = times[int(np.argmax(params.pulses[8, 6]))]
    sigma = params.ui / 2.8
    shape = float(plateau["swing"]) * (ndtr((times - centre + params.ui / 2) / sigma)
                                       - ndtr((times - centre - params.ui / 2) / sigma))
    gains = np.full(params.pulses.shape[:2], float(plateau["outside"]))
    (dly_low, dly_high), (wt_low, wt_high) = plateau["dly"], plateau["wt"]
    gains[dly_low:dly_high + 1, wt_low:wt_high + 1] = 1.0
    params.pulses = gains[:, :, None] * shape
    totals = params.pulses.sum(axis=2) * params.pulse_step / params.ui
    params.base = -totals / 2
    params.idle = params.base + totals / 2
    params.validate()


# COCOTB TEST

async def _train(dut):
    model_path()
    import numpy as np
    from model.lane_model import LaneModel, Codes

    case = json.loads(os.environ["LANE_CASE"])
    params = load_params(case)
    lane = LaneModel(params, seed=int(case.get("seed", 1)))
    stuck_low = bool(case.get("stuck_low", False))
    limit = 2 * int(case.get("max_word_clocks", 230_000))
    trace_path = case.get("trace")
    unslip = bool(case.get("unslip_after_sweep", False))
    record_sweep = bool(case.get("plateau"))
    sweep_margins = {}
    sweep_point = 0
    trace_rows = []

    batch = int(dut.BATCH.value)
    tx_batch = dut.tx_batch
    codes_bus = dut.codes
    rx_batch = dut.rx_batch
    rx = dut.dut.rx
    edge = dut.batch.value_change

    started = time.process_time()
    cache = {}
    last = None
    codes = None
    done_at = None
    period = 0
    error = None
    slipped_turns = None
    while period < limit:
        await edge
        sent = int(tx_batch.value)
        value = int(codes_bus.value)
        if value != last:
            last = value
            codes = cache.get(value)
            if codes is None:
                codes = Codes(dly=value & 15, wt=(value >> 4) & 15, thr=(value >> 8) & 63,
                              code=gray_to_binary((value >> 14) & 63),
                              trim=tuple((value >> (20 + 5 * i)) & 31 for i in range(4)),
                              seg=(value >> 40) & 1023)
                cache[value] = codes
            if done_at is None and (value >> 50) & 1:
                done_at = period
        packed = 0
        try:
            for slot in range(batch):
                tx = sent >> (9 * slot)
                dq, eq = lane.clock(tx & 0xFF, (tx >> 8) & 1, codes)
                for index in range(8):
                    packed |= ((dq[index] << index) | (eq[index] << (index + 8))) << (16 * slot)
        except RuntimeError as problem:
            error = f"model stopped at word clock {period // 2}: {problem}"
            break
        rx_batch.value = 0 if stuck_low else packed
        period += batch

        # Every whole turn of the code during the sweep slips the stream by two bits,
        # and the unit interval the chosen code samples in moves it by one. Once the
        # sweep is over, the model's unwrapped phase is cleared and its latency set
        # against the main cursor, so the case's latency alone sets the boundary.
        if unslip and int(rx.second.value):
            turns = round((lane.phase - params.delays[lane.code][0]) / (2 * params.ui))
            lane.phase = None
            lane.code = None
            positions, cursors = lane.cursors(codes)
            params.latency = int(case["latency"]) - int(positions[int(np.argmax(cursors))])
            unslip = False
            slipped_turns = turns

        # A point's margin is in margin_last once the point has moved on, or the sweep has ended.
        if record_sweep and 255 not in sweep_margins:
            point = int(rx.point.value)
            if point != sweep_point:
                sweep_margins[sweep_point] = int(rx.margin_last.value)
                sweep_point = point
            elif point == 255 and STATES[int(rx.state.value)] not in ("settle", "search"):
                sweep_margins[255] = int(rx.margin_last.value)

        if trace_path and period % 64 == 0:
            trace_rows.append((period // 2, codes.code, codes.thr, int(rx.thr_loop.value),
                               int(rx.margin_last.value), codes.dly, codes.wt,
                               STATES[int(rx.state.value)]))
        # After a pass, run on until 64 received words are kept for the boundary check.
        if done_at is not None:
            if not (value >> 51) & 1 or int(dut.rx_count.value) >= 64 or period - done_at > 400:
                break

    tx_count = int(dut.tx_count.value)
    rx_count = int(dut.rx_count.value)
    tx_words = [int(dut.tx_words[i].value) for i in range(tx_count)]
    rx_words = [int(dut.rx_words[i].value) for i in range(rx_count)]

    result = {
        "name": case.get("name", "train"),
        "error": error,
        "done": done_at is not None,
        "pass": bool((last >> 51) & 1),
        "fail": bool((last >> 52) & 1),
        "cause": CAUSES[int(rx.cause.value)],
        "state": STATES[int(rx.state.value)],
        "train_word_clocks": int(dut.rx_periods.value) // 2,
        "codes": {"dly": codes.dly, "wt": codes.wt, "thr": codes.thr, "code": codes.code,
                  "trim": list(codes.trim), "seg": codes.seg},
        "calibration_reads": int(dut.calibration_reads.value),
        "calibration_thr_misses": int(dut.calibration_thr_misses.value),
        "code_steps": int(dut.code_steps.value),
        "code_jumps": int(dut.code_jumps.value),
        "checker_valid": bool(int(rx.checker_valid.value)),
        "checker_bits": int(rx.checker_bits.value),
        "checker_errors": int(rx.checker_errors.value),
        "best_margin": int(rx.best_margin.value),
        "offset": int(rx.offset.value),
        "slipped_turns": slipped_turns,
        "sweep_margins": [sweep_margins.get(point) for point in range(256)] if record_sweep else None,
        "latency_after_sweep": params.latency,
        "tx_words": tx_words,
        "rx_words": rx_words,
        "h0_volts": lane.h0(codes),
        "thr_levels": [float(level) for level in params.thr_levels],
        "trip_ee": params.trip("ee", codes.trim[1]),
        "cpu_s_python": time.process_time() - started,
    }
    if trace_path:
        with open(trace_path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(("word_clock", "code", "thr", "thr_adapted", "margin", "dly", "wt",
                             "state"))
            writer.writerows(trace_rows)
    Path(os.environ["LANE_RESULT"]).write_text(json.dumps(result))


def _register():
    import cocotb

    @cocotb.test()
    async def train(dut):
        await _train(dut)

    return train


if os.environ.get("LANE_CASE"):
    train = _register()


# RUNNER

PARAMETERS = ("CAL_SETTLE", "CAL_READ", "CAL_TIMEOUT", "DETECT_TIMEOUT", "LOCK_CLOCKS",
              "SWEEP_SETTLE", "THR_SETTLE", "SEARCH_WORDS", "SKEW", "SEED")


def run(case, work):
    """Build and run one case in its own folder, and return the harness's figures."""
    from cocotb_tools.runner import get_runner

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    parameters = {name: value for name, value in case.get("module", {}).items()}
    unknown = set(parameters) - set(PARAMETERS)
    if unknown:
        raise HarnessError(f"unknown module parameters {sorted(unknown)}")
    tx_release = 16 + 2 * max(0, int(case.get("tx_late", 0)))
    rx_release = 16 + 2 * max(0, -int(case.get("tx_late", 0)))
    if case.get("tx_held"):
        tx_release = 1 << 30
    parameters["TX_RELEASE"] = tx_release
    parameters["RX_RELEASE"] = rx_release

    result_path = work / "result.json"
    if result_path.exists():
        result_path.unlink()
    runner = get_runner("icarus")
    runner.build(sources=[*SOURCES, TESTBENCH], hdl_toplevel="tb_lane", parameters=parameters,
                 build_args=["-g2012"], build_dir=work / "build", timescale=("1ns", "1ps"),
                 log_file=work / "build.log")
    environment = {"LANE_CASE": json.dumps(case), "LANE_RESULT": str(result_path)}
    for folder in (str(ROOT / "logic"), *os.environ.get("PYTHONPATH", "").split(os.pathsep)):
        if folder and folder not in sys.path:
            sys.path.insert(0, folder)
    runner.test(test_module="harness", hdl_toplevel="tb_lane", build_dir=work / "build",
                test_dir=work, extra_env=environment, log_file=work / "sim.log",
                results_xml=str(work / "results.xml"))
    if not result_path.exists():
        raise HarnessError(f"case {case.get('name')} wrote no result; see {work / 'sim.log'}")
    return json.loads(result_path.read_text())
