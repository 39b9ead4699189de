import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("kit_tables", REPO / "tools" / "kit_tables.py")
kit_tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(kit_tables)
KitTableError = kit_tables.KitTableError


# GM/ID

def test_gm_over_id_subthreshold():
    slope_factor, thermal = 1.5, 0.025852
    vgs = np.arange(0.0, 0.4, 0.025)
    current = 1e-9 * np.exp(vgs / (slope_factor * thermal))
    result = kit_tables.gm_over_id_from_curve(vgs, current)
    assert result == pytest.approx(np.full(vgs.size, 1 / (slope_factor * thermal)), rel=1e-3)


def test_gm_over_id_square_law():
    vgs = np.arange(0.6, 1.5, 0.001)
    current = 2e-4 * (vgs - 0.5) ** 2
    result = kit_tables.gm_over_id_from_curve(vgs, current)
    k = int(np.argmin(np.abs(vgs - 0.7)))
    assert result[k] == pytest.approx(10.0, rel=0.01)
    assert result[k] == pytest.approx(2 / (vgs[k] - 0.5), rel=0.01)


def test_gm_over_id_rejects_bad_curves():
    with pytest.raises(KitTableError):
        kit_tables.gm_over_id_from_curve([0.0, 0.1, 0.2], [1e-9, 0.0, 1e-8])
    with pytest.raises(KitTableError):
        kit_tables.gm_over_id_from_curve([0.0, 0.1, 0.2], [1e-9, 1e-8])


def ekv_current(vgs, vt=0.5, slope=0.0776):
    return 1e-4 * np.log1p(np.exp((vgs - vt) / slope)) ** 2


def ekv_gm_over_id(vgs, vt=0.5, slope=0.0776):
    x = (vgs - vt) / slope
    return 2 / (slope * (1 + np.exp(-x)) * np.log1p(np.exp(x)))


def test_value_at_gmid_strong_inversion():
    vgs = np.arange(0.0, 1.8, 0.005)
    current = ekv_current(vgs)
    gm_id = kit_tables.gm_over_id_from_curve(vgs, current)
    target = float(ekv_gm_over_id(0.75))
    id_w, at = kit_tables.value_at_gmid(gm_id, vgs, current / 5.0, target)
    assert at == pytest.approx(0.75, abs=0.005)
    assert id_w == pytest.approx(float(ekv_current(0.75)) / 5.0, rel=0.03)
    with pytest.raises(KitTableError):
        kit_tables.value_at_gmid(gm_id, vgs, current, 100.0)


# NGSPICE OUTPUT

def write_output(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_known_values(tmp_path):
    path = write_output(tmp_path / "out.txt", " v-sweep  i(vr0)  v(a)\n 0.0  1e-3  0.5\n 0.1  2e-3  0.6\n")
    data = kit_tables.read_wrdata(path, ["i(vr0)", "v(a)"])
    assert data["scale"] == pytest.approx([0.0, 0.1])
    assert data["i(vr0)"] == pytest.approx([1e-3, 2e-3])
    assert data["v(a)"] == pytest.approx([0.5, 0.6])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(KitTableError):
        kit_tables.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0.0 0.5\n 1e-9 abc\n",
    " time v(a)\n 0.0 0.5\n 1e-9 nan\n",
    " time v(a)\n 0.0 0.5\n 1e-9\n",
    " time v(a) v(b)\n 0.0 0.5 0.1\n",
    " time v(b)\n 0.0 0.5\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = write_output(tmp_path / "out.txt", text)
    with pytest.raises(KitTableError):
        kit_tables.read_wrdata(path, ["v(a)"])


class FinishedProcess:
    def __init__(self, code):
        self.code = code

    def wait(self):
        return self.code


@pytest.mark.parametrize("code, log", [
    (1, "fatal error\n"),
    (0, "Error: unknown subckt\n"),
    (0, "doAnalyses: TRAN:  Timestep too small\n"),
])
def test_failed_ngspice_run_raises(tmp_path, code, log):
    (tmp_path / "dc.log").write_text(log)
    handle = open(tmp_path / "dc.log", "a")
    with pytest.raises(KitTableError):
        kit_tables.finish_ngspice(FinishedProcess(code), handle, tmp_path, "dc")


# WAVEFORM MEASUREMENTS

def test_crossing_time_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert kit_tables.crossing_time(time, value, 0.25, True) == pytest.approx(0.25)
    assert kit_tables.crossing_time(time, value, 0.25, False) == pytest.approx(2.75)
    with pytest.raises(KitTableError):
        kit_tables.crossing_time(time, value, 0.25, True, after=1.5)


def test_edge_timing_first_order_step():
    tau, t_in = 100e-12, 1e-9
    time = np.linspace(0, 3e-9, 30001)
    vin = np.where(time < t_in, 1.3, 1.2)
    vout = 1.05 + np.where(time < t_in, 0.0, 0.1 * (1 - np.exp(-(time - t_in) / tau)))
    rise = kit_tables.edge_timing(time, vin, vout, 0.5e-9, 2.9e-9, 1.25)
    assert rise["delay"] == pytest.approx(tau * math.log(2), rel=0.01)
    assert rise["transition"] == pytest.approx(tau * math.log(9), rel=0.01)
    assert rise["end"] > rise["start"]


def test_edge_timing_unsettled_output():
    tau, t_in = 1e-9, 1e-9
    time = np.linspace(0, 3e-9, 3001)
    vin = np.where(time < t_in, 1.3, 1.2)
    vout = 1.05 + np.where(time < t_in, 0.0, 0.1 * (1 - np.exp(-(time - t_in) / tau)))
    with pytest.raises(KitTableError):
        kit_tables.edge_timing(time, vin, vout, 0.5e-9, 2.9e-9, 1.25)


def test_fo4_rows_rise_and_fall_not_swapped():
    vdd = kit_tables.CORNERS["tt"]["vdd"]
    time = np.linspace(0, 2.4e-9, 24001)

    def ramp(t_mid, rising):
        level = np.clip((time - t_mid) / 40e-12 + 0.5, 0.0, 1.0)
        return level if rising else 1.0 - level

    vin = vdd * np.minimum(ramp(0.3e-9, True), ramp(1.3e-9, False))
    vout = vdd * np.maximum(ramp(0.35e-9, False), ramp(1.37e-9, True))
    row = kit_tables.fo4_rows("tt", {"scale": time, "v(fb)": vin, "v(fc)": vout})[0]
    values = dict(zip(kit_tables.FO4_COLUMNS, row))
    assert float(values["fall_ps"]) == pytest.approx(50.0, abs=0.5)
    assert float(values["rise_ps"]) == pytest.approx(70.0, abs=0.5)
    assert float(values["avg_ps"]) == pytest.approx(60.0, abs=0.5)


def test_solve_bias_falling_output():
    vgate = np.linspace(0.4, 1.8, 141)
    vout = np.clip(1.8 - 2.0 * (vgate - 0.5), 0.2, 1.8)
    assert kit_tables.solve_bias(vgate, vout, 1.1) == pytest.approx(0.85, abs=1e-6)
    with pytest.raises(KitTableError):
        kit_tables.solve_bias(vgate, vout, 1.9)
    with pytest.raises(KitTableError):
        kit_tables.solve_bias(vgate, vout[::-1], 1.1)


def test_fit_resistance_head_and_slope():
    lengths = [1.0, 2.0, 5.0, 10.0, 20.0]
    slope, head = kit_tables.fit_resistance(lengths, [300.0 + 230.0 * length for length in lengths])
    assert slope == pytest.approx(230.0)
    assert head == pytest.approx(300.0)
    with pytest.raises(KitTableError):
        kit_tables.fit_resistance(lengths, [300.0 + 20.0 * length**2 for length in lengths])


# CORNER HEADERS

def test_corner_headers():
    ss = kit_tables.corner_header("ss", "/pdk")
    assert "/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice" in ss
    assert "/pdk/sky130A/libs.tech/combined/corners/ss.spice" in ss
    assert ".temp 125" in ss and ".param vdd=1.71" in ss
    ff = kit_tables.corner_header("ff", "/pdk")
    assert "parameters_cap_low.spice" in ff and ".temp -40" in ff and ".param vdd=1.89" in ff
    tt = kit_tables.corner_header("tt", "/pdk")
    assert ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" in tt
    with pytest.raises(KitTableError):
        kit_tables.corner_header("xx", "/pdk")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitTableError):
        kit_tables.pdk_root()


# COMMITTED TABLES

@pytest.mark.parametrize("name, columns", [
    ("gmid_nfet_01v8.csv", kit_tables.GMID_COLUMNS),
    ("gmid_pfet_01v8.csv", kit_tables.GMID_COLUMNS),
    ("delay_fo4.csv", kit_tables.FO4_COLUMNS),
    ("delay_rstage.csv", kit_tables.RSTAGE_COLUMNS),
    ("res_sheet.csv", kit_tables.RES_COLUMNS),
])
def test_committed_tables(name, columns):
    lines = (REPO / "kit" / name).read_text().splitlines()
    assert lines[0] == kit_tables.BANNER
    assert lines[1].split(",") == columns
    corners = {line.split(",")[0] for line in lines[2:]}
    assert corners == set(kit_tables.CORNERS)
