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


def taps_log(skip=None):
    lines = []
    for code in range(16):
        if code != skip:
            lines.append(f"taps wt {code} low {0.4 - code * 0.02} boost {code * 0.8 - 1}")
    return "\n".join(lines)


def test_boost_is_read_for_every_code():
    boost, low = fir.parse_boost(taps_log())
    assert boost[0] == pytest.approx(-1.0)
    assert boost[15] == pytest.approx(11.0)
    assert low[15] == pytest.approx(0.1)


def test_boost_fails_on_a_missing_code():
    with pytest.raises(fir.BenchError):
        fir.parse_boost(taps_log(skip=7))
    with pytest.raises(fir.BenchError):
        fir.parse_boost("")


# MISMATCH SAMPLES

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1 
.temp 27
"""


def test_mismatch_header_switches_mismatch_on_with_the_seed():
    text = fir.mismatch_header(HEADER, 3)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=3\n" in text
    assert "seed=1" not in text


def test_mismatch_header_fails_without_its_switch_or_seed():
    with pytest.raises(fir.BenchError):
        fir.mismatch_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 2)
    with pytest.raises(fir.BenchError):
        fir.mismatch_header(HEADER.replace(".option seed=1 \n", ""), 2)
    with pytest.raises(fir.BenchError):
        fir.mismatch_header(HEADER + ".option seed=5\n", 2)


def offsets_log(values, again=None, skip=None):
    order = list(range(16)) + [0]
    lines = []
    for index, code in enumerate(order):
        if index != skip:
            value = values[code] if index < 16 or again is None else again
            lines.append(f"offset {index} wt {code} mv {value}")
    return "\n".join(lines)


def test_offsets_are_read_for_every_weight():
    values = {code: 1.5 - 0.25 * code for code in range(16)}
    offset = fir.parse_offsets(offsets_log(values))
    assert offset[0] == pytest.approx(1.5)
    assert offset[15] == pytest.approx(-2.25)
    assert max(offset.values()) - min(offset.values()) == pytest.approx(3.75)


def test_offsets_fail_when_the_sample_moves_or_a_code_is_missing():
    values = {code: 0.1 * code for code in range(16)}
    with pytest.raises(fir.BenchError, match="moved"):
        fir.parse_offsets(offsets_log(values, again=0.5))
    with pytest.raises(fir.BenchError):
        fir.parse_offsets(offsets_log(values, skip=9))
    with pytest.raises(fir.BenchError):
        fir.parse_offsets(offsets_log(values).replace("wt 9 ", "wt 8 "))
    with pytest.raises(fir.BenchError):
        fir.parse_offsets("")


def test_offset_deck_sets_every_weight_and_repeats_the_first():
    env = {"SIGNOFF_HEADER": "corner.spice", "SIGNOFF_NETLIST": "cells.spice",
           "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}
    text = fir.offset_deck(env, "sample.spice", 7)
    assert ".include sample.spice" in text and "corner.spice" not in text
    assert text.count("\nop\n") == 18
    assert "alter vwt0 dc = 1.8000" in text
    assert 'echo "offset 16 wt 0 mv' in text
    assert "vdly2 dly2 0 {vdd*1}" in text and "vdly3 dly3 0 {vdd*0}" in text


def test_pulse_deck_resets_before_every_transient():
    env = {"SIGNOFF_HEADER": "corner.spice", "SIGNOFF_NETLIST": "cells.spice",
           "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}
    text = fir.taps_deck(env)
    lines = text.splitlines()
    transients = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(transients) == 17
    for index in transients:
        block = lines[index - 10:index]
        assert block[0] == "reset"
        assert len([line for line in block if line.startswith("alter v")]) == 8
    assert "xchannel agg1_near pad_tx agg2_near agg1_far pad agg2_far 0 channel_40mm" in text


def test_transmitter_sends_one_ui_at_the_corner_seg_code():
    env = {"SIGNOFF_VDD": "1.71", "SIGNOFF_CORNER": "ss"}
    lines = fir.transmitter(env)
    assert "vseg9 seg9 0 1.7100" in lines and "vseg0 seg0 0 1.7100" in lines
    env["SIGNOFF_CORNER"] = "ff"
    lines = fir.transmitter(env)
    assert "vseg9 seg9 0 0.0000" in lines and "vseg7 seg7 0 1.7100" in lines
    wave = next(line for line in lines if line.startswith("vdin"))
    values = [float(value) for value in wave[wave.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0.0, 0.0, 1.71, 1.71, 0.0]
    assert times[3] - times[1] == pytest.approx(fir.UI)
    assert times[1] == pytest.approx(fir.PULSE_LAUNCH)


def test_transmitter_fails_at_a_corner_without_a_seg_code():
    with pytest.raises(fir.BenchError):
        fir.transmitter({"SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "sf"})


def test_worst_spread_in_both_orders():
    narrow = {code: 0.1 * code for code in range(16)}
    wide = {code: -0.3 * code for code in range(16)}
    spread, worst = fir.spreads({1: narrow, 2: wide})
    assert spread == {1: pytest.approx(1.5), 2: pytest.approx(4.5)}
    assert worst == (2, pytest.approx(4.5))
    assert fir.spreads({2: wide, 1: narrow})[1] == (2, pytest.approx(4.5))
    assert fir.spreads({1: wide, 2: narrow})[1] == (1, pytest.approx(4.5))
    with pytest.raises(fir.BenchError):
        fir.spreads({})
    with pytest.raises(fir.BenchError):
        fir.spreads({1: {0: 1.0, 1: 2.0}})
