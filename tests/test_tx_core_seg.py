import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_seg_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool) is not None, f"{tool} is missing"
    binary = tmp_path / "tb_seg.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "tests/cases/tb_seg.sv",
                    "rtl/tx_core.sv"], cwd=ROOT, check=True, capture_output=True, timeout=120)
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=ROOT, check=True, capture_output=True,
                         text=True, timeout=120)
    return dict(line.rsplit(" ", 1) for line in run.stdout.splitlines() if " " in line)


def test_segment_pairs_follow_the_driver(tmp_path):
    # tx_sst idles segment n high and n + 5 low, so both take bit n of a write
    seg = run_seg_bench(tmp_path)
    assert seg["reset"] == "0111101111"
    assert seg["write 00101"] == "0010100101"
    assert seg["write 10010"] == "1001010010"
