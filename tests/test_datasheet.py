import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from lane import lane as lane_bench
from tools import datasheet
from tools.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def copy_case(tmp_path):
    shutil.copytree(CASES, tmp_path / "case")
    return tmp_path / "case"


def rows_of(build):
    corners, specs = datasheet.read_limits(build / "limits.toml")
    pending = datasheet.read_pending(build / "pending")
    run = datasheet.Run(build, "lane")
    return {row["name"]: row for row in datasheet.spec_rows(run, corners, specs, pending)}


# VALUES AND ROWS

def test_rows_known_answer():
    rows = rows_of(CASES)
    assert rows["height"]["cells"] == ["(114.31)", "113.74"]
    assert rows["height"]["limit"] == "at least 60 mV"
    assert rows["height"]["source"] == "extracted rx_fir"
    assert rows["offset"]["cells"] == ["3.8 (sample 1)", "2.9 (sample 2)"]
    assert rows["offset"]["source"] == "schematic"
    assert rows["delay"]["cells"] == ["500.1", "470"]
    assert rows["delay"]["limit"] == "465 to 535 ps"
    assert [rows[name]["status"] for name in ("height", "offset", "delay")] == ["met"] * 3
    assert rows["slack"]["cells"] == ["not measured", "n/a"]
    assert rows["slack"]["status"] == "not measured, pending"


def test_values_known_answer():
    values = datasheet.read_values(CASES / "lane" / "spec" / "values.csv")
    assert values["offset"][3] == ("ss sample 2", 2.9, "mV", "schematic")
    assert len(values["offset"]) == 4
    assert "slack" not in values


@pytest.mark.parametrize("line", ["delay,ff,,ps,schematic", "delay,ff,4e2x,ps,schematic",
                                  "delay,ff,470,ps", "delay,ff sample,470,ps,schematic",
                                  "delay,ff,nan,ps,schematic"])
def test_garbled_values_line_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndelay,tt,500.1,ps,schematic\n" + line + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_values_without_header_or_file_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("delay,tt,500.1,ps,schematic\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)
    with pytest.raises(DatasheetError, match="absent"):
        datasheet.read_values(tmp_path / "absent.csv")


def test_missing_figure_fails(tmp_path):
    build = copy_case(tmp_path)
    path = build / "lane" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("delay,ss")))
    with pytest.raises(DatasheetError, match="delay has no figure at ss"):
        rows_of(build)


def test_row_without_figures_and_not_pending_fails(tmp_path):
    build = copy_case(tmp_path)
    (build / "pending").write_text("fir_sum_pole  the pole\n")
    with pytest.raises(DatasheetError, match="slack has no figure"):
        rows_of(build)


def test_missing_printed_figure_fails(tmp_path):
    build = copy_case(tmp_path)
    (build / "lane" / "spec" / "eye" / "tt" / "command.log").write_text("delay_ps = 500.1\n")
    with pytest.raises(DatasheetError, match="height_mv"):
        rows_of(build)


def test_verdict_against_the_run_fails(tmp_path):
    build = copy_case(tmp_path)
    path = build / "lane" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("delay,ss,470,", "delay,ss,464,"))
    with pytest.raises(DatasheetError, match="missed but the run judged it met"):
        rows_of(build)


# WORST SAMPLE

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_in_either_order(order):
    entries = [("tt sample 1", 2.4, "mV", "schematic"), ("tt sample 2", 3.8, "mV", "schematic"),
               ("ss sample 1", 2.9, "mV", "schematic"), ("ss sample 2", 1.1, "mV", "schematic")]
    worst = datasheet.worst_by_corner(entries[::order], {"max": 15})
    assert worst == {"tt": (3.8, 2), "ss": (2.9, 1)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_in_either_order(order):
    entries = [("ss sample 1", 113.7, "mV", "schematic"), ("ss sample 2", 98.2, "mV", "schematic")]
    assert datasheet.worst_by_corner(entries[::order], {"min": 60}) == {"ss": (98.2, 2)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_row_is_nearest_either_limit(order):
    entries = [("tt sample 1", 469.0, "ps", "schematic"), ("tt sample 2", 532.0, "ps", "schematic")]
    assert datasheet.worst_by_corner(entries[::order], {"min": 465, "max": 535}) == {
        "tt": (532.0, 2)}


# LANE LOG

def test_codes_and_energy_known_answer():
    run = datasheet.Run(CASES, "lane")
    logs = datasheet.lane_logs(run, ["tt", "ss"])
    assert logs["tt"]["codes"] == {"dly": 3, "wt": 5, "thr": 16, "code": 6,
                                   "trim": [16, 16, 17, 18], "seg": 0x1ef}
    assert logs["ss"]["codes"]["dly"] == 14
    assert logs["tt"]["shares"] == {"tx_sst": 4.098, "pad_rx": 0.0, "rx_term": 2.402}
    assert str(logs["tt"]["shares"]["pad_rx"]) == "0.0"


@pytest.mark.parametrize("text", ["codes: dly=3 wt=5 thr=16 code=6 trim=16,16,17 seg=0x1ef",
                                  "codes: dly=3 wt=x thr=16 code=6 trim=16,16,17,17 seg=0x1ef",
                                  "codes: dly=3 wt=5 thr=16 trim=16,16,17,17 seg=0x1ef",
                                  "codes: dly=3 wt=5 thr=16 code=6 trim=16,16,17,17 seg=0x1ef\n"
                                  "codes: dly=3 wt=5 thr=16 code=6 trim=16,16,17,17 seg=0x1ef",
                                  "no codes here"])
def test_garbled_codes_fail(text):
    with pytest.raises(DatasheetError):
        datasheet.read_codes(text)


@pytest.mark.parametrize("old, new", [("share rx_term 2.402", "share rx_term 1.201"),
                                      ("share rx_term 2.402 pJ/bit", "share rx_term 2.402 mW"),
                                      ("energy_pj_per_bit = 6.500\n", "")])
def test_energy_that_does_not_add_up_fails(tmp_path, old, new):
    build = copy_case(tmp_path)
    log = build / "lane" / "spec" / "lane" / "tt" / "command.log"
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(DatasheetError):
        datasheet.lane_logs(datasheet.Run(build, "lane"), ["tt", "ss"])


# PENDING AND REPORT

def test_pending_known_answer():
    pending = datasheet.read_pending(CASES / "pending")
    assert list(pending) == ["lane:spec:slack", "fir_sum_pole", "energy_stretch_tt"]
    assert pending["energy_stretch_tt"] == "21.48 pJ/bit at tt against 20"


@pytest.mark.parametrize("text", ["fir_sum_pole\n", "a  one\na  two\n"])
def test_garbled_pending_fails(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_pending(path)


def test_report_of_another_run_fails(tmp_path):
    build = copy_case(tmp_path)
    path = build / "lane" / "report.json"
    path.write_text(path.read_text().replace('"name": "lane"', '"name": "rx_fir"'))
    with pytest.raises(DatasheetError, match="report of rx_fir"):
        datasheet.Run(build, "lane")
    path.write_text("{garbled")
    with pytest.raises(DatasheetError):
        datasheet.Run(build, "lane")


def test_stretch_note_is_the_run_status():
    report = {"checks": {"spec": {"items": [], "notes": [
        "stretch row energy_stretch, missed on the schematic: 21.482 pJ/bit (at most 20) at tt",
        "stretch row hmargin_stretch, met on the schematic: 0.784 UI (at least 0.25) at ss"]}}}
    statuses = datasheet.run_statuses(report)
    assert statuses == {"energy_stretch": (False, None), "hmargin_stretch": (True, None)}


def test_run_that_cannot_be_read_writes_nothing(tmp_path):
    build = copy_case(tmp_path)
    (build / "lane" / "spec" / "values.csv").unlink()
    out = tmp_path / "doc"
    assert datasheet.main(["--build", str(build), "--out", str(out)]) == 1
    assert not out.exists()


# MARGIN SCAN

LATENCY = 6.1e-9
OFFSET = 10


def write_window(folder, ones_mv, zeros_mv):
    """A lane0 folder whose vin sits ones_mv below and zeros_mv above vref, 100 ps edges."""
    folder.mkdir(parents=True)
    ui, first = lane_bench.deck.UI, lane_bench.reference_time()
    sent = lane_bench.window_stream(0, lane_bench.WINDOW_WORDS)
    levels = np.where(sent == 1, -ones_mv, zeros_mv) * 1e-3
    bounds = first + LATENCY + (np.arange(len(sent)) - 0.5) * ui
    times = np.ravel(np.column_stack((bounds - 50e-12, bounds + 50e-12)))
    values = np.ravel(np.column_stack((np.concatenate(([levels[0]], levels[:-1])), levels)))
    time = np.arange(0.0, bounds[-1] + 2e-9, 5e-12)
    vin = 0.9 + np.interp(time, times, values)
    rows = "\n".join(f"{t:.6e} {v:.9e} 0.9" for t, v in zip(time, vin))
    (folder / "waves.txt").write_text("time v(vin) v(vref)\n" + rows + "\n")
    (folder / "eye.json").write_text(json.dumps({
        "label": "vin at tt, schematic lane", "ui": ui, "bits": 128,
        "start": first + OFFSET * ui + LATENCY - ui / 2, "height_mv": 60, "width_ui": 0.9}))


def log_of(height_mv, centre_ps=6100):
    text = (f"eye: centre {centre_ps} ps and best height at 6120 ps after launch, ones' margin "
            f"30.00 mV, zeros' margin 50.00 mV\nbits = 128\nbit_offset = {OFFSET}\n"
            f"eye_height_mv = {height_mv:.2f}\n"
            "sampling phase from the best: model +29 ps, lane +13 ps\n")
    return {"text": text, "figures": datasheet.printed_figures(text)}


def test_margin_scan_known_answer(tmp_path):
    write_window(tmp_path / "lane0", ones_mv=30, zeros_mv=50)
    scan = datasheet.margin_scan(tmp_path / "lane0", log_of(60.0))
    phases, heights = scan["phases"], scan["heights"]
    centre = np.argmin(np.abs(phases))
    # twice the ones' margin, the smaller side
    assert heights[centre] == pytest.approx(60e-3, abs=1e-6)
    edge = np.argmin(np.abs(phases - 250e-12))
    assert heights[edge] < 0
    assert scan["sampling"] == pytest.approx(33e-12)


@pytest.mark.parametrize("log", [log_of(30.0), log_of(120.0), log_of(60.0, centre_ps=6350)])
def test_margin_scan_against_another_log_fails(tmp_path, log):
    write_window(tmp_path / "lane0", ones_mv=30, zeros_mv=50)
    with pytest.raises(DatasheetError):
        datasheet.margin_scan(tmp_path / "lane0", log)


def test_margin_scan_with_ones_above_vref_fails(tmp_path):
    write_window(tmp_path / "lane0", ones_mv=-30, zeros_mv=50)
    with pytest.raises(DatasheetError, match="tallest eye"):
        datasheet.margin_scan(tmp_path / "lane0", log_of(60.0))


def test_margin_scan_without_waves_fails(tmp_path):
    write_window(tmp_path / "lane0", ones_mv=30, zeros_mv=50)
    (tmp_path / "lane0" / "waves.txt").unlink()
    with pytest.raises(DatasheetError, match="waves.txt"):
        datasheet.margin_scan(tmp_path / "lane0", log_of(60.0))
