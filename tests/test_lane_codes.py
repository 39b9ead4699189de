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
