import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def train(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "logic" / "train.py"), *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_missing_parameter_file_fails(tmp_path):
    run = train("--params", str(tmp_path / "absent.json"))
    assert run.returncode != 0
    assert "train_done" not in run.stdout


def test_garbled_parameter_file_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "pulses": [1, 2')
    run = train("--params", str(garbled))
    assert run.returncode != 0
    assert "train_done" not in run.stdout
