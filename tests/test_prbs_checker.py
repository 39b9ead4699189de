import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_checker_bench(tmp_path, source="rtl/prbs7_checker.sv"):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool) is not None, f"{tool} is missing"
    binary = tmp_path / "tb_checker.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "tests/cases/tb_checker.sv", str(source)],
                   cwd=ROOT, check=True, capture_output=True, timeout=120)
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=ROOT, check=True, capture_output=True,
                         text=True, timeout=120)
    return dict(line.rsplit(" ", 1) for line in run.stdout.splitlines() if line.count(" ") == 1)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run_checker_bench(tmp_path_factory.mktemp("checker"))


def test_window_holds_one_prbs7_period(figures):
    # any 127 bits of PRBS7 hold 64 ones
    assert figures["clean_ones"] == "64"


def test_clean_stream_counts_every_valid_clock(figures):
    assert figures["valid"] == "1"
    assert int(figures["clean_expected"]) == 800
    assert figures["clean_checked"] == figures["clean_expected"]
    assert figures["clean_errors"] == "0"


def test_each_flipped_bit_is_read_wrong_three_times(figures):
    assert figures["flip_errors"] == "15"
    assert figures["flip_clean"] == "1"


def test_carry_crosses_two_full_slices(figures):
    # 0x00_1FF_1FF_00 plus 12 clocks of 8 bits
    assert figures["carry_checked"] == "01000020"


def test_counts_stop_short_of_wrapping(figures):
    assert figures["top_checked"] == "fffffff8"
    assert int(figures["top_errors"], 16) >= 0xFFFFFFF8


def test_missing_source_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run_checker_bench(tmp_path, source=tmp_path / "nothing.sv")
