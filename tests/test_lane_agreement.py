import pytest

from lane import lane
from sim.prbs import prbs7
from model import eye as model_eye
from model.lane_model import Codes, Params


def model_shape():
    params = Params.rectangular(0.1)
    codes = Codes()
    bits = prbs7(127)
    return params, codes, bits, model_eye.eye(params, codes, bits)


@pytest.mark.parametrize("scale, height_pct, width_pct", [(1.0, 0.0, 0.0), (2.0, 50.0, 50.0),
                                                          (0.5, 100.0, 100.0)])
def test_agreement_against_a_known_lane_eye(scale, height_pct, width_pct):
    params, codes, bits, shape = model_shape()
    lane_eye = {"height": shape["height"] * scale, "width": shape["width"] * scale}
    agreement = lane.model_agreement(params, codes, bits, lane_eye)
    assert agreement["height_err_pct"] == pytest.approx(height_pct, abs=1e-6)
    assert agreement["width_err_pct"] == pytest.approx(width_pct, abs=1e-6)


@pytest.mark.parametrize("closed", [{"height": 0.0, "width": 2e-10}, {"height": 0.1, "width": 0.0}])
def test_closed_lane_eye_fails(closed):
    params, codes, bits, _ = model_shape()
    with pytest.raises(lane.BenchError):
        lane.model_agreement(params, codes, bits, closed)
