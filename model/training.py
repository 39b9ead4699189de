import re
import subprocess
import sys
from pathlib import Path

from model.lane_model import Codes

ROOT = Path(__file__).resolve().parent.parent
TRAIN = ROOT / "logic" / "train.py"
CODES_LINE = re.compile(r"^codes: dly=(\d+) wt=(\d+) thr=(\d+) code=(\d+) "
                        r"trim=(\d+),(\d+),(\d+),(\d+) seg=(0x[0-9a-fA-F]+|[0-9]+)\s*$", re.MULTILINE)


class TrainingError(RuntimeError):
    pass


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise TrainingError(f"training printed {name} {len(found)} times, not once")
    return found[0]


def require_training():
    if not TRAIN.is_file():
        raise TrainingError(f"the training run {TRAIN.relative_to(ROOT)} is missing, so nothing "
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
        raise TrainingError(f"training printed train_done = {done}, train_word_clocks = {clocks}")
    match = CODES_LINE.search(result.stdout)
    if not match:
        raise TrainingError("training printed no codes line")
    fields = [int(value, 0) for value in match.groups()]
    codes = Codes(dly=fields[0], wt=fields[1], thr=fields[2], code=fields[3],
                  trim=tuple(fields[4:8]), seg=fields[8])
    return int(done), int(clocks), codes, result.returncode
