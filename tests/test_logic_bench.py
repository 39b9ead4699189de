import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "logic"))

import bench  # noqa: E402
import harness  # noqa: E402

WORDS = [0x1234 + 977 * index & 0xFFFF for index in range(80)]


def passing_result(**changes):
    result = {
        "error": None, "done": True, "pass": True, "fail": False, "cause": "none",
        "state": "pass", "train_word_clocks": 194_568,
        "codes": {"dly": 8, "wt": 6, "thr": 40, "code": 20, "trim": [15, 15, 15, 15], "seg": 255},
        "calibration_reads": 100, "calibration_thr_misses": 0, "code_steps": 50, "code_jumps": 0,
        "checker_valid": True, "checker_bits": 1024, "checker_errors": 0, "best_margin": 30,
        "offset": 3, "tx_words": WORDS[10:74], "rx_words": WORDS[2:66],
        "h0_volts": 0.160, "thr_levels": [0.004 * code for code in range(64)], "trip_ee": 0.0,
    }
    result.update(changes)
    return result


PASS_CASE = {"name": "nominal", "expect": "pass"}


def test_gray_decode():
    assert [harness.gray_to_binary(gray) for gray in (0, 1, 3, 2, 6, 32)] == [0, 1, 2, 3, 4, 63]


def test_passing_result_has_no_miss():
    assert bench.judge(PASS_CASE, passing_result()) == []


@pytest.mark.parametrize("thr, misses", [(40, 0), (42, 0), (38, 0), (43, 1), (37, 1)])
def test_thr_against_h0_both_sides(thr, misses):
    codes = dict(passing_result()["codes"], thr=thr)
    assert len(bench.judge(PASS_CASE, passing_result(codes=codes))) == misses


def test_thr_target_counts_the_error_slicer_trip():
    assert bench.thr_target(passing_result()) == 40
    assert bench.thr_target(passing_result(trip_ee=-0.008)) == 42
    assert bench.thr_target(passing_result(trip_ee=0.008)) == 38


def test_slipped_words_miss():
    slipped = [(word >> 1) | ((following & 1) << 15)
               for word, following in zip(WORDS[2:66], WORDS[3:67])]
    misses = bench.judge(PASS_CASE, passing_result(rx_words=slipped))
    assert any("words" in miss for miss in misses)


def test_too_few_words_miss():
    assert bench.judge(PASS_CASE, passing_result(rx_words=WORDS[2:20]))


@pytest.mark.parametrize("changes", [
    {"pass": False, "fail": True, "cause": "lock"},
    {"done": False},
    {"train_word_clocks": 200_001},
    {"calibration_thr_misses": 1},
    {"calibration_reads": 0},
    {"code_jumps": 1},
    {"checker_errors": 3},
    {"checker_valid": False},
    {"error": "model stopped"},
])
def test_each_failed_check_misses(changes):
    assert bench.judge(PASS_CASE, passing_result(**changes))


def test_fail_cases():
    case = {"name": "offset", "expect": "fail:offset"}
    failed = passing_result(**{"pass": False, "fail": True, "cause": "offset"})
    assert bench.judge(case, failed) == []
    assert bench.judge(case, dict(failed, cause="no_data"))
    assert bench.judge(case, passing_result())


def test_garbled_result_raises():
    result = passing_result()
    del result["codes"]
    with pytest.raises(KeyError):
        bench.judge(PASS_CASE, result)


def test_reset_test_counts_an_unreset_output(tmp_path):
    assert shutil.which("iverilog"), "iverilog is missing"
    assert bench.reset_test(build=tmp_path / "clean") == 0
    broken = []
    for source in harness.SOURCES:
        copy = tmp_path / source.name
        text = source.read_text()
        if source.name == "rx_core.sv":
            assert "            code       <= '0;\n" in text
            text = text.replace("            code       <= '0;\n", "", 1)
        copy.write_text(text)
        broken.append(copy)
    assert bench.reset_test(sources=broken, build=tmp_path / "broken") == 6


def test_aimed_cases_target_the_missing_boundaries():
    boundaries = [12, 13, 15, 15, 1, 2, 3, 3, 5, 6, 7, 8, 9, 10, 11, 12]
    trained = [(29 + index, boundary) for index, boundary in enumerate(boundaries)]
    aimed = bench.aimed_cases(trained, [0, 4, 14], 16, 3)
    assert [case["latency"] % 16 for case in aimed] == [0, 4, 14]
    assert [case["name"] for case in aimed] == ["word_offset_16", "word_offset_17",
                                                 "word_offset_18"]
    assert all(case["latency"] not in range(29, 45) for case in aimed)


def test_aimed_cases_follow_the_shift_both_ways():
    late = [(29 + index, (29 + index + 3) % 16) for index in range(16)]
    early = [(29 + index, (29 + index - 3) % 16) for index in range(16)]
    assert (bench.aimed_cases(late, [5], 16, 1)[0]["latency"] + 3) % 16 == 5
    assert (bench.aimed_cases(early, [5], 16, 1)[0]["latency"] - 3) % 16 == 5


def test_no_aim_without_trained_cases():
    assert bench.aimed_cases([], [0], 16, 4) == []


# EDGE OF THE TRIM

def test_edge_offsets_sit_within_noise_of_idle_at_an_end_code():
    params = harness.load_params({"offsets": {**bench.EDGE_INSIDE, **bench.EDGE_BEYOND}})
    sigma = params.noise_rms
    assert 0 < params.trip("ee", 31) < 3 * sigma
    assert -3 * sigma < params.trip("do", 0) < 0
    assert 0 < params.trip("de", 0) < 3 * sigma
    assert -3 * sigma < params.trip("eo", 31) < 0


def test_trim_outside_its_range_misses():
    case = dict(PASS_CASE, trims={"ee": (29, 31), "do": (0, 2)})
    codes = passing_result()["codes"]
    assert bench.judge(case, passing_result(codes=dict(codes, trim=[15, 30, 1, 15]))) == []
    assert bench.judge(case, passing_result(codes=dict(codes, trim=[15, 28, 1, 15])))
    assert bench.judge(case, passing_result(codes=dict(codes, trim=[15, 30, 3, 15])))


# PLATEAU

def rectangle(dlys, wts):
    return [16 * dly + wt for dly in dlys for wt in wts]


@pytest.mark.parametrize("points, middle", [
    (rectangle(range(3, 11), range(4, 11)), (6, 7)),
    (rectangle(range(2, 11), range(4, 11)), (6, 7)),
    (rectangle(range(0, 5), [6]), (2, 6)),
    (rectangle([9], range(1, 13)), (9, 6)),
    (rectangle([4], range(0, 3)) + rectangle([5], range(0, 9)), (5, 4)),
    ([200], (12, 8)),
])
def test_plateau_middle(points, middle):
    assert bench.plateau_middle(points) == middle
    assert bench.plateau_middle(points[::-1]) == middle


def test_plateau_middle_of_nothing_raises():
    with pytest.raises(ValueError):
        bench.plateau_middle([])


PLATEAU_CASE = {"name": "plateau", "expect": "pass",
                "plateau": {"dly": (3, 10), "wt": (4, 10), "height": 0.12, "outside": 0.75}}


def plateau_result(chosen=(6, 7), extra=()):
    margins = [9] * 256
    for point in rectangle(range(3, 11), range(4, 11)) + list(extra):
        margins[point] = 12
    codes = dict(passing_result()["codes"], dly=chosen[0], wt=chosen[1])
    return passing_result(codes=codes, sweep_margins=margins)


def test_plateau_middle_chosen_passes():
    assert bench.judge(PLATEAU_CASE, plateau_result()) == []


@pytest.mark.parametrize("chosen", [(3, 4), (6, 10), (7, 6), (7, 7)])
def test_plateau_other_point_misses(chosen):
    assert bench.judge(PLATEAU_CASE, plateau_result(chosen))


def test_plateau_not_as_designed_misses():
    misses = bench.judge(PLATEAU_CASE, plateau_result(extra=[0]))
    assert any("points at the best margin" in miss for miss in misses)


def test_plateau_without_margins_misses():
    result = plateau_result()
    result["sweep_margins"][17] = None
    assert any("not recorded" in miss for miss in bench.judge(PLATEAU_CASE, result))
    assert bench.judge(PLATEAU_CASE, dict(result, sweep_margins=None))


def test_plateau_pulses_known_answer():
    params = harness.load_params({"plateau": bench.PLATEAU})
    from model.lane_model import Codes, LaneModel
    swing, outside = bench.PLATEAU["swing"], bench.PLATEAU["outside"]
    peaks = params.pulses.max(axis=2)
    assert peaks[3, 4] == pytest.approx(0.8385 * swing, rel=1e-3)
    assert peaks[10, 10] == pytest.approx(peaks[3, 4], rel=1e-9)
    for dly, wt in ((2, 4), (11, 10), (3, 3), (10, 11), (0, 0)):
        assert peaks[dly, wt] == pytest.approx(outside * peaks[3, 4], rel=1e-9)
    lane = LaneModel(params)
    for code in (0, 7, 20):
        _, cursors = lane.cursors(Codes(dly=6, wt=7, code=code))
        assert cursors.sum() == pytest.approx(swing, rel=1e-3)
    _, cursors = lane.cursors(Codes(dly=6, wt=7, code=20))
    main = int(cursors.argmax())
    assert cursors[main] == pytest.approx(0.8385 * swing, rel=1e-3)
    assert cursors[main - 1] == pytest.approx(0.0808 * swing, rel=0.01)
    assert cursors[main + 1] == pytest.approx(0.0808 * swing, rel=0.01)
