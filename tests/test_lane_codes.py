import pytest

from lane import lane


def linear(code0_ps, codes=lane.PI_CODES):
    return [((code0_ps + 15.625 * code) % 1000) * 1e-12 for code in codes]


@pytest.mark.parametrize("target_ps, expected", [(697.0, 0), (712.6, 1), (197.0, 32), (447.0, 48)])
def test_pick_code_known_phases(target_ps, expected):
    code, phase, miss = lane.pick_code(linear(697.0), target_ps * 1e-12)
    assert code % 32 == expected % 32
    assert miss < 8e-12


def test_pick_code_wraps_past_the_period():
    code, phase, miss = lane.pick_code(linear(950.0), 0.0)
    assert miss < 8e-12
    assert abs(((950.0 + 15.625 * code) % 500) - 0.0) < 8 or abs(((950.0 + 15.625 * code) % 500) - 500) < 8


# WINDOWS

def test_windows_cover_successive_bits():
    first, second = lane.window_stream(0, 13), lane.window_stream(1, 13)
    full = lane.prbs7(300, 0x7F)
    assert len(first) == len(second) == 13 * 8
    assert (first == full[:104]).all()
    # the second window's compared bits start where the first's end
    compared = 8 * (13 - lane.SETTLE_WORDS)
    assert (second == full[compared:compared + 104]).all()


def result(bits, errors, height, width, rate, share):
    return {"compared": {"bits": bits, "errors": errors}, "rate": rate,
            "eye": {"height": height, "width": width}, "shares": {"i(vdd_a)": share}}


@pytest.mark.parametrize("order", [1, -1])
def test_combine_adds_bits_and_keeps_the_smaller_eye(order):
    pair = [result(64, 0, 0.120, 450e-12, 2.0, 10e-12), result(64, 2, 0.080, 470e-12, 2.0, 20e-12)]
    total = lane.combine(pair[::order])
    assert total["bits"] == 128
    assert total["errors"] == 2
    assert total["height"] == pytest.approx(0.080)
    assert total["width"] == pytest.approx(450e-12)
    assert total["shares"]["i(vdd_a)"] == pytest.approx(15e-12)


def test_combine_without_windows_fails():
    with pytest.raises(lane.BenchError):
        lane.combine([])
