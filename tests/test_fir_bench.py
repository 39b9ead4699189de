import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import fir  # noqa: E402

RAW = """Title: op
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(copy)\tvoltage
\t1\tv(vin)\tvoltage
\t2\ti(vfir)\tcurrent
Values:
 0\t{copy}
\t1.12
\t-4.6e-3
"""


def test_rails_pass_a_sound_operating_point(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW.format(copy=1.21))
    assert fir.check_rails(path, 1.8) == 3


def test_supply_current_is_read(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW.format(copy=1.21))
    assert fir.operating_point(path)["i(vfir)"] == ("current", pytest.approx(-4.6e-3))


def test_rails_catch_a_false_operating_point(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW.format(copy=5.98e6))
    with pytest.raises(fir.BenchError, match="false operating point"):
        fir.check_rails(path, 1.8)
    path.write_text(RAW.format(copy=-0.5))
    with pytest.raises(fir.BenchError):
        fir.check_rails(path, 1.8)


def test_rails_fail_on_a_garbled_file(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW.format(copy=1.2).replace("Values:", "Nothing:"))
    with pytest.raises(fir.BenchError):
        fir.check_rails(path, 1.8)


def taps_log(skip=None, stop=3.6e-9):
    lines = []
    for code in range(16):
        if code != skip:
            lines.append(f"taps wt {code} low {0.4 - code * 0.02} boost {code * 0.8 - 1}")
            lines.append(f"taps dly {code} delay {450 + 10 * code} stop {stop}")
    return "\n".join(lines)


def test_taps_are_read_for_every_code():
    boost, low, delay = fir.parse_taps(taps_log())
    assert boost[0] == pytest.approx(-1.0)
    assert boost[15] == pytest.approx(11.0)
    assert low[15] == pytest.approx(0.1)
    assert delay[5] == pytest.approx(500.0)


def test_taps_fail_on_a_missing_code_or_a_short_run():
    with pytest.raises(fir.BenchError):
        fir.parse_taps(taps_log(skip=7))
    with pytest.raises(fir.BenchError):
        fir.parse_taps(taps_log(stop=2.0e-9))
    with pytest.raises(fir.BenchError):
        fir.parse_taps("")
