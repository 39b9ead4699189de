import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import slicer_post as post  # noqa: E402

# ones at code 0, ones at code 31, code, idle, trips at codes 0 16 31, 16 stiff, searched code
SLICERS = {
    "de": (3, 0, 16, -1.8, -132.0, -8.0, 88.0, -7.0, -6.0),
    "ee": (3, 0, 15, -2.8, -126.0, -2.0, 93.0, -3.5, -8.0),
    "do": (3, 0, 16, -1.9, -131.0, -7.0, 87.0, -8.0, -7.0),
    "eo": (3, 0, 14, -3.1, -112.0, 9.0, 104.0, 10.0, -3.5),
}
BENCH = ("vin_vref_idle_mv -0.8 line_dc_error_mv 14.66 wt_move_mv 7.96 kick_vin_mv 29.7 "
         "kick_vref_mv 32.8 kick_vthr_mv 32.3 vthr_offset_mv 2.0 thr_lsb_mv 4.0 "
         "vref_thr_move_mv 0.27 power_mw 0.237 rx_ref_ma 2.82 rx_fir_ma 3.92")


def slicer_line(name, values):
    ones0, ones31, code, idle, trip0, trip16, trip31, trip48, trip99 = values
    return (f"raw slicer {name} ones0 {ones0} ones31 {ones31} reads 3 code {code} idle_mv {idle} "
            f"trip0 {trip0} trip16 {trip16} trip31 {trip31} trip48 {trip48} trip99 {trip99}")


def log(slicers=None, order=post.SLICERS, extra=(), drop=None):
    slicers = dict(SLICERS, **(slicers or {}))
    lines = ["qavg = 1.8", "slicer de: trip -132 -8 88 mV at codes 0 16 31"]
    lines += [slicer_line(name, slicers[name]) for name in order]
    lines += ["raw thr ee toggle 25 trial 25 last_mv 100.0", "raw thr eo toggle 26 trial 25 last_mv 98.0",
              f"raw bench {BENCH}", *extra]
    return "\n".join(line for line in lines if drop is None or drop not in line) + "\n"


# KNOWN ANSWER

def test_known_answer():
    found, notes, failures = post.figures(log())
    assert failures == [] and notes == []
    assert found["offset_trimmed_mv"] == pytest.approx(5.2)        # ee, -8.0 against -2.8
    assert found["offset_vref_mv"] == pytest.approx(8.0)
    assert found["offset_untrimmed_mv"] == pytest.approx(12.1)     # eo, 9.0 against -3.1
    assert found["trim_step_mv"] == pytest.approx(220.0 / 31)      # de, 88 - (-132)
    assert found["trim_reach_mv"] == pytest.approx(94.0)           # do, 87 - (-7)
    assert found["kickback_mv"] == pytest.approx(1.5)              # ee, -2.0 - (-3.5)
    assert found["vthr_offset_steps"] == pytest.approx(2.0 / (220.0 / 31))
    assert found["thr_toggle_even"] == 25 and found["thr_toggle_odd"] == 26
    # floor(25 + (100 - (-8)) / 4) + 1 and floor(25 + (98 - (-3.5)) / 4) + 1
    assert found["thr_expected_even"] == 53 and found["thr_expected_odd"] == 51
    assert found["thr_known_error_codes"] == 28
    assert found["power_mw"] == pytest.approx(0.237)
    assert tuple(found) == post.FIGURES


def test_kick_keeps_its_sign():
    found, _, _ = post.figures(log({"do": (3, 0, 16, -1.9, -131.0, -7.0, 87.0, -4.0, -7.0)}))
    assert found["kickback_mv"] == pytest.approx(-3.0)


@pytest.mark.parametrize("order", [post.SLICERS, tuple(reversed(post.SLICERS))])
def test_worst_slicer_whatever_the_order(order):
    found, _, _ = post.figures(log(order=order))
    assert found["offset_trimmed_mv"] == pytest.approx(5.2)
    assert found["trim_reach_mv"] == pytest.approx(94.0)
    assert found["trim_step_mv"] == pytest.approx(220.0 / 31)
    assert found["kickback_mv"] == pytest.approx(1.5)


@pytest.mark.parametrize("name", post.SLICERS)
def test_each_slicer_can_set_the_trimmed_offset(name):
    values = list(SLICERS[name])
    values[8] = values[3] + 12.5
    found, _, _ = post.figures(log({name: tuple(values)}))
    assert found["offset_trimmed_mv"] == pytest.approx(12.5)


# RULE T3

def test_quiet_slicer_with_reversed_ends_passes():
    found, notes, failures = post.figures(log({"de": (0, 3, 16, -1.8, -132.0, -8.0, 88.0, -7.0, -6.0)}))
    assert failures == [] and "offset_trimmed_mv" in found


@pytest.mark.parametrize("ones0, ones31, code", [(2, 0, 0), (3, 1, 31)])
def test_toggle_at_one_end_is_read_by_majority(ones0, ones31, code):
    found, notes, failures = post.figures(log({"ee": (ones0, ones31, 15, -2.8, -126.0, -2.0, 93.0, -3.5, -8.0)}))
    assert failures == []
    assert notes == [f"slicer ee: toggles at code {code} with a quiet input, majority read"]
    assert "offset_trimmed_mv" in found


def test_toggle_at_both_ends_fails():
    found, _, failures = post.figures(log({"do": (2, 1, 16, -1.9, -131.0, -7.0, 87.0, -8.0, -7.0)}))
    assert failures == ["slicer do: toggles at codes 0 and 31 with a quiet input"]
    assert "offset_trimmed_mv" not in found


@pytest.mark.parametrize("ones0, ones31", [(3, 3), (0, 0), (2, 3), (1, 0)])
def test_equal_majorities_fail(ones0, ones31):
    found, _, failures = post.figures(log({"eo": (ones0, ones31, 14, -3.1, -112.0, 9.0, 104.0, 10.0, -3.5)}))
    assert "slicer eo: equal outputs at codes 0 and 31, offset beyond the trim range" in failures
    assert "offset_trimmed_mv" not in found


# FAILED CHECKS AND BAD INPUT

def test_deck_failure_withholds_the_trimmed_offset():
    found, _, failures = post.figures(log(extra=["raw failed a check in the deck, named above"]))
    assert failures and "offset_trimmed_mv" not in found
    assert found["trim_step_mv"] == pytest.approx(220.0 / 31)


def test_threshold_beyond_its_range_fails():
    text = log().replace("raw thr eo toggle 26", "raw thr eo toggle 64")
    _, _, failures = post.figures(text)
    assert failures == ["slicer eo: error output never changes over the thr range"]


@pytest.mark.parametrize("drop", ["raw slicer do", "raw thr ee", "raw bench"])
def test_missing_record_fails(drop):
    with pytest.raises(post.SlicerError, match="no "):
        post.figures(log(drop=drop))


@pytest.mark.parametrize("text", [
    log().replace("trip99 -6.0", "trip99 nan"),
    log().replace("trip99 -6.0", "trip99 -6.0x"),
    log().replace("trip48 -7.0 ", ""),
    log().replace("raw bench vin_vref_idle_mv", "raw bench vin_idle_mv"),
    log() + slicer_line("ee", SLICERS["ee"]) + "\n",
    log(extra=["raw slicer xx ones0 3"]),
    log().replace("ones0 3 ones31 0 reads 3 code 16 idle_mv -1.8", "ones0 4 ones31 0 reads 3 code 16 idle_mv -1.8"),
    "",
])
def test_garbled_input_fails(text):
    with pytest.raises(post.SlicerError):
        post.figures(text)


def test_main_prints_figures_and_fails_without_a_log(tmp_path, capsys):
    assert post.main(["slicer_post.py", str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text(log())
    assert post.main(["slicer_post.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "offset_trimmed_mv = 5.2\n" in out and "thr_toggle_even = 25\n" in out
    (tmp_path / "run.log").write_text(log(extra=["raw failed a check in the deck, named above"]))
    assert post.main(["slicer_post.py", str(tmp_path)]) == 1
    assert "offset_trimmed_mv" not in capsys.readouterr().out
