"""Lane bench: trains the logic on the model at its corner, then runs the whole transistor lane."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import deck, measure, run  # noqa: E402
from sim.prbs import prbs7  # noqa: E402

STEP = 10e-12


class BenchError(RuntimeError):
    pass


environment, ngspice, complete = run.environment, run.ngspice, run.complete


def cpu_seconds():
    """Every ngspice run of the bench: its own windows and the model's characterisation."""
    from model import spice as model_spice

    return sum(run.CPU_SPENT) + model_spice.LEDGER.total()


def reference_time():
    """Launch time of word 0 as the deck places it (it is held from t = 0)."""
    return deck.CLOCK_START + deck.TX_SER_FIRST_RISE + deck.LAUNCH_AFTER_RISE


# The neighbours are driven by their own tx_sst on their own supply in every
# whole-lane window.
NEIGHBOURS_DRIVEN = True


def lane_of(env, codes, words, receiver_clocking=True, aggressors=NEIGHBOURS_DRIVEN):
    return deck.Lane(corner=env["SIGNOFF_CORNER"], vdd=float(env["SIGNOFF_VDD"]),
                     header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                     channel=str(ROOT / "channel" / "channel_40mm.spice"),
                     words=words, codes=codes, receiver_clocking=receiver_clocking,
                     aggressors=aggressors)


# Every latch and divider starts from a set state, so the receiver's first
# words are valid early. With three settling words the first word compared at
# ss carried bits from before the stream (the causal offset would be -4), so
# four are needed; the offset is then 4 at ss and about 10 at tt and ff.
SETTLE_WORDS = 4
# One whole-lane run of 20 words leaves 128 compared bits, more than one PRBS7 period.
# Split in two runs from reset, the same bits cost a second operating point (about
# 300 CPU s at ff) and four more settling words.
WINDOWS = 1
WINDOW_WORDS = 20
# A window stops this long after its last word is launched. The compared words
# are loaded before that launch, and 8 ns cover the launch-to-vin latency of the
# last bit (6.0, 6.1 and 6.4 ns at ff, tt and ss), so the eye still sees every
# bit sent after the settling words.
TAIL = 8e-9


# WHOLE LANE

def window_stream(window, words):
    """PRBS7 bits a window sends: each starts where the last one's compared bits end."""
    offset = window * 8 * (words - SETTLE_WORDS)
    return prbs7(offset + words * 8, deck.Lane.data_seed)[offset:]


def lane_run(env, codes, folder, words, sent):
    """One whole-lane window from reset, checked and reduced to what the figures need."""
    lane = lane_of(env, codes, words)
    stop = reference_time() + words * deck.WORD_PERIOD + TAIL
    text, saves, currents = deck.build(lane, sent, stop, STEP)
    run = ngspice(text, folder, lane.vdd)
    table = complete(measure.read_wrdata(run.waves, saves + currents), stop)
    window = reduce_window(table, lane.vdd, words, sent, currents)
    window["cpu_s_per_ns"] = run.transient_cpu_s / (stop * 1e9)
    return window


def reduce_window(table, vdd, words, sent, currents):
    time = table["time"]
    check_launch(table, vdd)

    clocks = measure.crossings(time, table["v(clk1g)"], vdd / 2, rising=True)
    rate = 2.0 / np.mean(np.diff(clocks)) / 1e9

    # Words after the last one sent repeat it, so only words received before the
    # last launch are compared, all of whose bits were sent.
    edges = measure.crossings(time, table["v(rclk250)"], vdd / 2, rising=True)
    edges = edges[(edges > reference_time() + SETTLE_WORDS * deck.WORD_PERIOD)
                  & (edges < reference_time() + words * deck.WORD_PERIOD)]
    data = np.array([measure.sample_bits(time, table[f"v(dq{bit})"], edges, vdd / 2)
                     for bit in range(8)]).T.reshape(-1)
    errors = np.array([measure.sample_bits(time, table[f"v(eqo{bit})"], edges, vdd / 2)
                       for bit in range(8)]).T.reshape(-1)

    start = reference_time() + SETTLE_WORDS * deck.WORD_PERIOD
    finish = start + (words - SETTLE_WORDS - 1) * deck.WORD_PERIOD
    shares = measure.energy_per_bit(time, {name: table[name] for name in currents}, vdd,
                                    start, finish, deck.UI)

    sampling = np.concatenate([measure.crossings(time, table[f"v({name})"], vdd / 2, rising=True)
                               for name in ("clk_even", "clk_odd")])
    return {"rate": rate, "received": data, "error_decisions": errors, "sent": np.asarray(sent),
            "latest": latest_offset(edges, reference_time(), deck.WORD_PERIOD),
            "sampling": np.sort(sampling), "shares": shares,
            "waves": {name: table[name] for name in ("time", "v(vin)", "v(vref)", "v(vthr)")}}


def latest_offset(captures, first, word_period):
    """Largest bit offset at which every received word was launched before its capture.

    Received bit 8 w + b is compared with sent bit offset + 8 w + b, whose word is
    launched at first + ((offset + 8 w + b) // 8) word periods.
    """
    captures = np.asarray(captures, dtype=float)
    if len(captures) == 0:
        raise BenchError("no received word to compare")
    launched = np.floor((captures - first) / word_period).astype(int)
    return int(np.min(8 * (launched - np.arange(len(captures)))))


# The error slicer's trip point is taken as vthr only to within this guard, about
# the shift that the slicers' kickback puts on vin through rx_fir's output
# resistance (18 to 42 mV over the corners in the slicer bench), most of which
# calibration trims out because it sees the same source, plus the residual
# offset after trim (at most 3.5 mV). A sample closer to vthr may fall either
# way, so it is counted and not compared.
ERROR_GUARD = 38e-3
EYE_STEP = 5e-12


def combine(windows):
    """Figures over every window: one bit offset, one eye grid, one error-slicer count."""
    if not windows:
        raise BenchError("no lane window ran")
    first = reference_time()
    ui = deck.UI

    compared = measure.compare_windows([window["received"] for window in windows],
                                       [window["sent"] for window in windows],
                                       [window["latest"] for window in windows])
    offset = compared["offset"]

    # The grid is placed about the first window's latency and shared by all, so
    # a window whose bits arrive later closes the eye instead of being re-centred.
    waves = windows[0]["waves"]
    count = int((waves["time"][-1] - first) / ui) - 40
    latency = measure.find_latency(waves["time"], waves["v(vin)"], waves["v(vref)"],
                                   windows[0]["sent"][:count], first, ui, 24e-9, 10e-12)
    delays = np.round(latency / EYE_STEP) * EYE_STEP + np.arange(-ui, ui, EYE_STEP)
    pieces = []
    for window, count in zip(windows, compared["bits"]):
        waves = window["waves"]
        pieces.append((waves["time"], waves["v(vin)"], waves["v(vref)"],
                       window["sent"][offset:offset + count], first + offset * ui))
    shape = measure.eye_of_windows(pieces, ui, delays)

    vin, vthr, decisions, late = [], [], [], []
    for window, count in zip(windows, compared["bits"]):
        waves = window["waves"]
        centres = first + (offset + np.arange(count)) * ui + shape["centre"]
        instants = measure.sampling_instants(window["sampling"], centres, ui)
        late.append(instants - (centres - shape["centre"] + shape["best"]))
        vin.append(np.interp(instants, waves["time"], waves["v(vin)"]))
        vthr.append(np.interp(instants, waves["time"], waves["v(vthr)"]))
        decisions.append(window["error_decisions"])
    slicer = measure.check_error_slicer(np.concatenate(vin), np.concatenate(vthr),
                                        np.concatenate(decisions), ERROR_GUARD)

    names = list(windows[0]["shares"])
    return {
        "bits": sum(compared["bits"]),
        "errors": sum(compared["errors"]),
        "offset": offset,
        "window_errors": compared["errors"],
        "eye": shape,
        "latency": latency,
        "error_slicer": slicer,
        "sampling_from_best": float(np.mean(np.concatenate(late))),
        "compared_bits": np.concatenate([window["sent"][offset:offset + count]
                                         for window, count in zip(windows, compared["bits"])]),
        "rate": float(np.mean([window["rate"] for window in windows])),
        "shares": {name: float(np.mean([window["shares"][name] for window in windows]))
                   for name in names},
        "cpu_s_per_ns": float(np.mean([window["cpu_s_per_ns"] for window in windows])),
    }


def check_launch(table, vdd):
    """d[7:0] must change well away from the clk250 falling edge that captures it."""
    time = table["time"]
    falling = measure.crossings(time, table["v(clk250)"], vdd / 2, rising=False)
    if len(falling) < 4:
        raise BenchError("tx_ser's clk250 does not toggle")
    changes = np.concatenate([measure.crossings(time, table[f"v(d{bit})"], vdd / 2, rising)
                              for bit in range(8) for rising in (True, False)])
    if len(changes) == 0:
        raise BenchError("no data input changed")
    gap = np.min(np.abs(changes[:, None] - falling[None, :]))
    if gap < 1e-9:
        raise BenchError(f"d[7:0] changes {gap * 1e12:.0f} ps from a capturing clk250 edge")


def read_codes(path):
    """Codes from a JSON file: dly, wt, thr, code, trim (four) and seg, all present."""
    try:
        fields = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"codes file {path}: {error}") from None
    ranges = {"dly": 16, "wt": 16, "thr": 64, "code": 64, "seg": SEG_CODES}
    if not isinstance(fields, dict) or set(fields) != set(ranges) | {"trim"}:
        raise BenchError(f"codes file {path} must hold exactly dly, wt, thr, code, trim and seg")
    for name, top in ranges.items():
        value = fields[name]
        if type(value) is not int or not 0 <= value < top:
            raise BenchError(f"codes file {path}: {name} = {value!r} is not a code below {top}")
    trim = fields["trim"]
    if (not isinstance(trim, list) or len(trim) != 4
            or any(type(value) is not int or not 0 <= value < 32 for value in trim)):
        raise BenchError(f"codes file {path}: trim must be four codes below 32")
    return deck.Codes(**{**fields, "trim": tuple(trim)})


SEG_CODES = 1 << deck.SEG_BITS


# TRAINING ON THE MODEL

def trained(env, work):
    """Block runs at the corner build the model, and the logic trains on it."""
    from model import characterise, training
    from model.lane_model import ParamsError

    try:
        params = characterise.shared_characterise(env, work / "model")
        path = work / "params.json"
        params.save(path)
        done, clocks, codes, returncode = training.train(path, work)
    except (characterise.CharacteriseError, training.TrainingError, ParamsError) as error:
        raise BenchError(f"training on the model: {error}") from None
    if returncode != 0 or done != 1:
        raise BenchError(f"training on the model ended with train_done = {done} "
                         f"(exit {returncode})")
    print(f"trained on the model in {clocks} word clocks", flush=True)
    return params, codes


def model_agreement(params, codes, bits, lane_eye):
    """The model's eye for the trained codes and the compared bits, against the lane's."""
    from model import eye as model_eye

    if not (lane_eye["height"] > 0 and lane_eye["width"] > 0):
        raise BenchError("the lane's eye is closed, so the model has nothing to agree with")
    shape = model_eye.eye(params, codes, bits)
    return {
        "model": shape,
        "height_err_pct": 100 * abs(shape["height"] - lane_eye["height"]) / lane_eye["height"],
        "width_err_pct": 100 * abs(shape["width"] - lane_eye["width"]) / lane_eye["width"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--words", type=int, default=WINDOW_WORDS, help="words a window")
    parser.add_argument("--windows", type=int, default=WINDOWS)
    codes_from = parser.add_mutually_exclusive_group()
    codes_from.add_argument("--codes-file", type=Path,
                            help="skip the training: JSON with dly, wt, thr, code, trim and seg")
    args = parser.parse_args(argv)
    env = environment()
    work = Path(env["SIGNOFF_DIR"])

    if args.codes_file:
        codes = read_codes(args.codes_file)
        params = None
    else:
        params, model_codes = trained(env, work)
        codes = deck.Codes(dly=model_codes.dly, wt=model_codes.wt, thr=model_codes.thr,
                           trim=tuple(model_codes.trim), code=model_codes.code)
    codes = deck.Codes(**{**codes.__dict__, "seg": deck.SEG_CODE[env["SIGNOFF_CORNER"]]})
    print(f"codes: {codes.describe()}", flush=True)

    # Windows run one at a time. Each holds about 2.2 GB, and with two a corner, three corners,
    # the pi sweeps and the slicer samples side by side the kernel killed two windows for memory.
    windows = [lane_run(env, codes, work / f"lane{window}", args.words,
                        window_stream(window, args.words))
               for window in range(args.windows)]
    total = combine(windows)
    shape = total["eye"]
    slicer = total["error_slicer"]
    for index, window in enumerate(windows):
        print(f"window {index}: {len(window['received'])} bits, "
              f"{total['window_errors'][index]} errors, {window['cpu_s_per_ns']:.2f} CPU s/ns",
              flush=True)
    print(f"eye: centre {shape['centre'] * 1e12:.0f} ps and best height at "
          f"{shape['best'] * 1e12:.0f} ps after launch, ones' margin "
          f"{shape['one_margin'] * 1e3:.2f} mV, zeros' margin {shape['zero_margin'] * 1e3:.2f} mV")
    (work / "lane0" / "eye.json").write_text(json.dumps({
        "label": f"vin at {env['SIGNOFF_CORNER']}, transistor lane", "ui": deck.UI,
        "start": reference_time() + total["offset"] * deck.UI + shape["centre"] - deck.UI / 2,
        "bits": len(windows[0]["received"]),
        "height_mv": shape["height"] * 1e3, "width_ui": shape["width"] / deck.UI}))
    print(f"bits = {total['bits']}")
    print(f"errors = {total['errors']}")
    print(f"bit_offset = {total['offset']}")
    print(f"error_slicer_mismatches = {slicer['mismatches']}")
    print(f"error_guard_mv = {ERROR_GUARD * 1e3:.1f}")
    print(f"error_guard_inside = {slicer['inside']}")
    print(f"error_guard_below = {slicer['below']}")
    print(f"error_guard_above = {slicer['above']}")
    print(f"rate_gbps = {total['rate']:.4f}")
    print(f"eye_height_mv = {shape['height'] * 1e3:.2f}")
    print(f"eye_opening_mv = {shape['opening'] * 1e3:.2f}")
    print(f"eye_offset_mv = {shape['offset'] * 1e3:.2f}")
    print(f"eye_width_ui = {shape['width'] / deck.UI:.4f}")
    print(f"energy_pj_per_bit = {sum(total['shares'].values()) * 1e12:.3f}")
    if params is not None:
        agreement = model_agreement(params, model_codes, total["compared_bits"], shape)
        model = agreement["model"]
        print(f"model eye: {model['height'] * 1e3:.2f} mV high, {model['opening'] * 1e3:.2f} mV "
              f"opening, {model['offset'] * 1e3:+.2f} mV off vref, "
              f"{model['width'] / deck.UI:.4f} UI wide")
        print(f"sampling phase from the best: model {model['sampling_from_best'] * 1e12:+.0f} ps, "
              f"lane {total['sampling_from_best'] * 1e12:+.0f} ps")
        print("trip points against vref with the trained trims, block deck (mV): "
              + ", ".join(f"{name} {value * 1e3:+.1f}" for name, value in model["trips"].items()))
        print(f"eye_height_err_pct = {agreement['height_err_pct']:.2f}")
        print(f"eye_width_err_pct = {agreement['width_err_pct']:.2f}")
    print(f"cpu_s_per_ns = {total['cpu_s_per_ns']:.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    for name, share in total["shares"].items():
        print(f"share {name.removeprefix('i(vdd_').rstrip(')')} {share * 1e12:.3f} pJ/bit")

    # after the figures, so that a failing run still shows them
    if not measure.require_error_slicer(slicer, ERROR_GUARD):
        print(f"error slicers: no one lies below vthr beyond the {ERROR_GUARD * 1e3:.0f} mV guard, "
              "so their ones are unchecked (listed in signoff/pending as lane_error_slicer_ones)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, run.SimError, measure.MeasureError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
