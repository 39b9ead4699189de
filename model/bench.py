"""Model bench: characterises the blocks at its corner, builds the model and trains the logic on it."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane.prbs import prbs7  # noqa: E402
from model import characterise, eye, spice  # noqa: E402
from model.lane_model import Codes, ParamsError  # noqa: E402
from spicedata import wrdata  # noqa: E402

TRAIN = ROOT / "logic" / "train.py"
CODES_LINE = re.compile(r"^codes: dly=(\d+) wt=(\d+) thr=(\d+) code=(\d+) "
                        r"trim=(\d+),(\d+),(\d+),(\d+) seg=(0x[0-9a-fA-F]+|[0-9]+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"training printed {name} {len(found)} times, not once")
    return found[0]


def require_training():
    if not TRAIN.is_file():
        raise BenchError(f"the training run {TRAIN.relative_to(ROOT)} is missing, so nothing "
                         "was trained")


def train(params_path, work):
    require_training()
    result = subprocess.run([sys.executable, str(TRAIN), "--params", str(params_path)], cwd=ROOT,
                            capture_output=True, text=True)
    (work / "train.log").write_text(result.stdout + result.stderr)
    # echoed under a prefix, so only this bench's own lines read as figures
    for line in result.stdout.splitlines():
        print(f"train: {line}", flush=True)
    done = figure(result.stdout, "train_done")
    clocks = figure(result.stdout, "train_word_clocks")
    if done not in ("0", "1") or not clocks.isdigit():
        raise BenchError(f"training printed train_done = {done}, train_word_clocks = {clocks}")
    match = CODES_LINE.search(result.stdout)
    if not match:
        raise BenchError("training printed no codes line")
    fields = [int(value, 0) for value in match.groups()]
    codes = Codes(dly=fields[0], wt=fields[1], thr=fields[2], code=fields[3],
                  trim=tuple(fields[4:8]), seg=fields[8])
    return int(done), int(clocks), codes, result.returncode


def main():
    env = characterise.environment()
    require_training()                    # before spending the characterisation's CPU time
    work = Path(env["SIGNOFF_DIR"])
    params = characterise.characterise(env, work)
    params_path = work / "params.json"
    params.save(params_path)
    print(f"model: parameters in {params_path}", flush=True)

    done, clocks, codes, returncode = train(params_path, work)

    bits = prbs7(127)
    shape = eye.eye(params, codes, bits)
    phases, rate = eye.bathtub(params, codes, bits)
    margin = eye.horizontal_margin(phases, rate)
    print(f"model eye at dly {codes.dly} wt {codes.wt}: {shape['height'] * 1e3:.1f} mV high "
          f"({shape['opening'] * 1e3:.1f} mV opening, {shape['offset'] * 1e3:+.1f} mV off vref), "
          f"{shape['width'] / params.ui:.3f} UI wide; code {codes.code} samples "
          f"{shape['sampling_from_best'] * 1e12:+.0f} ps from the best phase")
    print("model trip points (mV): " + ", ".join(f"{name} {value * 1e3:+.1f}"
                                                 for name, value in shape["trips"].items()))
    print(f"model: the horizontal margin is an estimate from the model's bathtub with "
          f"{eye.JITTER_RMS * 1e12:.0f} ps rms random jitter and {eye.NOISE_RMS * 1e3:.0f} mV rms "
          f"noise over a PRBS7 period")
    print(f"train_done = {done}")
    print(f"train_word_clocks = {clocks}")
    print(f"hmargin_1e12_ui = {margin:.4f}")
    print(f"cpu_s = {spice.LEDGER.total():.0f}")
    if returncode != 0:
        raise BenchError(f"the training run exited with {returncode}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, characterise.CharacteriseError, spice.SpiceError, wrdata.WrdataError,
            ParamsError, eye.EyeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
