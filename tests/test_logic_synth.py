import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/prbs7_checker.sv", "rtl/tx_core.sv", "rtl/rx_core.sv", "rtl/lane_logic.sv"]


def synthesise(sources, top="lane_logic"):
    yosys = shutil.which("yosys")
    assert yosys is not None, "yosys is missing"
    script = (f"read_slang {' '.join(sources)} --top {top}; proc; check -assert; "
              f"select -assert-none t:$dlatch t:$adlatch t:$dlatchsr; "
              f"synth -top {top}; check -assert; select -assert-none t:$_DLATCH_* t:$_DLATCHSR_*; stat")
    return subprocess.run([yosys, "-q", "-p", script], cwd=ROOT, capture_output=True, text=True,
                          timeout=300)


def test_lane_logic_synthesises_without_latches():
    run = synthesise(SOURCES)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]


def test_latch_is_caught(tmp_path):
    latch = tmp_path / "latch.sv"
    latch.write_text("module latch(input logic enable, input logic d, output logic q);\n"
                     "    always_comb if (enable) q = d;\n"
                     "endmodule\n")
    run = synthesise([str(latch)], top="latch")
    assert run.returncode != 0


def test_syntax_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken(input logic a, output logic b);\n    assign b = a\nendmodule\n")
    run = synthesise([str(broken)], top="broken")
    assert run.returncode != 0


def test_missing_yosys_fails(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(AssertionError, match="yosys is missing"):
        synthesise(SOURCES)
